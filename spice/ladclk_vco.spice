.subckt ladclk_vco VDD VSS EN BAND0 BAND1 BAND2 VCTRL CKV IBCP

* enable and band literals
XEI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static logic
XEI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum static logic
XBI01 BANDB0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static logic
XBI02 BANDB0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum static logic
XBI11 BANDB1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static logic
XBI12 BANDB1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum static logic
XBI21 BANDB2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum static logic
XBI22 BANDB2 BAND2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum static logic

* tap decoder
* a pmos tree lifts the selected switch gate and long nmos pull-downs hold the other seven
* low, which takes 23 devices where eight nor3 gates would take 48
XDT DTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDA0 DA0 BAND2 DTOP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDA1 DA1 BANDB2 DTOP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDB00 DB00 BAND1 DA0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDB01 DB01 BANDB1 DA0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDB10 DB10 BAND1 DA1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDB11 DB11 BANDB1 DA1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDC0 SEL0 BAND0 DB00 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDC1 SEL1 BANDB0 DB00 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDC2 SEL2 BAND0 DB01 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDC3 SEL3 BANDB0 DB01 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDC4 SEL4 BAND0 DB10 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDC5 SEL5 BANDB0 DB10 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDC6 SEL6 BAND0 DB11 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDC7 SEL7 BANDB0 DB11 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
XDP0 SEL0 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against the pmos tree, about 5 ua
XDP1 SEL1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdp0
XDP2 SEL2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdp0
XDP3 SEL3 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdp0
XDP4 SEL4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdp0
XDP5 SEL5 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdp0
XDP6 SEL6 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdp0
XDP7 SEL7 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdp0

* band ladder
XRL7 G TAP7 VSS sky130_fd_pr__res_high_po w=2.418 l=16 $ equal length keeps the head share equal
XRL6 TAP7 TAP6 VSS sky130_fd_pr__res_high_po w=22.01 l=16 $ width sets the step
XRL5 TAP6 TAP5 VSS sky130_fd_pr__res_high_po w=21.03 l=16 $ width sets the step
XRL4 TAP5 TAP4 VSS sky130_fd_pr__res_high_po w=20.04 l=16 $ width sets the step
XRL3 TAP4 TAP3 VSS sky130_fd_pr__res_high_po w=19.01 l=16 $ width sets the step
XRL2 TAP3 TAP2 VSS sky130_fd_pr__res_high_po w=18 l=16 $ width sets the step
XRL1 TAP2 TAP1 VSS sky130_fd_pr__res_high_po w=16.93 l=16 $ width sets the step
XRL0 TAP1 TAP0 VSS sky130_fd_pr__res_high_po w=15.89 l=16 $ width sets the step
* wide devices take few fingers, because the extraction gives every finger a device of its own
* and the benches slow down with the device count
XSW0 TAP0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=6 ad=43.5 as=58 pd=1.74 ps=202.32 $ on-resistance under 2% of the smallest section, 6 fingers of 50
XSW1 TAP1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=6 ad=43.5 as=58 pd=1.74 ps=202.32 $ as xsw0
XSW2 TAP2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=6 ad=43.5 as=58 pd=1.74 ps=202.32 $ as xsw0
XSW3 TAP3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=6 ad=43.5 as=58 pd=1.74 ps=202.32 $ as xsw0
XSW4 TAP4 SEL4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=6 ad=43.5 as=58 pd=1.74 ps=202.32 $ as xsw0
XSW5 TAP5 SEL5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=6 ad=43.5 as=58 pd=1.74 ps=202.32 $ as xsw0
XSW6 TAP6 SEL6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=6 ad=43.5 as=58 pd=1.74 ps=202.32 $ as xsw0
XSW7 TAP7 SEL7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=6 ad=43.5 as=58 pd=1.74 ps=202.32 $ as xsw0

* vgs/r core
XMB X G VSS VSS sky130_fd_pr__nfet_01v8 w=250 l=1 nf=4 ad=36.25 as=54.375 pd=1.16 ps=251.74 $ 250 um2, density sets the vgs slope against the ring's drift, 4 fingers
XMF Y X G VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=4 ad=29 as=43.5 pd=1.16 ps=201.74 $ low vt for headroom at 1.71 v, 4 fingers
XMP1 Y Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=4 ad=29 as=43.5 pd=1.16 ps=201.74 $ shared by every stage, 200 um2, 4 fingers
XMP2 X Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=4 ad=29 as=43.5 pd=1.16 ps=201.74 $ matches xmp1
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ dominant pole of the x-g loop

* start-up
XSP SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few ua while the core runs
XSD SU G VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds the injector off at the lowest g
XSN SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off in operation
XSI Y SU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, off in operation

* fixed share references
XQF NFR Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=4 ad=29 as=43.5 pd=1.16 ps=201.74 $ matches xmp1, so the fixed share follows the band current
XNF NFR NFR VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=8 nf=2 ad=14.5 as=29 pd=0.58 ps=201.16 $ shared, 800 um2, takes the band current from xqf, 2 fingers
XNCF PFR NF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ quarter of xnf into the pmos reference, 200 um2, one finger
XPF PFR PFR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ shared, 400 um2, one finger

