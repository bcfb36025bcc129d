* a short extraction in the form Magic writes
.subckt ladclk_vco VDD VSS EN BAND0 BAND1 BAND2 VCTRL CKV IBCP
X0 rn2 rn1 vn1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.6 as=0.6 ps=4.6 w=4 l=0.15
X1 rn2 rn1 vp1 VDD sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=8 l=0.15
X2 tap3 tap4 VSS sky130_fd_pr__res_high_po w=18.005 l=8
C0 rn1 VSS 1.50f
C1 rn2 VSS 1.60f
C2 rn3 VSS 1.70f
C3 rn4 VSS 1.80f
C4 rn5 VSS 1.90f
C5 rn1 VSS 2.00f
C6 rn2 VSS 2.10f
C7 rn3 VSS 2.20f
C8 rn4 VSS 2.30f
C9 rn5 VSS 2.40f
C10 rn1 VSS 2.50f
C11 rn2 VSS 2.60f
C12 rn3 VSS 2.70f
C13 rn4 VSS 2.80f
C14 rn5 VSS 2.90f
C15 rn1 VSS 3.00f
C16 rn2 VSS 3.10f
C17 rn3 VSS 3.20f
C18 rn4 VSS 3.30f
C19 rn5 VSS 3.40f
C20 rn1 VSS 3.50f
C21 rn2 VSS 3.60f
C22 rn3 VSS 3.70f
C23 rn4 VSS 3.80f
.ends
