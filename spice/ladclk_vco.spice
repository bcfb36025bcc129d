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
XRL7 G TAP7 VSS sky130_fd_pr__res_high_po w=2.303 l=8 $ equal length keeps the head share equal
XRL6 TAP7 TAP6 VSS sky130_fd_pr__res_high_po w=22.066 l=8 $ width sets the step
XRL5 TAP6 TAP5 VSS sky130_fd_pr__res_high_po w=20.626 l=8 $ width sets the step
XRL4 TAP5 TAP4 VSS sky130_fd_pr__res_high_po w=19.422 l=8 $ width sets the step
XRL3 TAP4 TAP3 VSS sky130_fd_pr__res_high_po w=18.007 l=8 $ width sets the step
XRL2 TAP3 TAP2 VSS sky130_fd_pr__res_high_po w=16.701 l=8 $ width sets the step
XRL1 TAP2 TAP1 VSS sky130_fd_pr__res_high_po w=15.46 l=8 $ width sets the step
XRL0 TAP1 TAP0 VSS sky130_fd_pr__res_high_po w=14.27 l=8 $ width sets the step
XSW0 TAP0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=8.7 ps=49.28 $ on-resistance under 2% of the smallest section
XSW1 TAP1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=8.7 ps=49.28 $ as xsw0
XSW2 TAP2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=8.7 ps=49.28 $ as xsw0
XSW3 TAP3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=8.7 ps=49.28 $ as xsw0
XSW4 TAP4 SEL4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=8.7 ps=49.28 $ as xsw0
XSW5 TAP5 SEL5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=8.7 ps=49.28 $ as xsw0
XSW6 TAP6 SEL6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=8.7 ps=49.28 $ as xsw0
XSW7 TAP7 SEL7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=8.7 ps=49.28 $ as xsw0

* vgs/r core
XMB X G VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=1 nf=15 ad=46.4 as=46.4 pd=44.64 ps=44.64 $ density sets the vgs slope that cancels the drift
XMF Y X G VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=2.9 ps=83.48 $ low vt for headroom at 1.71 v
XMP1 Y Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=2.9 ps=83.48 $ shared by every stage, 200 um2
XMP2 X Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=2.9 ps=83.48 $ matches xmp1
* without a dominant pole at x and a resistor that keeps the copy gates off g, the x-g
* loop rings at code 0 and the start-up relaxes instead of settling
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ dominant pole of the x-g loop
XRF G GT VSS sky130_fd_pr__res_high_po w=0.35 l=20.555 $ isolates the copy gates from g

* start-up
XSP SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few ua while the core runs
XSD SU G VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds the injector off at the lowest g
XSN SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off in operation
XSI Y SU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, off in operation

* power-down clamps
XEP1 Y EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEP2 PS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEN1 G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEN2 X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEN3 NR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEP3 PR EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
XEP4 RN1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the ring node, stops crowbar in the restore

* vref divider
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
XVS VRS EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 0.3% of the lower leg

* steering stage
XTA SA GT VSS VSS sky130_fd_pr__nfet_01v8 w=172 l=2.5 nf=10 ad=24.94 as=29.93 pd=2.9 ps=72.28 $ alpha/2 of the core, 200 um2
XTB SB GT VSS VSS sky130_fd_pr__nfet_01v8 w=172 l=2.5 nf=10 ad=24.94 as=29.93 pd=2.9 ps=72.28 $ matches its partner
XPA PS VCTRL SA VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 nf=10 ad=14.5 as=17.4 pd=2.9 ps=43.48 $ 200 um2 against flicker
XPB VDD VREF SB VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 nf=10 ad=14.5 as=17.4 pd=2.9 ps=43.48 $ matches its partner
XRD SA SB VSS sky130_fd_pr__res_high_po w=1 l=5.602 $ full steering at vref +- 0.4 v
XPD PS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=2.9 ps=83.48 $ steered share diode, matches xmp1

* pump reference
XIB IBCP GT VSS VSS sky130_fd_pr__nfet_01v8 w=40.5 l=1 ad=11.74 as=11.74 pd=81.58 ps=81.58 $ one eighth of the core

* ring references
XQF NR Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=10 ad=14.5 as=17.4 pd=2.9 ps=43.48 $ fixed share, 200 um2
XQS NR PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=10 ad=14.5 as=17.4 pd=2.9 ps=43.48 $ steered share, 200 um2
XNR NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ high overdrive keeps the stage devices small
XNC PR NR VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ copy of xnr
XPR PR PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.6 l=1 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ same density as the ring pmos

