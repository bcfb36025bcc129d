ladclk_vco frequency after a band change from code 4 to 6 with vctrl parked, against a copy held at code 6
.include header.spice
.include root/spice/ladclk_vco.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tchange=50n
vdd vdd 0 {vdd}
vdh vddh 0 {vdd}
vpump vpump 0 {vdd}
ven en 0 {vdd}
vpark vctrl 0 {0.47*vdd}
vhigh high 0 {vdd}
vlow low 0 0

* band1 from a kit inverter behind 50 ohm with a 100 ps edge
vd1 d1 0 pwl(0 {vdd} {tchange} {vdd} {tchange+100p} 0)
rd1 d1 d1r 50
xi1 d1r 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_2

xvco vdd 0 en low b1 high vctrl ckv ibcp ladclk_vco
xheld vddh 0 en low high high vctrl ckvh ibcph ladclk_vco

* divider and buffer inputs
xload1 ckv 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_2
xload2 ckv 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_2
cload ckv 0 15f
xloadh1 ckvh 0 0 vddh vddh yh1 sky130_fd_sc_hd__inv_2
xloadh2 ckvh 0 0 vddh vddh yh2 sky130_fd_sc_hd__inv_2
cloadh ckvh 0 15f

xpump ibcp ibcp vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpumph ibcph ibcph vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ic v(xvco.rn1)=0 v(xheld.rn1)=0
.option method=trap
.tran 4p 1.05u 0 20p

.control
let ok = 1
run
let vh = v(vdd)[0]/2

* before the change, 200 ns after it (the park settling), and over the next 500 periods of the count window
let b1 = -1
let b2 = -1
meas tran b1 when v(ckv)=$&vh rise=1 td=20n
meas tran b2 when v(ckv)=$&vh rise=11 td=20n
let s1 = -1
let s2 = -1
let h1 = -1
let h2 = -1
meas tran s1 when v(ckv)=$&vh rise=1 td=250n
meas tran s2 when v(ckv)=$&vh rise=21 td=250n
meas tran h1 when v(ckvh)=$&vh rise=1 td=250n
meas tran h2 when v(ckvh)=$&vh rise=21 td=250n
let w2 = -1
let wh2 = -1
meas tran w2 when v(ckv)=$&vh rise=501 td=250n
meas tran wh2 when v(ckvh)=$&vh rise=501 td=250n
if b1 > 0 & b2 > b1 & s1 > 0 & s2 > s1 & h1 > 0 & h2 > h1 & w2 > s2 & wh2 > h2
  let fbefore = 10/(b2 - b1)/1e6
  let fsettle = 20/(s2 - s1)/1e6
  let fheld = 20/(h2 - h1)/1e6
  let err = (fsettle/fheld - 1)*100
  echo "f_c4_before_mhz = $&fbefore"
  echo "f_c6_200ns_after_mhz = $&fsettle"
  echo "f_c6_held_mhz = $&fheld"
  echo "err_200ns_pct = $&err"
  let errmean = ((wh2 - h1)/(w2 - s1) - 1)*100
  echo "err_count_window_pct = $&errmean"
else
  echo "measure failed: ring periods around the band change"
  let ok = 0
end
echo "measures_ok = $&ok"
.endc
.end
