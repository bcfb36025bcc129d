.subckt ladclk_cp VDD VSS UP UPB DN DNB IBCP ICP0 ICP1 ICP2 ICP3 ICP4 PARK EN VCTRL

* run and park decode
XMPIEN enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMNIEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMPIPK parkb PARK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMNIPK parkb PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMPRU1 run_p enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMPRU2 run PARK run_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMNRU1 run enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMNRU2 run PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMPIRUN runb run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMNIRUN runb run VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMPPA1 hold_p enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMPPA2 hold parkb hold_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMNPA1 hold enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMNPA2 hold parkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMPIPARK holdb hold VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMNIPARK holdb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* band current reference
XMPB IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 16 dac units, reference of the mirror

* current dac, (ICP + 1)/16 of the band current
XMPL0 leg0 IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit of 2/1
XMPS0 dac VSS leg0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, matches the bit switches
XMPL1 leg1 IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit of 2/1
XMPIICP0 icp0b ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMNIICP0 icp0b ICP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMPS1 dac icp0b leg1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with its leg
XMPL2 leg2 IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units of 2/1
XMPIICP1 icp1b ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMNIICP1 icp1b ICP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMPS2 dac icp1b leg2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with its leg
XMPL3 leg3 IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units of 2/1
XMPIICP2 icp2b ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMNIICP2 icp2b ICP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMPS3 dac icp2b leg3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with its leg
XMPL4 leg4 IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 units of 2/1
XMPIICP3 icp3b ICP3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMNIICP3 icp3b ICP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMPS4 dac icp3b leg4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its leg
XMPL5 leg5 IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 16 units of 2/1
XMPIICP4 icp4b ICP4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMNIICP4 icp4b ICP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMPS5 dac icp4b leg5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with its leg
XMPEN vbn runb dac VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, carries up to 2 I_B
XMNB vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ matches the sink
XMNBOFF vbn runb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the sinks off

* steering pump
XMPO sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ low overdrive for the top of the window
XMPSU VCTRL UPB sp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small against channel charge
XMPSI vx UP sp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its pair
XMNSU VCTRL DN sn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small against channel charge
XMNSI vx DNB sn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its pair
XMNO sn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ low overdrive for the bottom of the window

* replica at VCTRL, quarter scale
XMPRO rp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ quarter of the source
XMPRS vr VSS rp VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the switch
XMNRS vr VDD rn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ near a quarter of the switch
XMNRO rn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ quarter of the sink
XCR1 vr VSS sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ dominant pole of the replica loop

* tail bias, Icp/8
XMNTP vbt vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eighth of the sink
XMPTD vbt vbt VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference of the pmos tails
XMPTOFF vbt run VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tails off

* source bias
* The replica amplifier steers current into a diode at Icp/8 rather than driving the gate
* itself. The gate node stays low in impedance and the pole of vr dominates the loop.
XMNDB vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eighth of the sink
XMPDR vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eighth of the source
XMPOFF vbp run VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the sources off

* sensed VCTRL
* The replica amplifier sees VCTRL through a 0.3 us low-pass. In a long pulse VCTRL runs tens
* of mV ahead of vr within a few ns, and the amplifier would pull vbp and the source current with it.
XRS VCTRL vs VSS sky130_fd_pr__res_xhigh_po w=0.35 l=52.5 $ 300 kOhm, with xcs far slower than a 5 ns pulse
XCS vs VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, swamps the gate charge of the pair

* replica amplifier, current into the source bias diode
XMNrepT rep_tn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail at Icp/8
XMNrep1 rep_dn vr rep_tn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, works down to 0.40 V
XMNrep2 vbp vs rep_tn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, works down to 0.40 V
XMPrep3 rep_dn rep_dn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, long against offset
XMPrep4 vbp rep_dn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, long against offset
XMPrepT rep_tp vbt VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail at Icp/8
XMPrep1 rep_dp vr rep_tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, works up to VDD - 0.5 V
XMPrep2 vbp vs rep_tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, works up to VDD - 0.5 V
XMNrep3 rep_dp rep_dp rep_foot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, long against offset
XMNrep4 vbp rep_dp rep_foot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, long against offset
* Open the mirror while the pump is off, or the pmos pair conducts backwards from the
* raised source bias into it.
XMNrepS rep_foot run VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop in the mirror

