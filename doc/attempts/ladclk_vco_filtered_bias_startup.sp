ladclk_vco start-up from a 100 ns supply ramp with EN high, and EN low
.include header.spice
.include root/doc/attempts/ladclk_vco_filtered_bias.spice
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

* en rises 50 ns after the supply at code 4; vref and the ring 0.5 us later against their final values
let vdc = -1
meas tran vdc find v(vdd) at=690n
set vddv = "$&vdc"
alter @ven[pwl] = [ 0 0 150e-9 0 150.1e-9 $vddv ]
alter @vb2[pwl] = [ 0 0 100e-9 $vddv ]
tran 10p 2.5u 0 50p uic
let fon = -1
let foff = -1
meas tran fon when v(xvco.fast)=0.9 rise=1 td=140n
meas tran foff when v(xvco.fast)=0.9 fall=1 td=140n
if fon > 0 & foff > fon
  let fw = (foff - fon)*1e6
  echo "fast_window_us = $&fw"
else
  echo "measure failed: fast window after en"
  let ok = 0
end
let vr05 = -1
let vrend = -1
meas tran vr05 find v(xvco.vref) at=650n
meas tran vrend avg v(xvco.vref) from=2.3u to=2.5u
if vr05 > 0 & vrend > 0
  let vrerr = (vr05 - vrend)*1e3
  echo "vref_final_v = $&vrend"
  echo "vref_error_0u5_after_en_mv = $&vrerr"
else
  echo "measure failed: vref after en"
  let ok = 0
end
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when v(ckv)=0.9 rise=1 td=650n
meas tran t2 when v(ckv)=0.9 rise=11 td=650n
meas tran t3 when v(ckv)=0.9 rise=1 td=2.3u
meas tran t4 when v(ckv)=0.9 rise=11 td=2.3u
if t1 > 0 & t2 > t1 & t3 > 0 & t4 > t3
  let f05 = 10/(t2 - t1)/1e6
  let fend = 10/(t4 - t3)/1e6
  let ferr = (f05/fend - 1)*100
  echo "f_c4_0u5_after_en_mhz = $&f05"
  echo "f_c4_final_mhz = $&fend"
  echo "f_error_0u5_after_en_pct = $&ferr"
else
  echo "measure failed: ring after en"
  let ok = 0
end
echo "measures_ok = $&ok"
.endc
.end
