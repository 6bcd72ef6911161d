* run at tt, 1.8 V, 27 C
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
.param metal_rc=0
.include cells.spice
.subckt bench_copy A B
R1 A B 1k
.ends bench_copy
