ladclk_vco drift of codes 0, 4 and 7 at vref from -40 to 125 c
.include header.spice
.include root/spice/ladclk_vco.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vpump vpump 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vctrl vctrl 0 {0.47*vdd}
xvco vdd 0 en b0 b1 b2 vctrl ckv ibcp ladclk_vco

* divider and buffer inputs
xload1 ckv 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_2
xload2 ckv 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_2
cload ckv 0 15f

xpump ibcp ibcp vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ic v(xvco.rn1)=0
.option method=trap
.tran 2p 64n 0 18p

.control
* results kept in the const plot, which every analysis can see
setplot const
let fk = vector(3)*0
let ok = 1
let worst = 0
let k = 0
op
let vv = v(vdd)
set vddv = "$&vv"

foreach code 0 4 7
  let v0 = ($code % 2)*$vddv
  let v1 = (floor($code/2) % 2)*$vddv
  let v2 = floor($code/4)*$vddv
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  let k = 0
  foreach t -40 27 125
    set temp = $t
    set tn = t$t
    if $t = -40
      set tn = tm40
    end
    run
    let t1 = -1
    let t2 = -1
    let vh = $vddv/2
    meas tran t1 when v(ckv)=$&vh rise=1 td=12n
    meas tran t2 when v(ckv)=$&vh rise=11 td=12n
    if t1 > 0 & t2 > t1
      let f = 10/(t2 - t1)/1e6
      echo "f_c{$code}_vref_{$tn}_mhz = $&f"
      let fk[k] = f
    else
      echo "measure failed: code $code temperature $t"
      let ok = 0
      let fk[k] = 0
    end
    let k = k + 1
  end
  set temp = 27
  if vecmin(fk) > 0
    let range = (vecmax(fk) - vecmin(fk))/fk[1]*100
    let cold = (fk[0]/fk[1] - 1)*100
    let hot = (fk[2]/fk[1] - 1)*100
    echo "drift_c{$code}_cold_pct = $&cold"
    echo "drift_c{$code}_hot_pct = $&hot"
    echo "drift_c{$code}_range_pct = $&range"
    if range > worst
      let worst = range
    end
  end
end
if ok = 1
  echo "drift_worst_range_pct = $&worst"
end
echo "measures_ok = $&ok"
.endc
.end
