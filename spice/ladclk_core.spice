.subckt ladclk_core VDD VSS CKREF EN PARK BAND0 BAND1 BAND2 ICP0 ICP1 ICP2 ICP3 ICP4
+ NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 CKOUT CKFB VCTRL
Xpfd VDD VSS CKREF CKFB UP UPB DN DNB ladclk_pfd
Xcp VDD VSS UP UPB DN DNB IBCP ICP0 ICP1 ICP2 ICP3 ICP4 PARK EN VCTRL ladclk_cp
Xlpf VCTRL VSS ladclk_lpf
Xvco VDD VSS EN BAND0 BAND1 BAND2 VCTRL CKV IBCP ladclk_vco
Xdiv VDD VSS CKV NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 CKFB ladclk_div
Xbuf VDD VSS CKV EN CKOUT ladclk_buf
.ends ladclk_core
