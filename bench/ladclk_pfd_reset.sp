pfd reset width and lead, lag
.include header.spice
.include root/spice/ladclk_pfd.spice
.include root/spice/ladclk_cp.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap
.param tref=25n

vdd vdd 0 {vdd}

* three pfds: coincident, reference 1 ns early, reference 1 ns late
vr0 sr0 0 pulse({vdd} 0 5n 80p 80p {tref/2} {tref})
vf0 sf0 0 pulse({vdd} 0 5n 80p 80p {tref/2} {tref})
vr1 sr1 0 pulse({vdd} 0 4n 80p 80p {tref/2} {tref})
vf1 sf1 0 pulse({vdd} 0 5n 80p 80p {tref/2} {tref})
vr2 sr2 0 pulse({vdd} 0 6n 80p 80p {tref/2} {tref})
vf2 sf2 0 pulse({vdd} 0 5n 80p 80p {tref/2} {tref})

* kit inverters in front, the pump at VREF as the load, ICP = 16
.subckt lane sr sf vdd up upb dn dnb
xir sr 0 0 vdd vdd ckref sky130_fd_sc_hd__inv_2
xif sf 0 0 vdd vdd ckfb sky130_fd_sc_hd__inv_2
xp vdd 0 ckref ckfb up upb dn dnb ladclk_pfd
xc vdd 0 up upb dn dnb ibcp 0 0 0 0 vdd 0 vdd vctrl ladclk_cp
ib ibcp 0 dc 47u
vc vctrl 0 {0.47*vdd}
.ends

x0 sr0 sf0 vdd up0 upb0 dn0 dnb0 lane
x1 sr1 sf1 vdd up1 upb1 dn1 dnb1 lane
x2 sr2 sf2 vdd up2 upb2 dn2 dnb2 lane

.tran 2p 60n 0 5p
.control
run

* widths of the second pulses, skews of the complements at 50 %
let h = v(vdd)[0]/2
set hv = $&h
meas tran t_up0 trig v(up0) val=$hv rise=2 targ v(up0) val=$hv fall=2
meas tran t_dn0 trig v(dn0) val=$hv rise=2 targ v(dn0) val=$hv fall=2
meas tran t_up1 trig v(up1) val=$hv rise=2 targ v(up1) val=$hv fall=2
meas tran t_dn1 trig v(dn1) val=$hv rise=2 targ v(dn1) val=$hv fall=2
meas tran t_up2 trig v(up2) val=$hv rise=2 targ v(up2) val=$hv fall=2
meas tran t_dn2 trig v(dn2) val=$hv rise=2 targ v(dn2) val=$hv fall=2
meas tran sk_up_r trig v(up0) val=$hv rise=2 targ v(upb0) val=$hv fall=2
meas tran sk_up_f trig v(up0) val=$hv fall=2 targ v(upb0) val=$hv rise=2
meas tran sk_dn_r trig v(dn0) val=$hv rise=2 targ v(dnb0) val=$hv fall=2
meas tran sk_dn_f trig v(dn0) val=$hv fall=2 targ v(dnb0) val=$hv rise=2
let reset_ps = t_up0*1e12
let dn_width_ps = t_dn0*1e12
let lead_up_ps = t_up1*1e12
let lead_dn_ps = t_dn1*1e12
let lag_up_ps = t_up2*1e12
let lag_dn_ps = t_dn2*1e12
let skew_up_rise_ps = sk_up_r*1e12
let skew_up_fall_ps = sk_up_f*1e12
let skew_dn_rise_ps = sk_dn_r*1e12
let skew_dn_fall_ps = sk_dn_f*1e12
print reset_ps dn_width_ps lead_up_ps lead_dn_ps lag_up_ps lag_dn_ps
print skew_up_rise_ps skew_up_fall_ps skew_dn_rise_ps skew_dn_fall_ps
.endc
.end
