* a block that is not a cell, kept
.subckt deck_coil A B
L1 A B 1n
.ends deck_coil
