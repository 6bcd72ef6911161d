plot deck of the deck assembly test
.include deck_core.spice
.include deck_coil.spice
X1 a 0 skobal_core
X2 a 0 deck_coil
.end