* ring
XR1PS VP1 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.7 l=1 nf=2 ad=3.291 as=6.583 pd=0.58 ps=46.56 $ 1 um long against flicker
XR1P RN2 RN1 VP1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast edges against the 10 ff wire
XR1N RN2 RN1 VN1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edges against the 10 ff wire
XR1NS VN1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=11.3 l=1 nf=2 ad=1.639 as=3.277 pd=0.58 ps=23.76 $ 1 um long against flicker
XR2PS VP2 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.7 l=1 nf=2 ad=3.291 as=6.583 pd=0.58 ps=46.56 $ as stage 1
XR2P RN3 RN2 VP2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast edges against the 10 ff wire
XR2N RN3 RN2 VN2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edges against the 10 ff wire
XR2NS VN2 NR VSS VSS sky130_fd_pr__nfet_01v8 w=11.3 l=1 nf=2 ad=1.639 as=3.277 pd=0.58 ps=23.76 $ as stage 1
XR3PS VP3 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.7 l=1 nf=2 ad=3.291 as=6.583 pd=0.58 ps=46.56 $ as stage 1
XR3P RN4 RN3 VP3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast edges against the 10 ff wire
XR3N RN4 RN3 VN3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edges against the 10 ff wire
XR3NS VN3 NR VSS VSS sky130_fd_pr__nfet_01v8 w=11.3 l=1 nf=2 ad=1.639 as=3.277 pd=0.58 ps=23.76 $ as stage 1
XR4PS VP4 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.7 l=1 nf=2 ad=3.291 as=6.583 pd=0.58 ps=46.56 $ as stage 1
XR4P RN5 RN4 VP4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast edges against the 10 ff wire
XR4N RN5 RN4 VN4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edges against the 10 ff wire
XR4NS VN4 NR VSS VSS sky130_fd_pr__nfet_01v8 w=11.3 l=1 nf=2 ad=1.639 as=3.277 pd=0.58 ps=23.76 $ as stage 1
XR5PS VP5 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.7 l=1 nf=2 ad=3.291 as=6.583 pd=0.58 ps=46.56 $ as stage 1
XR5P RN1 RN5 VP5 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast edges against the 10 ff wire
XR5N RN1 RN5 VN5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edges against the 10 ff wire
XR5NS VN5 NR VSS VSS sky130_fd_pr__nfet_01v8 w=11.3 l=1 nf=2 ad=1.639 as=3.277 pd=0.58 ps=23.76 $ as stage 1

* restore
XO1N S1 RN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the ring node
XO1P S1 RN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the ring node
XO2N S2 S1 S2M VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand with en holds ckv low
XO2M S2M EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand with en holds ckv low
XO2P S2 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand with en holds ckv low
XO2Q S2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand with en holds ckv low
XO3N CKV S2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two inv_2 and 15 ff
XO3P CKV S2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nand with en holds ckv low

* wire loads
cw_en EN VSS 5f
cw_band0 BAND0 VSS 5f
cw_band1 BAND1 VSS 5f
cw_band2 BAND2 VSS 5f
cw_vctrl VCTRL VSS 5f
cw_ckv CKV VSS 5f
cw_ibcp IBCP VSS 5f
cw_rn1 RN1 VSS 10f
cw_rn2 RN2 VSS 10f
cw_rn3 RN3 VSS 10f
cw_rn4 RN4 VSS 10f
cw_rn5 RN5 VSS 10f
cw_enb ENB VSS 3f
cw_bandb0 BANDB0 VSS 3f
cw_bandb1 BANDB1 VSS 3f
cw_bandb2 BANDB2 VSS 3f
cw_dtop DTOP VSS 3f
cw_da0 DA0 VSS 3f
cw_da1 DA1 VSS 3f
cw_db00 DB00 VSS 3f
cw_db01 DB01 VSS 3f
cw_db10 DB10 VSS 3f
cw_db11 DB11 VSS 3f
cw_sel0 SEL0 VSS 3f
cw_sel1 SEL1 VSS 3f
cw_sel2 SEL2 VSS 3f
cw_sel3 SEL3 VSS 3f
cw_sel4 SEL4 VSS 3f
cw_sel5 SEL5 VSS 3f
cw_sel6 SEL6 VSS 3f
cw_sel7 SEL7 VSS 3f
cw_g G VSS 3f
cw_gt GT VSS 3f
cw_tap0 TAP0 VSS 3f
cw_tap1 TAP1 VSS 3f
cw_tap2 TAP2 VSS 3f
cw_tap3 TAP3 VSS 3f
cw_tap4 TAP4 VSS 3f
cw_tap5 TAP5 VSS 3f
cw_tap6 TAP6 VSS 3f
cw_tap7 TAP7 VSS 3f
cw_x X VSS 3f
cw_y Y VSS 3f
cw_su SU VSS 3f
cw_ps PS VSS 3f
cw_nr NR VSS 3f
cw_pr PR VSS 3f
cw_vref VREF VSS 3f
cw_vrs VRS VSS 3f
cw_sa SA VSS 3f
cw_sb SB VSS 3f
cw_vp1 VP1 VSS 3f
cw_vp2 VP2 VSS 3f
cw_vp3 VP3 VSS 3f
cw_vp4 VP4 VSS 3f
cw_vp5 VP5 VSS 3f
cw_vn1 VN1 VSS 3f
cw_vn2 VN2 VSS 3f
cw_vn3 VN3 VSS 3f
cw_vn4 VN4 VSS 3f
cw_vn5 VN5 VSS 3f
cw_s1 S1 VSS 3f
cw_s2 S2 VSS 3f
cw_s2m S2M VSS 3f
cw_vrt1 VRT1 VSS 3f
cw_vrt2 VRT2 VSS 3f
cw_vrt3 VRT3 VSS 3f
cw_vrt4 VRT4 VSS 3f
cw_vrt5 VRT5 VSS 3f
cw_vrt6 VRT6 VSS 3f
cw_vrt7 VRT7 VSS 3f
cw_vrt8 VRT8 VSS 3f
cw_vrb1 VRB1 VSS 3f
cw_vrb2 VRB2 VSS 3f
cw_vrb3 VRB3 VSS 3f
cw_vrb4 VRB4 VSS 3f
cw_vrb5 VRB5 VSS 3f
cw_vrb6 VRB6 VSS 3f
cw_vrb7 VRB7 VSS 3f
.ends ladclk_vco
