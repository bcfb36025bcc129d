.subckt ladclk_buf VDD VSS CKV EN CKOUT
Bout CKOUT VSS V = v(VDD)*(v(EN)>0.9)*0.5*(1+tanh(20*(v(CKV)-0.9)))
.ends ladclk_buf
