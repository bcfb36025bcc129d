ladclk_vco drift of code 4 at vref from -40 to 125 c
.include header.spice
.include root/spice/ladclk_vco.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vpump vpump 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
vctrl vctrl 0 {0.47*vdd}
xvco vdd 0 en b0 b1 b2 vctrl ckv ibcp ladclk_vco

* divider and buffer inputs
xload1 ckv 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_2
xload2 ckv 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_2
cload ckv 0 15f

xpump ibcp ibcp vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ic v(xvco.rn1)=0
.option method=trap
.tran 2p 40n 0 18p

.control
let fk = vector(3)
let ok = 1
foreach t -40 27 125
  set temp = $t
  set tn = t$t
  if $t = -40
    set tn = tm40
  end
  run
  let t1 = -1
  let t2 = -1
  let vh = v(vdd)[0]/2
  meas tran t1 when v(ckv)=$&vh rise=1 td=12n
  meas tran t2 when v(ckv)=$&vh rise=11 td=12n
  if t1 > 0 & t2 > t1
    let f = 10/(t2 - t1)/1e6
    echo "f_c4_mid_{$tn}_mhz = $&f"
    if $t = -40
      let fk[0] = f
    end
    if $t = 27
      let fk[1] = f
    end
    if $t = 125
      let fk[2] = f
    end
  else
    echo "measure failed: temperature $t"
    let ok = 0
  end
  destroy tran1
end
if ok = 1
  let cold = (fk[0]/fk[1] - 1)*100
  let hot = (fk[2]/fk[1] - 1)*100
  let range = (vecmax(fk) - vecmin(fk))/fk[1]*100
  echo "drift_cold_pct = $&cold"
  echo "drift_hot_pct = $&hot"
  echo "drift_range_pct = $&range"
end
echo "measures_ok = $&ok"
.endc
.end
