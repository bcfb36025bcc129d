ladclk_vco tuning curves, eight codes at three control voltages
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

* pump reference diode on its own supply
xpump ibcp ibcp vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one ring node is held for the operating point, then released
.ic v(xvco.rn1)=0
.option method=trap
.tran 2p 64n 0 18p

.control
let flo = vector(8)
let fmid = vector(8)
let fhi = vector(8)
let ok = 1
op
let vv = v(vdd)
set vddv = "$&vv"
let vm = 0.47*vv
set vmid = "$&vm"
let vr = v(xvco.vref)
let ib4 = 0
echo "vref_v = $&vr"

foreach code 0 1 2 3 4 5 6 7
  let v0 = ($code % 2)*$vddv
  let v1 = (floor($code/2) % 2)*$vddv
  let v2 = floor($code/4)*$vddv
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  foreach pt 0 1 2
    let vc = $vmid + 0.4*($pt - 1)
    alter vctrl dc = $&vc
    run
    let t1 = -1
    let t2 = -1
    let vh = $vddv/2
    meas tran t1 when v(ckv)=$&vh rise=1 td=12n
    meas tran t2 when v(ckv)=$&vh rise=11 td=12n
    if t1 > 0 & t2 > t1
      let f = 10/(t2 - t1)/1e6
      meas tran ia avg i(vdd) from=$&t1 to=$&t2
      meas tran ipa avg i(vpump) from=$&t1 to=$&t2
      let pw = -ia*$vddv*1e3
      let ib = -ipa*1e6
      if $pt = 0
        let flo[$code] = f
        echo "f_c{$code}_lo_mhz = $&f"
      end
      if $pt = 1
        let fmid[$code] = f
        echo "f_c{$code}_mid_mhz = $&f"
        echo "ib_c{$code}_ua = $&ib"
        echo "p_c{$code}_mid_mw = $&pw"
      end
      if $pt = 2
        let fhi[$code] = f
        echo "f_c{$code}_hi_mhz = $&f"
      end
    else
      echo "measure failed: code $code point $pt"
      let ok = 0
    end
    destroy tran1
  end
end

if ok = 1
  foreach code 0 1 2 3 4 5 6 7
    let span = fhi[$code]/flo[$code]
    echo "span_c{$code} = $&span"
  end
  foreach code 1 2 3 4 5 6 7
    let step = fmid[$code]/fmid[$code - 1]
    let ovl = (fhi[$code - 1] - flo[$code])/(fhi[$code] - flo[$code])*100
    echo "step_c{$code} = $&step"
    echo "overlap_c{$code}_pct = $&ovl"
  end
  let bottom = flo[0]
  let top = fhi[7]
  echo "f_bottom_mhz = $&bottom"
  echo "f_top_mhz = $&top"
end
echo "measures_ok = $&ok"
.endc
.end
