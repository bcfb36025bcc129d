ladclk_div ratio count for every code and for ratio steps during the count
.include header.spice
.include root/spice/ladclk_div.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param fck=1.6e9
.param tck={1/fck}

* supply and clock
vdd vdd 0 {vdd}
vdut vddut 0 {vdd}
vck ckin 0 pulse(0 {vdd} 0 60p 60p {tck/2-60p} {tck})
xin ckin 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_2

* ratio bits through kit inverters, sources inverted
vnb0 nb0 0 pwl(0 {1*vdd} {120.74*tck} {1*vdd} {120.74*tck+100p} {0*vdd} {162.11*tck} {0*vdd} {162.11*tck+100p} {1*vdd} {206.48*tck} {1*vdd} {206.48*tck+100p} {0*vdd} {307.22*tck} {0*vdd} {307.22*tck+100p} {1*vdd} {401.96*tck} {1*vdd} {401.96*tck+100p} {0*vdd} {555.40*tck} {0*vdd} {555.40*tck+100p} {1*vdd} {596.10*tck} {1*vdd} {596.10*tck+100p} {0*vdd} {636.80*tck} {0*vdd} {636.80*tck+100p} {1*vdd})
xn0 nb0 0 0 vdd vdd ndiv0 sky130_fd_sc_hd__inv_2
vnb1 nb1 0 pwl(0 {1*vdd} {162.11*tck} {1*vdd} {162.11*tck+100p} {0*vdd} {253.85*tck} {0*vdd} {253.85*tck+100p} {1*vdd} {307.22*tck} {1*vdd} {307.22*tck+100p} {0*vdd} {363.59*tck} {0*vdd} {363.59*tck+100p} {1*vdd} {401.96*tck} {1*vdd} {401.96*tck+100p} {0*vdd} {555.40*tck} {0*vdd} {555.40*tck+100p} {1*vdd} {596.10*tck} {1*vdd} {596.10*tck+100p} {0*vdd} {636.80*tck} {0*vdd} {636.80*tck+100p} {1*vdd} {721.80*tck} {1*vdd} {721.80*tck+100p} {0*vdd} {766.10*tck} {0*vdd} {766.10*tck+100p} {1*vdd} {810.40*tck} {1*vdd} {810.40*tck+100p} {0*vdd} {854.70*tck} {0*vdd} {854.70*tck+100p} {1*vdd})
xn1 nb1 0 0 vdd vdd ndiv1 sky130_fd_sc_hd__inv_2
vnb2 nb2 0 pwl(0 {1*vdd} {82.37*tck} {1*vdd} {82.37*tck+100p} {0*vdd} {253.85*tck} {0*vdd} {253.85*tck+100p} {1*vdd} {458.33*tck} {1*vdd} {458.33*tck+100p} {0*vdd} {555.40*tck} {0*vdd} {555.40*tck+100p} {1*vdd} {596.10*tck} {1*vdd} {596.10*tck+100p} {0*vdd} {636.80*tck} {0*vdd} {636.80*tck+100p} {1*vdd} {677.50*tck} {1*vdd} {677.50*tck+100p} {0*vdd} {721.80*tck} {0*vdd} {721.80*tck+100p} {1*vdd} {766.10*tck} {1*vdd} {766.10*tck+100p} {0*vdd} {810.40*tck} {0*vdd} {810.40*tck+100p} {1*vdd} {854.70*tck} {1*vdd} {854.70*tck+100p} {0*vdd})
xn2 nb2 0 0 vdd vdd ndiv2 sky130_fd_sc_hd__inv_2
vnb3 nb3 0 pwl(0 {1*vdd} {82.37*tck} {1*vdd} {82.37*tck+100p} {0*vdd} {253.85*tck} {0*vdd} {253.85*tck+100p} {1*vdd} {458.33*tck} {1*vdd} {458.33*tck+100p} {0*vdd} {555.40*tck} {0*vdd} {555.40*tck+100p} {1*vdd} {596.10*tck} {1*vdd} {596.10*tck+100p} {0*vdd} {636.80*tck} {0*vdd} {636.80*tck+100p} {1*vdd} {677.50*tck} {1*vdd} {677.50*tck+100p} {0*vdd} {721.80*tck} {0*vdd} {721.80*tck+100p} {1*vdd} {766.10*tck} {1*vdd} {766.10*tck+100p} {0*vdd} {810.40*tck} {0*vdd} {810.40*tck+100p} {1*vdd} {854.70*tck} {1*vdd} {854.70*tck+100p} {0*vdd})
xn3 nb3 0 0 vdd vdd ndiv3 sky130_fd_sc_hd__inv_2
vnb4 nb4 0 pwl(0 {0*vdd} {82.37*tck} {0*vdd} {82.37*tck+100p} {1*vdd} {253.85*tck} {1*vdd} {253.85*tck+100p} {0*vdd} {363.59*tck} {0*vdd} {363.59*tck+100p} {1*vdd} {401.96*tck} {1*vdd} {401.96*tck+100p} {0*vdd} {514.70*tck} {0*vdd} {514.70*tck+100p} {1*vdd} {555.40*tck} {1*vdd} {555.40*tck+100p} {0*vdd} {596.10*tck} {0*vdd} {596.10*tck+100p} {1*vdd} {636.80*tck} {1*vdd} {636.80*tck+100p} {0*vdd} {677.50*tck} {0*vdd} {677.50*tck+100p} {1*vdd} {721.80*tck} {1*vdd} {721.80*tck+100p} {0*vdd} {766.10*tck} {0*vdd} {766.10*tck+100p} {1*vdd} {810.40*tck} {1*vdd} {810.40*tck+100p} {0*vdd} {854.70*tck} {0*vdd} {854.70*tck+100p} {1*vdd})
xn4 nb4 0 0 vdd vdd ndiv4 sky130_fd_sc_hd__inv_2

