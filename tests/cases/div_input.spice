* a divider whose input inverter drives a clock inverter and a counter behind it
.subckt ladclk_div VDD VSS CKV NDIV0 CKFB
XM1 ckvb CKV VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18 $ input inverter
XM2 ckvb CKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ input inverter
* clock inverter
XM3 ck ckvb VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM4 ck ckvb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM5 q ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 q ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM7 CKFB q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 CKFB NDIV0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_ckv CKV VSS 5f
cw_ckvb ckvb VSS 3f
cw_ck ck VSS 3f
cw_q q VSS 3f
cw_ckfb CKFB VSS 5f
.ends ladclk_div
.subckt ladclk_buf VDD VSS CKV EN CKOUT
XM1 g1 CKV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
