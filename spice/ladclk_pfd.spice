.subckt ladclk_pfd VDD VSS CKREF CKFB UP UPB DN DNB

* ref edge stage
XMPref1 ref_p rst VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, a whole half period to act
XMPref2 ref_a CKREF ref_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, a whole half period to act
XMNref1 ref_a rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ part of the reset delay
XMPref3 ref_b ref_a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ part of the reset delay
XMNref2 ref_b CKREF ref_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clock edge to the output
XMNref3 ref_n ref_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clock edge to the output

* ref outputs
* The pmos switches of the pump conduct only in the bottom 0.4 V of the gate swing. UPB
* falls slowly and rises fast, which shortens the pmos window until the net charge at
* coincident edges is within 1.5 fC at tt, ss and ff.
XMPref4 ref_q ref_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter
XMNref4 ref_q ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one inverter
XMPref5 UPB ref_q VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise of UPB
XMNref5 UPB ref_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ slow fall of UPB, trimmed for zero net charge
XMPref6 ref_t VSS ref_b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, matches the inverter of the complement
XMNref6 ref_t VDD ref_b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, matches the inverter of the complement
XMPref7 UP ref_t VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a pump switch
XMNref7 UP ref_t VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a pump switch

* fb edge stage
XMPfb1 fb_p rst VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, a whole half period to act
XMPfb2 fb_a CKFB fb_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, a whole half period to act
XMNfb1 fb_a rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ part of the reset delay
XMPfb3 fb_b fb_a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ part of the reset delay
XMNfb2 fb_b CKFB fb_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clock edge to the output
XMNfb3 fb_n fb_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clock edge to the output

* fb outputs
XMPfb4 fb_q fb_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter
XMNfb4 fb_q fb_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one inverter
XMPfb5 DNB fb_q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a pump switch
XMNfb5 DNB fb_q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a pump switch
XMPfb6 fb_t VSS fb_b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, matches the inverter of the complement
XMNfb6 fb_t VDD fb_b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, matches the inverter of the complement
XMPfb7 DN fb_t VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a pump switch
XMNfb7 DN fb_t VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a pump switch

* reset
* The nor of the two edge stages resets both through their own nodes, so the reset delay is
* one nor and two stage delays, about 215 ps at tt.
XMPR1 rst_p ref_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair, its rise sets the reset delay
XMPR2 rst fb_b rst_p VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair, its rise sets the reset delay
XMNR1 rst ref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ends the reset, not timed
XMNR2 rst fb_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ends the reset, not timed

* wire loads
cw_ref_p ref_p VSS 3f
cw_ref_a ref_a VSS 3f
cw_ref_b ref_b VSS 3f
cw_ref_n ref_n VSS 3f
cw_ref_q ref_q VSS 3f
cw_ref_t ref_t VSS 3f
cw_fb_p fb_p VSS 3f
cw_fb_a fb_a VSS 3f
cw_fb_b fb_b VSS 3f
cw_fb_n fb_n VSS 3f
cw_fb_q fb_q VSS 3f
cw_fb_t fb_t VSS 3f
cw_rst_p rst_p VSS 3f
cw_rst rst VSS 3f
cw_ckref CKREF VSS 5f
cw_ckfb CKFB VSS 5f
cw_up UP VSS 5f
cw_upb UPB VSS 5f
cw_dn DN VSS 5f
cw_dnb DNB VSS 5f
.ends ladclk_pfd
