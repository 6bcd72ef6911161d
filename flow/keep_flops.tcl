# one flop per register, as in the cells view: without keep, synth merges the servo_en and
# core_en flops and puts two ports on one net
yosys proc
yosys setattr -set keep 1 {t:$adff} {t:$aldff} {t:$dff}
