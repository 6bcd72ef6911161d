# Test input: a balun geometry with a negative secondary width; the tool must refuse it.
[coil]
outer_diameter_um = 400
spacing_um = 2

[primary]
turns = 1
width_um = 40

[secondary]
turns = 2
width_um = -30
centre_tap = true

[layers]
top = "met5"
strap = "met4"
via = "via4"

[substrate]
resistivity_ohm_cm = 10

[model]
frequency_hz = 2.44e9
q_target = 10
srf_min_hz = 4.5e9

[targets]
lp_nh = [1.4, 2.4]
l_half_nh = [2.0, 3.6]
ls_nh = [5.0, 12.0]
k_primary_half = [0.55, 0.85]
k_halves = [0.3, 0.75]
