ladclk_vco frequency after a 50 mv step of vctrl through the loop filter's series resistor, code 4
.include header.spice
.include root/spice/ladclk_vco.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tstep=60n
vdd vdd 0 {vdd}
vpump vpump 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
vxctl drive 0 pwl(0 {0.47*vdd-0.025} {tstep} {0.47*vdd-0.025} {tstep+100p} {0.47*vdd+0.025})
xrs drive vctrl 0 sky130_fd_pr__res_high_po_1p41 l=33.5
xvco vdd 0 en b0 b1 b2 vctrl ckv ibcp ladclk_vco

* divider and buffer inputs
xload1 ckv 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_2
xload2 ckv 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_2
cload ckv 0 15f

xpump ibcp ibcp vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ic v(xvco.rn1)=0
.option method=trap
.tran 2p 240n 0 18p

.control
let ok = 1
run
let vh = v(vdd)[0]/2
let ts = 60e-9

* frequency before the step, around 20 ns after it, and 150 ns after it
let b1 = -1
let b2 = -1
let a1 = -1
let a2 = -1
let e1 = -1
let e2 = -1
meas tran b1 when v(ckv)=$&vh rise=1 td=35n
meas tran b2 when v(ckv)=$&vh rise=11 td=35n
let t20 = ts + 18.5e-9
meas tran a1 when v(ckv)=$&vh rise=1 td=$&t20
meas tran a2 when v(ckv)=$&vh rise=2 td=$&t20
let t150 = ts + 150e-9
meas tran e1 when v(ckv)=$&vh rise=1 td=$&t150
meas tran e2 when v(ckv)=$&vh rise=11 td=$&t150
if b1 > 0 & b2 > b1 & b2 < ts & a1 > 0 & a2 > a1 & e1 > 0 & e2 > e1
  let fb = 10/(b2 - b1)/1e6
  let fa = 1/(a2 - a1)/1e6
  let fe = 10/(e2 - e1)/1e6
  let from = (a1 - ts)*1e9
  let to = (a2 - ts)*1e9
  let err = (fa/fe - 1)*100
  let part = (fa - fb)/(fe - fb)
  echo "f_before_mhz = $&fb"
  echo "f_20ns_mhz = $&fa"
  echo "f_20ns_from_ns = $&from"
  echo "f_20ns_to_ns = $&to"
  echo "f_final_mhz = $&fe"
  echo "err_20ns_pct = $&err"
  echo "step_settled_at_20ns = $&part"
else
  echo "measure failed: ring periods around the step"
  let ok = 0
end

* control node itself
let vf = 0.47*v(vdd)[0] + 0.025*0.99
let tv = -1
meas tran tv when v(vctrl)=$&vf rise=1 td=$&ts
if tv > 0
  let tvns = (tv - ts)*1e9
  echo "vctrl_99pct_ns = $&tvns"
else
  echo "measure failed: vctrl settling"
  let ok = 0
end
echo "measures_ok = $&ok"
.endc
.end
