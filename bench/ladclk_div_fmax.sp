ladclk_div highest counting frequency at ratios 15 and 17
.include header.spice
.include root/spice/ladclk_div.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and clock, the clock period is set in the control loop
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vck ckin 0 pulse(0 {vdd} 0 60p 60p 0.25n 0.62n)
xin ckin 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_2

* ratio bits through kit inverters, sources inverted
vnb0 nb0 0 0
vnb1 nb1 0 0
vnb2 nb2 0 0
vnb3 nb3 0 0
vnb4 nb4 0 0
xn0 nb0 0 0 vdd vdd ndiv0 sky130_fd_sc_hd__inv_2
xn1 nb1 0 0 vdd vdd ndiv1 sky130_fd_sc_hd__inv_2
xn2 nb2 0 0 vdd vdd ndiv2 sky130_fd_sc_hd__inv_2
xn3 nb3 0 0 vdd vdd ndiv3 sky130_fd_sc_hd__inv_2
xn4 nb4 0 0 vdd vdd ndiv4 sky130_fd_sc_hd__inv_2

* divider and its load
xdut vdd 0 ckv ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 ckfb ladclk_div
xl1 ckfb 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_2
xl2 ckfb 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_2
cl ckfb 0 5f

.option method=trap

.control
op
let vsup = 2 * v(half)
set vsup = "$&vsup"
let vhalf = v(half)
set vh = "$&vhalf"
destroy all
set fpass = 0
set ffail = 0

* scan upwards in steps of 100 MHz, stop at the first frequency that miscounts
foreach f 1.5e9 1.6e9 1.7e9 1.8e9 1.9e9 2.0e9 2.1e9 2.2e9 2.3e9 2.4e9 2.5e9 2.6e9 2.7e9 2.8e9
  set wrong = 0
  foreach n 15 17
    let per = 1 / $f
    let pw = per / 2 - 60e-12
    alter @vck[pulse] = [ 0 $vsup 0 60e-12 60e-12 $&pw $&per ]
    if $n eq 15
      alter vnb0 dc = 0
      alter vnb1 dc = 0
      alter vnb2 dc = 0
      alter vnb3 dc = 0
      alter vnb4 dc = $vsup
    else
      alter vnb0 dc = 0
      alter vnb1 dc = $vsup
      alter vnb2 dc = $vsup
      alter vnb3 dc = $vsup
      alter vnb4 dc = 0
    end
    let tstep = per / 50
    let tstop = 7 * $n * per
    tran $&tstep $&tstop 0 $&tstep
    let k = 2
    while k < 6
      let ta = -1
      let tb = -1
      let kb = k + 1
      meas tran ta when v(ckfb)=$vh rise=$&k
      meas tran tb when v(ckfb)=$vh rise=$&kb
      if ta < 0
        set wrong = 1
      end
      if tb < 0
        set wrong = 1
      end
      let ratio = (tb - ta) / per
      if abs(ratio - $n) > 0.25
        set wrong = 1
      end
      let k = k + 1
    end
    destroy all
  end
  if $wrong eq 0
    set fpass = $f
  else
    set ffail = $f
    break
  end
end

let fmax_ghz = $fpass / 1e9
let ffail_ghz = $ffail / 1e9
echo fmax_ghz = $&fmax_ghz
echo first_fail_ghz = $&ffail_ghz
.endc
.end
