.subckt skobal_top RFIN OUTP OUTN EN CLK READY VDDA VDDD VDDRF VSS
Xafe RFIN OUTP OUTN VDDA VDDRF VSS REF_EN SERVO_EN CORE_EN VSS VSS skobal_afe
Xpor VDDD VDDA VDDRF VSS POR skobal_por
Xctl VDDD VSS CLK EN POR REF_EN SERVO_EN CORE_EN READY skobal_ctl
.ends skobal_top
