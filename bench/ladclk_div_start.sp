ladclk_div power-up with the clock running, no reset
.include header.spice
.include root/spice/ladclk_div.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param fck=640e6
.param tck={1/fck}
.param tramp=20n

* supply ramp, clock source running from the start
vdd vdd 0 pwl(0 0 2n 0 {2n+tramp} {vdd})
vdut vddut 0 pwl(0 0 2n 0 {2n+tramp} {vdd})
vhalf half 0 {vdd/2}
vtck tcknode 0 {tck}
vck ckin 0 pulse(0 {vdd} 0 60p 60p {tck/2-60p} {tck})
xin ckin 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_2

* ratio 16 from kit inverters on the same supply
xn0 vdd 0 0 vdd vdd ndiv0 sky130_fd_sc_hd__inv_2
xn1 vdd 0 0 vdd vdd ndiv1 sky130_fd_sc_hd__inv_2
xn2 vdd 0 0 vdd vdd ndiv2 sky130_fd_sc_hd__inv_2
xn3 vdd 0 0 vdd vdd ndiv3 sky130_fd_sc_hd__inv_2
xn4 0 0 0 vdd vdd ndiv4 sky130_fd_sc_hd__inv_2

* divider and its load
xdut vddut 0 ckv ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 ckfb ladclk_div
xl1 ckfb 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_2
xl2 ckfb 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_2
cl ckfb 0 5f

.option method=trap
.tran {tck/50} {22n+10*16*tck} 0 {tck/50}

.control
run
let vh = v(half)[0]
let tck = v(tcknode)[0]

* periods of ckfb once the supply is up
let tup = 22e-9
let tedge = vector(40) * 0
let nedge = 0
let nramp = 0
let k = 1
let more = 1
while more > 0
  let tr = -1
  meas tran tr when v(ckfb)=$&vh rise=$&k
  if tr > 0
    if tr > tup
      let tedge[nedge] = tr
      let nedge = nedge + 1
    else
      let nramp = nramp + 1
    end
    let k = k + 1
  else
    let more = 0
  end
  if k > 39
    let more = 0
  end
end

let first = -1
let errors = 0
let i = 0
while i < nedge - 1
  let ratio = (tedge[i+1] - tedge[i]) / tck
  let whole = floor(ratio + 0.5)
  let tcur = 1e9 * tedge[i]
  echo period $&i from $&tcur ns: $&ratio ckv periods
  if whole eq 16
    if first < 0
      let first = i
    end
  else
    if first > -1
      let errors = errors + 1
    end
  end
  let i = i + 1
end

if first > -1
  let settle_ns = 1e9 * (tedge[first] - 2e-9)
  echo edges_during_ramp = $&nramp
  echo periods_after_supply_up = $&i
  echo first_good_period = $&first
  echo start_settle_ns = $&settle_ns
  echo start_errors = $&errors
  let ta = tedge[first + 1]
  let tb = tedge[first + 4]
  let idut = 1
  meas tran idut avg i(vdut) from=$&ta to=$&tb
  if idut < 0
    let power_mw = -2e3 * idut * vh
    echo power_mw = $&power_mw
  else
    echo the power measure failed
  end
else
  echo no period of 16 found
  echo start_errors = 99
end
.endc
.end
