.subckt ladclk_cp VDD VSS UP UPB DN DNB IBCP ICP0 ICP1 ICP2 ICP3 ICP4 PARK EN VCTRL
* pump of (ICP+1)/16 times the band current; park and enable ignored
Bcode code VSS V = (v(ICP0)>0.9) + 2*(v(ICP1)>0.9) + 4*(v(ICP2)>0.9) + 8*(v(ICP3)>0.9) + 16*(v(ICP4)>0.9)
Bpump VSS VCTRL I = (v(code)+1)/16*47e-6*((v(UP)>0.9) - (v(DN)>0.9))
Rib IBCP VDD 10k
.ends ladclk_cp
