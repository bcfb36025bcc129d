pump current against code and VCTRL, park level and impedance
.include header.spice
.include root/spice/ladclk_cp.spice
.option method=trap

vdd vdd 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vb0 icp0 0 0
vb1 icp1 0 0
vb2 icp2 0 0
vb3 icp3 0 0
vb4 icp4 0 0
vpark park 0 0
ven en 0 {vdd}
ib ibcp 0 dc 47u
xc vdd 0 up upb dn dnb ibcp icp0 icp1 icp2 icp3 icp4 park en vctrl ladclk_cp
vc vctrl 0 {0.47*vdd}

.control
op
let vsup = v(vdd)
set vs = $&vsup
let x = 0.47*vsup
set vr = $&x
let x = 0.47*vsup - 0.4
set vlo = $&x
let x = 0.47*vsup + 0.4
set vhi = $&x
let x = 0.47*vsup + 0.01
set vr1 = $&x

* up and dn currents at ICP = 0, 15, 16, 31 and at the window ends and VREF
foreach code 0 15 16 31
  let c = $code
  let x = (c - 2*floor(c/2))*$vs
  alter vb0 dc = $&x
  let x = (floor(c/2) - 2*floor(c/4))*$vs
  alter vb1 dc = $&x
  let x = (floor(c/4) - 2*floor(c/8))*$vs
  alter vb2 dc = $&x
  let x = (floor(c/8) - 2*floor(c/16))*$vs
  alter vb3 dc = $&x
  let x = floor(c/16)*$vs
  alter vb4 dc = $&x
  alter vc dc = $vlo
  alter vup dc = $vs
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vs
  op
  let x = i(vc)*1e6
  set iup = $&x
  alter vup dc = 0
  alter vupb dc = $vs
  alter vdn dc = $vs
  alter vdnb dc = 0
  op
  let idn = -i(vc)*1e6
  let mis = ($iup - idn)/idn*100
  echo "icp{$code}_up_low_ua = $iup"
  echo "icp{$code}_dn_low_ua = $&idn"
  echo "icp{$code}_mismatch_low_pct = $&mis"
  alter vc dc = $vr
  alter vup dc = $vs
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vs
  op
  let x = i(vc)*1e6
  set iup = $&x
  alter vup dc = 0
  alter vupb dc = $vs
  alter vdn dc = $vs
  alter vdnb dc = 0
  op
  let idn = -i(vc)*1e6
  let mis = ($iup - idn)/idn*100
  echo "icp{$code}_up_mid_ua = $iup"
  echo "icp{$code}_dn_mid_ua = $&idn"
  echo "icp{$code}_mismatch_mid_pct = $&mis"
  alter vc dc = $vhi
  alter vup dc = $vs
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vs
  op
  let x = i(vc)*1e6
  set iup = $&x
  alter vup dc = 0
  alter vupb dc = $vs
  alter vdn dc = $vs
  alter vdnb dc = 0
  op
  let idn = -i(vc)*1e6
  let mis = ($iup - idn)/idn*100
  echo "icp{$code}_up_high_ua = $iup"
  echo "icp{$code}_dn_high_ua = $&idn"
  echo "icp{$code}_mismatch_high_pct = $&mis"
end

* park level and source impedance, switches idle
alter vdn dc = 0
alter vdnb dc = $vs
alter vpark dc = $vs
alter vc dc = $vr
op
let x = i(vc)
set i0 = $&x
alter vc dc = $vr1
op
let r_park_ohm = 0.01/($i0 - i(vc))
let vpark = $vr + $i0*r_park_ohm
let vpark_ratio = vpark/$vs
let vpark_minus_vref_mv = (vpark - $vr)*1e3
let supply_park_ua = -i(vdd)*1e6
echo "vpark_v = $&vpark"
echo "vpark_ratio = $&vpark_ratio"
echo "vpark_minus_vref_mv = $&vpark_minus_vref_mv"
echo "r_park_ohm = $&r_park_ohm"
echo "supply_park_ua = $&supply_park_ua"

* enable low: VCTRL to ground, supply current besides I_B
alter vpark dc = 0
alter ven dc = 0
alter vc dc = 0.1
op
let r_clamp_ohm = -0.1/i(vc)
let supply_off_ua = -i(vdd)*1e6 - 47
echo "r_clamp_ohm = $&r_clamp_ohm"
echo "supply_off_ua = $&supply_off_ua"

* supply at ICP = 16, running and idle, I_B included
alter ven dc = $vs
alter vc dc = $vr
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = $vs
op
let supply_run_ua = -i(vdd)*1e6
echo "supply_run_ua = $&supply_run_ua"
.endc
.end
