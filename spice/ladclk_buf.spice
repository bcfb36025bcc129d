.subckt ladclk_buf VDD VSS CKV EN CKOUT

* input gate, low while EN is low
XM1 g1 CKV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input load of one small inverter
XM2 g1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the clock pmos
XM3 g1 CKV g1n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the inverter nmos
XM4 g1n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the inverter nmos

* taper
XM5 g2 g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ fanout of about three
XM6 g2 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ fanout of about three
XM7 g3 g2 VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36 $ fanout of about three
XM8 g3 g2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96 $ fanout of about three
XM9 CKOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=4 ad=2.436 as=3.654 pd=17.96 ps=26.94 $ 100 fF rise within 100 ps at tt
XM10 CKOUT g3 VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54 $ half the pmos for equal edges, clear of the 7 um bin edge

* wire loads
cw_ckv CKV VSS 5f
cw_en EN VSS 5f
cw_ckout CKOUT VSS 5f
cw_g1 g1 VSS 3f
cw_g1n g1n VSS 3f
cw_g2 g2 VSS 3f
cw_g3 g3 VSS 3f
.ends