* fixed share filters
* the core and the fixed references reach the ring through corners of 1 to 4 khz, far below the
* loop bandwidth, and fast shorts the resistors after every edge on en or a band bit
XRNF NFR NF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1750 $ 10 mohm, with xcnf a corner near 1.3 khz
XRPF PFR PF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1750 $ as xrnf
XCNF VSS NF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 1000 um2 in place of the tails' gates, which moved to nt, one finger
XFN1 NFR FAST NF VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ well under the diode's own impedance, for a fast band change
XFN2 NFR FASTB NF VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xfn1
XFP1 PFR FAST PF VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xfn1
XFP2 PFR FASTB PF VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xfn1

* power-down clamps
XEP1 Y EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEP2 PS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEN1 G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEN2 X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEN3 NFR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEN5 NS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEN6 NT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEP3 PFR EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEP4 RN1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the ring node, stops crowbar in the restore

* change detector
* any edge on en or a band bit raises fast for a few tenths of a microsecond; the delay runs from
* the true signal, so a bit that follows a 100 ns supply ramp also raises fast, but one that follows
* a ramp of about 1 us does not, because the delayed copy keeps up with it
XRDE EN DLE VSS sky130_fd_pr__res_xhigh_po w=0.35 l=175 $ sets a fast window of 0.35 to 0.7 us
XCDE DLE VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as xrde
XDE1N DEE DLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the slow ramp draws little crowbar
XDE1P DEE DLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the slow ramp draws little crowbar
XDE2N DFE DEE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDE2P DFE DEE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDE3N DEE EN CHE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDE3P DEE ENB CHE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDE4N DFE ENB CHE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDE4P DFE EN CHE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRD0 BAND0 DL0 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=175 $ as xrde
XCD0 DL0 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as xrde
XD01N DE0 DL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the slow ramp draws little crowbar
XD01P DE0 DL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the slow ramp draws little crowbar
XD02N DF0 DE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD02P DF0 DE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD03N DE0 BAND0 CH0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD03P DE0 BANDB0 CH0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD04N DF0 BANDB0 CH0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD04P DF0 BAND0 CH0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRD1 BAND1 DL1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=175 $ as xrde
XCD1 DL1 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as xrde
XD11N DE1 DL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the slow ramp draws little crowbar
XD11P DE1 DL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the slow ramp draws little crowbar
XD12N DF1 DE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD12P DF1 DE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD13N DE1 BAND1 CH1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD13P DE1 BANDB1 CH1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD14N DF1 BANDB1 CH1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD14P DF1 BAND1 CH1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRD2 BAND2 DL2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=175 $ as xrde
XCD2 DL2 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as xrde
XD21N DE2 DL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the slow ramp draws little crowbar
XD21P DE2 DL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the slow ramp draws little crowbar
XD22N DF2 DE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD22P DF2 DE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD23N DE2 BAND2 CH2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD23P DE2 BANDB2 CH2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD24N DF2 BANDB2 CH2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD24P DF2 BAND2 CH2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNO1 FASTB CHE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNO2 FASTB CH0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNO3 FASTB CH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNO4 FASTB CH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNO5 NO1 CHE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XNO6 NO2 CH0 NO1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XNO7 NO3 CH1 NO2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XNO8 FASTB CH2 NO3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XFI1 FAST FASTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XFI2 FAST FASTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum

* vref divider
* the slow divider and its capacitor filter vref's noise; the fast divider charges it while fast is high
XRT0 VDD VRT1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ 17 equal units give 8/17 of vdd
XRT1 VRT1 VRT2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRT2 VRT2 VRT3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRT3 VRT3 VRT4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRT4 VRT4 VRT5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRT5 VRT5 VRT6 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRT6 VRT6 VRT7 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRT7 VRT7 VRT8 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRT8 VRT8 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRB0 VREF VRB1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRB1 VRB1 VRB2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRB2 VRB2 VRB3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRB3 VRB3 VRB4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRB4 VRB4 VRB5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRB5 VRB5 VRB6 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRB6 VRB6 VRB7 VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XRB7 VRB7 VRS VSS sky130_fd_pr__res_high_po w=0.35 l=9.786 $ unit
XVS VRS EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5% of the lower leg, vref 5 mv above 0.47 vdd
XCV VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 2400 um2, with the divider a 0.2 mhz corner, one finger
XRFT0 VFT VFT1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ about 1/27 of a slow unit, 0.3 ma only while fast is high
XRFT1 VFT1 VFT2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFT2 VFT2 VFT3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFT3 VFT3 VFT4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFT4 VFT4 VFT5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFT5 VFT5 VFT6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFT6 VFT6 VFT7 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFT7 VFT7 VFT8 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFT8 VFT8 VFM VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFB0 VFM VFB1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFB1 VFB1 VFB2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFB2 VFB2 VFB3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFB3 VFB3 VFB4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFB4 VFB4 VFB5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFB5 VFB5 VFB6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFB6 VFB6 VFB7 VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XRFB7 VFB7 VFS VSS sky130_fd_pr__res_high_po w=2.85 l=2.9 $ fast unit
XVFT VFT FASTDB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=0.58 ps=81.16 $ well under one unit, long against leakage at 125 c
XVFB VFS FASTD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ well under one unit, long against leakage at 125 c
* the tap switch opens before the end switches, so the fast divider never pulls vref one way
XVTN VFM FAST VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well under the fast divider's source
XVTP VFM FASTB VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ well under the fast divider's source
XFD1N FASTDB FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XFD1P FASTDB FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XFD2N FASTD FASTDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XFD2P FASTD FASTDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum

