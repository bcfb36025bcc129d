ladclk_vco band current per code and pump reference compliance
.include header.spice
.include root/spice/ladclk_vco.spice

vdd vdd 0 {vdd}
vpump vpump 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vctrl vctrl 0 {0.47*vdd}
xvco vdd 0 en b0 b1 b2 vctrl ckv ibcp ladclk_vco
xpump ibcp ibcp vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compliance probe, open until the control section closes it
rforce ibcp force 1e12
vforce force 0 0

.control
op
let vv = v(vdd)
set vddv = "$&vv"

* ibcp with the bench's diode load at code 4
alter vb2 dc = $vddv
op
let vdiode = v(ibcp)
let idiode = -i(vpump)*1e6
echo "vibcp_diode_c4_v = $&vdiode"
echo "ib_diode_c4_ua = $&idiode"

* band current per code with ibcp held at vdd - 0.8 v and the diode switched off
let vheld = $vddv - 0.8
alter rforce = 1
alter vforce dc = $&vheld
alter vpump dc = $&vheld
foreach code 0 1 2 3 4 5 6 7
  let v0 = ($code % 2)*$vddv
  let v1 = (floor($code/2) % 2)*$vddv
  let v2 = floor($code/4)*$vddv
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  op
  let ib = -i(vforce)*1e6
  let icore = @m.xvco.xmb.msky130_fd_pr__nfet_01v8[id]*1e6
  let ratio = icore/ib
  echo "ib_c{$code}_ua = $&ib"
  echo "core_over_ib_c{$code} = $&ratio"
end

* compliance at code 4 from 0.6 v to vdd - 0.4 v
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = $vddv
alter vforce dc = 0.6
alter vpump dc = 0.6
op
let ia = -i(vforce)*1e6
set iav = "$&ia"
let vtop = $vddv - 0.4
alter vforce dc = $&vtop
alter vpump dc = $&vtop
op
let ib2 = -i(vforce)*1e6
let dev = (ib2/$iav - 1)*100
echo "ib_c4_at_0v6_ua = $iav"
echo "ib_c4_at_vdd_minus_0v4_ua = $&ib2"
echo "ib_c4_compliance_change_pct = $&dev"
.endc
.end
