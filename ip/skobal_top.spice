.subckt skobal_top RFIN OUTP OUTN EN LOW_GAIN LOW_POWER CLK READY VDDA VDDD VDDRF VSS
Xafe RFIN OUTP OUTN VDDA VDDRF VSS REF_EN SERVO_EN CORE_EN LOW_GAIN_EN LOW_POWER_EN skobal_afe
Xpor VDDD VDDA VDDRF VSS POR skobal_por
Xctl VDDD VSS CLK EN POR LOW_GAIN LOW_POWER REF_EN SERVO_EN CORE_EN READY LOW_GAIN_EN LOW_POWER_EN skobal_ctl
.ends skobal_top
