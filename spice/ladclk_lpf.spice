.subckt ladclk_lpf VCTRL VSS

* zero resistor
XR1 VCTRL zero VSS sky130_fd_pr__res_high_po_1p41 l=33.5 $ 8 kOhm with its heads

* C1, 42 pF: the zero near 0.45 MHz, so that a held band's loop at 0.65 MHz of crossover still
* peaks to 1 MHz of bandwidth
XC1_1 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_2 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_3 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_4 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_5 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_6 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_7 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_8 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_9 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_10 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_11 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_12 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_13 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_14 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_15 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_16 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_17 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_18 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_19 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_20 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1
XC1_21 zero VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF unit, 21 make C1

* C2, 1.76 pF: a 24th of C1, so that the margin stays over 50 deg up to about 2.5 MHz of crossover, and
* VCTRL moves little enough through a 5 ns pulse that the pump's current stays within 5% at ss_rlow
XC2_1 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ one unit, 29.5 um square

* wire loads
cw_zero zero VSS 3f
cw_vctrl VCTRL VSS 5f
.ends ladclk_lpf
