ladclk_vco start-up from a 100 ns supply ramp with EN high, and EN low
.include header.spice
.include root/spice/ladclk_vco.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tramp=100n
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vpump vpump 0 pwl(0 0 {tramp} {vdd})
ven en 0 pwl(0 0 {tramp} {vdd})
vb0 b0 0 pwl(0 0 {tramp} {vdd})
vb1 b1 0 pwl(0 0 {tramp} {vdd})
vb2 b2 0 pwl(0 0 {tramp} {vdd})
vctrl vctrl 0 pwl(0 0 {tramp} {0.47*vdd})
xvco vdd 0 en b0 b1 b2 vctrl ckv ibcp ladclk_vco

* divider and buffer inputs
xload1 ckv 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_2
xload2 ckv 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_2
cload ckv 0 15f

xpump ibcp ibcp vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option method=trap
.tran 10p 700n 0 50p uic

.control
let ok = 1
foreach code 7 0
  if $code = 0
    alter @vb0[pwl] = [ 0 0 100e-9 0 ]
    alter @vb1[pwl] = [ 0 0 100e-9 0 ]
    alter @vb2[pwl] = [ 0 0 100e-9 0 ]
  end
  run
  meas tran gfinal avg v(xvco.g) from=600n to=700n
  let glo = 0.98*gfinal
  let ghi = 1.02*gfinal
  let tlo = -1
  let thi = 0
  meas tran tlo when v(xvco.g)=$&glo cross=last
  meas tran thi when v(xvco.g)=$&ghi cross=last
  let tset = tlo
  if thi > tlo
    let tset = thi
  end
  if tlo > 0
    let tus = (tset - 100e-9)*1e6
    echo "settle_c{$code}_us = $&tus"
  else
    echo "measure failed: settle code $code"
    let ok = 0
  end
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ckv)=0.9 rise=1 td=600n
  meas tran t2 when v(ckv)=0.9 rise=11 td=600n
  if t1 > 0 & t2 > t1
    let f = 10/(t2 - t1)/1e6
    echo "f_c{$code}_after_ramp_mhz = $&f"
  else
    echo "measure failed: ring code $code"
    let ok = 0
  end
  meas tran isu avg @m.xvco.xsi.msky130_fd_pr__nfet_01v8[id] from=600n to=700n
  destroy tran1
end

* enable held low after the ramp
alter @ven[pwl] = [ 0 0 100e-9 0 ]
run
meas tran ioff avg i(vdd) from=400n to=700n
meas tran ckmin min v(ckv) from=400n to=700n
meas tran ckmax max v(ckv) from=400n to=700n
let ioffua = -ioff*1e6
let ckswing = ckmax - ckmin
echo "idd_en_low_ua = $&ioffua"
echo "ckv_swing_en_low_v = $&ckswing"
echo "ckv_level_en_low_v = $&ckmax"
echo "measures_ok = $&ok"
.endc
.end