* unity-gain buffer holding the idle branch at VCTRL
XMNbufT buf_tn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail at Icp/8
XMNbuf1 buf_dn VCTRL buf_tn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, works down to 0.40 V
XMNbuf2 vx vx buf_tn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, works down to 0.40 V
XMPbuf3 buf_dn buf_dn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, long against offset
XMPbuf4 vx buf_dn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, long against offset
XMPbufT buf_tp vbt VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail at Icp/8
XMPbuf1 buf_dp VCTRL buf_tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, works up to VDD - 0.5 V
XMPbuf2 vx vx buf_tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, works up to VDD - 0.5 V
XMNbuf3 buf_dp buf_dp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, long against offset
XMNbuf4 vx buf_dp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, long against offset
* In a long UP pulse the sink draws Icp from vx while the buffer gives at most Icp/4, and
* the sink's drain charge, left low, goes to VCTRL at the reset. XCX1 sets that droop.
XCX1 vx VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, a 5 ns pulse's charge within 2% at the window bottom

* park divider and enable clamp
XMPPK pt holdb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ long against leakage at 125 C, wide for on-resistance
XRPT1 pt VCTRL VSS sky130_fd_pr__res_high_po_2p85 l=9.95 $ 0.47 VDD with the switches, 0.73 kOhm source at tt
XRPB1 VCTRL pb VSS sky130_fd_pr__res_high_po_2p85 l=10.05 $ 0.47 VDD with the switches, 0.73 kOhm source at tt
XMNPK pb hold VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ on-resistance well under the divider
XMNG VCTRL enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the filter in about 30 ns

* wire loads
cw_enb enb VSS 3f
cw_parkb parkb VSS 3f
cw_run_p run_p VSS 3f
cw_run run VSS 3f
cw_runb runb VSS 3f
cw_hold_p hold_p VSS 3f
cw_hold hold VSS 3f
cw_holdb holdb VSS 3f
cw_leg0 leg0 VSS 3f
cw_icp0b icp0b VSS 3f
cw_leg1 leg1 VSS 3f
cw_icp1b icp1b VSS 3f
cw_leg2 leg2 VSS 3f
cw_icp2b icp2b VSS 3f
cw_leg3 leg3 VSS 3f
cw_icp3b icp3b VSS 3f
cw_leg4 leg4 VSS 3f
cw_icp4b icp4b VSS 3f
cw_leg5 leg5 VSS 3f
cw_dac dac VSS 3f
cw_vbn vbn VSS 3f
cw_sp sp VSS 3f
cw_sn sn VSS 3f
cw_rp rp VSS 3f
cw_vr vr VSS 3f
cw_rn rn VSS 3f
cw_vbt vbt VSS 3f
cw_vbp vbp VSS 3f
cw_rep_foot rep_foot VSS 3f
cw_rep_tn rep_tn VSS 3f
cw_rep_dn rep_dn VSS 3f
cw_rep_tp rep_tp VSS 3f
cw_rep_dp rep_dp VSS 3f
cw_buf_tn buf_tn VSS 3f
cw_buf_dn buf_dn VSS 3f
cw_buf_tp buf_tp VSS 3f
cw_buf_dp buf_dp VSS 3f
cw_vx vx VSS 3f
cw_vs vs VSS 3f
cw_pt pt VSS 3f
cw_pb pb VSS 3f
cw_up UP VSS 5f
cw_upb UPB VSS 5f
cw_dn DN VSS 5f
cw_dnb DNB VSS 5f
cw_ibcp IBCP VSS 5f
cw_icp0 ICP0 VSS 5f
cw_icp1 ICP1 VSS 5f
cw_icp2 ICP2 VSS 5f
cw_icp3 ICP3 VSS 5f
cw_icp4 ICP4 VSS 5f
cw_park PARK VSS 5f
cw_en EN VSS 5f
cw_vctrl VCTRL VSS 5f
.ends ladclk_cp
