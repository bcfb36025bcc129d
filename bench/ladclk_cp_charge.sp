pfd and pump charge per reference cycle at coincident edges
.include header.spice
.include root/spice/ladclk_pfd.spice
.include root/spice/ladclk_cp.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap
.param tref=25n vref={0.47*vdd} ib={icp_ua*1u*16/17}

vdd vdd 0 {vdd}

* one pfd and pump per lane, kit inverters in front, ICP = 16 with I_B set for the Icp asked
.subckt lane sr sf vdd vsup vctrl
xir sr 0 0 vdd vdd ckref sky130_fd_sc_hd__inv_2
xif sf 0 0 vdd vdd ckfb sky130_fd_sc_hd__inv_2
xp vsup 0 ckref ckfb up upb dn dnb ladclk_pfd
xc vsup 0 up upb dn dnb ibcp 0 0 0 0 vsup 0 vsup vctrl ladclk_cp
ib ibcp 0 dc {ib}
.ends

* edges at 2 ns + k tref, the leading lane 2 ns early on CKREF
* The leading lane gives Icp from the difference of its charge and that at VREF.
vsr sr 0 pulse({vdd} 0 2n 80p 80p {tref/2} {tref})
vsf sf 0 pulse({vdd} 0 2n 80p 80p {tref/2} {tref})
vsl sl 0 pulse({vdd} 0 0 80p 80p {tref/2} {tref})

xlow sr sf vdd slow vlow lane
xmid sr sf vdd smid vmid lane
xhigh sr sf vdd shigh vhigh lane
xlead sl sf vdd slead vlead lane
vplow slow 0 {vdd}
vpmid smid 0 {vdd}
vphigh shigh 0 {vdd}
vplead slead 0 {vdd}
vclow vlow 0 {vref-0.4}
vcmid vmid 0 {vref}
vchigh vhigh 0 {vref+0.4}
vclead vlead 0 {vref}

.tran 2p 65n 0 5p
.control
run

* one reference period around the third edge, the one before it to show settling
* The supply of the VREF lane includes I_B, drawn through the pump's diode.
meas tran q_low integ i(vclow) from=40n to=65n
meas tran q_mid integ i(vcmid) from=40n to=65n
meas tran q_high integ i(vchigh) from=40n to=65n
meas tran q_lead integ i(vclead) from=40n to=65n
meas tran q_mid_prev integ i(vcmid) from=15n to=40n
meas tran i_sup integ i(vpmid) from=40n to=65n
let icp_ua = (q_lead - q_mid)/2n*1e6
let q_low_fc = q_low*1e15
let q_mid_fc = q_mid*1e15
let q_high_fc = q_high*1e15
let q_mid_prev_fc = q_mid_prev*1e15
let offset_low_ps = q_low/(icp_ua*1e-6)*1e12
let offset_mid_ps = q_mid/(icp_ua*1e-6)*1e12
let offset_high_ps = q_high/(icp_ua*1e-6)*1e12
let power_mw = -i_sup/25e-9*v(vdd)[0]*1e3
print icp_ua q_low_fc q_mid_fc q_high_fc q_mid_prev_fc
print offset_low_ps offset_mid_ps offset_high_ps power_mw
.endc
.end