* divider and its load
xdut vddut 0 ckv ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 ckfb ladclk_div
xl1 ckfb 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_2
xl2 ckfb 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_2
cl ckfb 0 5f
vhalf half 0 {vdd/2}
vtck tcknode 0 {tck}

.option method=trap
.tran {tck/50} {894.70*tck} 0 {tck/50}

.control
run
let vh = v(half)[0]
let tck = v(tcknode)[0]

* schedule of codes, times in ckv periods
let tsched = vector(19)
let csched = vector(19)
let tsched[0] = 0.00
let csched[0] = 16
let tsched[1] = 82.37
let csched[1] = 12
let tsched[2] = 120.74
let csched[2] = 13
let tsched[3] = 162.11
let csched[3] = 14
let tsched[4] = 206.48
let csched[4] = 15
let tsched[5] = 253.85
let csched[5] = 17
let tsched[6] = 307.22
let csched[6] = 18
let tsched[7] = 363.59
let csched[7] = 0
let tsched[8] = 401.96
let csched[8] = 19
let tsched[9] = 458.33
let csched[9] = 31
let tsched[10] = 514.70
let csched[10] = 15
let tsched[11] = 555.40
let csched[11] = 16
let tsched[12] = 596.10
let csched[12] = 15
let tsched[13] = 636.80
let csched[13] = 16
let tsched[14] = 677.50
let csched[14] = 12
let tsched[15] = 721.80
let csched[15] = 18
let tsched[16] = 766.10
let csched[16] = 12
let tsched[17] = 810.40
let csched[17] = 18
let tsched[18] = 854.70
let csched[18] = 12

* rising edges of ckfb, in ckv periods
let tedge = vector(200)
let nedge = 0
let k = 1
let more = 1
while more > 0
  let tr = -1
  meas tran tr when v(ckfb)=$&vh rise=$&k
  if tr > 0
    let tedge[nedge] = tr / tck
    let nedge = nedge + 1
    let k = k + 1
  else
    let more = 0
  end
  if k > 199
    let more = 0
  end
end
echo edges = $&nedge

* each period must be the ratio of the code at its start or at the start of the one before
let errors = 0
let worst = 0
let sum = vector(32) * 0
let num = vector(32) * 0
let i = 1
while i < nedge - 1
  let tp = tedge[i-1]
  let ta = tedge[i]
  let ratio = tedge[i+1] - ta
  let whole = floor(ratio + 0.5)
  let dev = abs(ratio - whole)
  if dev > worst
    let worst = dev
  end
  let ca = csched[0]
  let cb = csched[0]
  let j = 0
  while j < 19
    if tsched[j] <= tp
      let ca = csched[j]
    end
    if tsched[j] <= ta
      let cb = csched[j]
    end
    let j = j + 1
  end
  let na = ca
  if na < 12
    let na = 12
  end
  if na > 18
    let na = 18
  end
  let nb = cb
  if nb < 12
    let nb = 12
  end
  if nb > 18
    let nb = 18
  end
  if whole ne na
    if whole ne nb
      let errors = errors + 1
      echo wrong period at $&ta ckv periods: $&whole, codes $&ca and $&cb
    end
  end
  if ta < 514.70
    if ca eq cb
      let sum[ca] = sum[ca] + ratio
      let num[ca] = num[ca] + 1
    end
  end
  let i = i + 1
end

* figures
if num[12] > 0
  let r = sum[12] / num[12]
  echo ratio_code12 = $&r
else
  echo no whole period measured at code 12
  let errors = errors + 1
end
if num[13] > 0
  let r = sum[13] / num[13]
  echo ratio_code13 = $&r
else
  echo no whole period measured at code 13
  let errors = errors + 1
end
if num[14] > 0
  let r = sum[14] / num[14]
  echo ratio_code14 = $&r
else
  echo no whole period measured at code 14
  let errors = errors + 1
end
if num[15] > 0
  let r = sum[15] / num[15]
  echo ratio_code15 = $&r
else
  echo no whole period measured at code 15
  let errors = errors + 1
end
if num[16] > 0
  let r = sum[16] / num[16]
  echo ratio_code16 = $&r
else
  echo no whole period measured at code 16
  let errors = errors + 1
end
if num[17] > 0
  let r = sum[17] / num[17]
  echo ratio_code17 = $&r
else
  echo no whole period measured at code 17
  let errors = errors + 1
end
if num[18] > 0
  let r = sum[18] / num[18]
  echo ratio_code18 = $&r
else
  echo no whole period measured at code 18
  let errors = errors + 1
end
if num[0] > 0
  let r = sum[0] / num[0]
  echo ratio_code0 = $&r
else
  echo no whole period measured at code 0
  let errors = errors + 1
end
if num[19] > 0
  let r = sum[19] / num[19]
  echo ratio_code19 = $&r
else
  echo no whole period measured at code 19
  let errors = errors + 1
end
if num[31] > 0
  let r = sum[31] / num[31]
  echo ratio_code31 = $&r
else
  echo no whole period measured at code 31
  let errors = errors + 1
end
* power over three periods at ratio 16, the load on ckfb included
let ta = tedge[1] * tck
let tb = tedge[4] * tck
let idut = 1
meas tran idut avg i(vdut) from=$&ta to=$&tb
if idut < 0
  let power_mw = -1e3 * idut * 2 * vh
  echo power_mw = $&power_mw
else
  echo the power measure failed
end
echo periods = $&i
echo ratio_deviation_max = $&worst
echo count_errors = $&errors
.endc
.end
