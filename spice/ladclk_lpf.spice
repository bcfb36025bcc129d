.subckt ladclk_lpf VCTRL VSS

* zero resistor
XR1 VCTRL zero VSS sky130_fd_pr__res_high_po_1p41 l=33.5 $ 8 kOhm with its heads

* C1
XC1_1 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_2 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_3 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_4 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_5 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_6 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_7 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_8 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_9 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_10 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_11 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_12 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_13 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_14 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_15 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_16 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_17 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_18 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_19 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_20 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_21 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_22 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_23 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_24 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_25 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_26 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_27 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_28 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_29 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_30 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_31 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_32 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1
XC1_33 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 33 make C1

* C2
XC2_1 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=31.87 l=31.87 $ 2.05 pF unit, 2 make C2
XC2_2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=31.87 l=31.87 $ 2.05 pF unit, 2 make C2

* wire loads
cw_zero zero VSS 3f
cw_vctrl VCTRL VSS 5f
.ends ladclk_lpf
