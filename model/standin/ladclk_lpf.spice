.subckt ladclk_lpf VCTRL VSS
R1 VCTRL zero 8k
C1 zero VSS 66p
C2 VCTRL VSS 4.1p
.ends ladclk_lpf