* tail line
* the tails sit on a diode of their own, because their gate-drain capacitance copies every move of
* vctrl onto any line behind the 10 mohm filters and holds it there for tens of microseconds
XTF NT PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=2 ad=14.5 as=29 pd=0.58 ps=201.16 $ the band current at half the length of xpf, so pf carries little gate and a band change settles, 2 fingers
XTR NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=8 nf=2 ad=14.5 as=29 pd=0.58 ps=201.16 $ matches xnf, so nt sits at nfr

* steering stage
XTA SA NT VSS VSS sky130_fd_pr__nfet_01v8 w=68 l=8 nf=2 ad=9.86 as=19.72 pd=0.58 ps=137.16 $ steered reference at 1.5 times the ring's steered current, 544 um2, 2 fingers
XTB SB NT VSS VSS sky130_fd_pr__nfet_01v8 w=68 l=8 nf=2 ad=9.86 as=19.72 pd=0.58 ps=137.16 $ matches its partner
XPA PS VCTRL SA VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=0.58 ps=201.16 $ 200 um2 against flicker, 2 fingers
XPB VDD VREF SB VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=0.58 ps=201.16 $ matches its partner
XRD SA SB VSS sky130_fd_pr__res_high_po w=1 l=8 $ full steering at vref +- 0.4 v at the doubled tail
XPD PS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=0.58 ps=201.16 $ shared, 200 um2, 2 um long so the steered line settles in a few ns, 2 fingers
XQS NS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=2 ad=14.5 as=29 pd=0.58 ps=201.16 $ matches xpd
XNS NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ shared, 300 um2, 6 um long for a lower gm/id, one finger

* pump reference
XIB IBCP NF VSS VSS sky130_fd_pr__nfet_01v8 w=21 l=8 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ band current for the pump, about i_b/5, one finger

* ring
XR1PF VP1 PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 1 um long against flicker
XR1PS VP1 PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a ninth of xpd, 1 um long against flicker
XR1P RN2 RN1 VP1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast edges against the 10 ff wire
XR1N RN2 RN1 VN1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edges against the 10 ff wire
XR1NF VN1 NF VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 1 um long against flicker
XR1NS VN1 NS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ a seventh of xns, 1 um long against flicker
XR2PF VP2 PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 1 um long against flicker
XR2PS VP2 PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a ninth of xpd, 1 um long against flicker
XR2P RN3 RN2 VP2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast edges against the 10 ff wire
XR2N RN3 RN2 VN2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edges against the 10 ff wire
XR2NF VN2 NF VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 1 um long against flicker
XR2NS VN2 NS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ a seventh of xns, 1 um long against flicker
XR3PF VP3 PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 1 um long against flicker
XR3PS VP3 PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a ninth of xpd, 1 um long against flicker
XR3P RN4 RN3 VP3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast edges against the 10 ff wire
XR3N RN4 RN3 VN3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edges against the 10 ff wire
XR3NF VN3 NF VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 1 um long against flicker
XR3NS VN3 NS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ a seventh of xns, 1 um long against flicker
XR4PF VP4 PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 1 um long against flicker
XR4PS VP4 PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a ninth of xpd, 1 um long against flicker
XR4P RN5 RN4 VP4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast edges against the 10 ff wire
XR4N RN5 RN4 VN4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edges against the 10 ff wire
XR4NF VN4 NF VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 1 um long against flicker
XR4NS VN4 NS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ a seventh of xns, 1 um long against flicker
XR5PF VP5 PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 1 um long against flicker
XR5PS VP5 PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a ninth of xpd, 1 um long against flicker
XR5P RN1 RN5 VP5 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast edges against the 10 ff wire
XR5N RN1 RN5 VN5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edges against the 10 ff wire
XR5NF VN5 NF VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 1 um long against flicker
XR5NS VN5 NS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ a seventh of xns, 1 um long against flicker

* restore
XO1N S1 RN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the ring node
XO1P S1 RN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the ring node
XO2N S2 S1 S2M VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand with en holds ckv low
XO2M S2M EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand with en holds ckv low
XO2P S2 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand with en holds ckv low
XO2Q S2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand with en holds ckv low
XO3N CKV S2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two inv_2 and 15 ff
XO3P CKV S2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nand with en holds ckv low
.ends ladclk_vco
