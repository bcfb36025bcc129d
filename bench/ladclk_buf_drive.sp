ladclk_buf edges, duty, delay and power into 100 fF, and the hold while EN is low
.include header.spice
.include root/spice/ladclk_buf.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param fck=640e6
.param tck={1/fck}

* supplies, the buffer on its own
vdd vdd 0 {vdd}
vbuf vddbuf 0 {vdd}
vhalf half 0 {vdd/2}
vlo lo 0 {0.1*vdd}
vhi hi 0 {0.9*vdd}

* clock through a kit inverter
vck ckin 0 pulse(0 {vdd} 0 60p 60p {tck/2-60p} {tck})
xin ckin 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_2

* enable from a kit inverter, low from 40 periods on
ven enb 0 pwl(0 0 {40*tck} 0 {40*tck+100p} {vdd})
xen enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut vddbuf 0 ckv en ckout ladclk_buf
cload ckout 0 100f

.option method=trap
.tran {tck/100} {56*tck} 0 {tck/100}

.control
run
let vh = v(half)[0]
let vl = v(lo)[0]
let vu = v(hi)[0]
let ok = 1
let tstart = -1
let tstop = -1
meas tran tstart when v(ckin)=$&vh rise=20
meas tran tstop when v(ckin)=$&vh rise=36
if tstart < 0
  let ok = 0
end

* edges, two cycles averaged
let tr = -1
let tf = -1
let tr2 = -1
let tf2 = -1
meas tran tr trig v(ckout) val=$&vl rise=20 targ v(ckout) val=$&vu rise=20
meas tran tf trig v(ckout) val=$&vu fall=20 targ v(ckout) val=$&vl fall=20
meas tran tr2 trig v(ckout) val=$&vl rise=30 targ v(ckout) val=$&vu rise=30
meas tran tf2 trig v(ckout) val=$&vu fall=30 targ v(ckout) val=$&vl fall=30
if tr < 0
  let ok = 0
end
if tf < 0
  let ok = 0
end
if tr2 < 0
  let ok = 0
end
if tf2 < 0
  let ok = 0
end

* duty and delay
let tp = -1
let td = -1
let tup = -1
let tdown = -1
meas tran tup when v(ckout)=$&vh rise=25
meas tran tdown when v(ckout)=$&vh fall=1 td=$&tup
let th = tdown - tup
if tup < 0
  let ok = 0
end
meas tran tp trig v(ckout) val=$&vh rise=25 targ v(ckout) val=$&vh rise=26
meas tran td trig v(ckv) val=$&vh rise=25 targ v(ckout) val=$&vh rise=25
if th < 0
  let ok = 0
end
if tp < 0
  let ok = 0
end
if td < 0
  let ok = 0
end

* power over sixteen whole periods, load included
let ib = 1
meas tran ib avg i(vbuf) from=$&tstart to=$&tstop
if ib > 0
  let ok = 0
end

* hold while EN is low
let ta = 42 * (tstop - tstart) / 16
let tb = 55 * (tstop - tstart) / 16
let vmax = -1
meas tran vmax max v(ckout) from=$&ta to=$&tb
if vmax < -0.5
  let ok = 0
end

if ok > 0
  let rise_ps = 1e12 * (tr + tr2) / 2
  let fall_ps = 1e12 * (tf + tf2) / 2
  let duty_pct = 100 * th / tp
  let delay_ps = 1e12 * td
  let power_mw = -1e3 * ib * v(half)[0] * 2
  let hold_max_mv = 1e3 * vmax
  echo rise_ps = $&rise_ps
  echo fall_ps = $&fall_ps
  echo duty_pct = $&duty_pct
  echo delay_ps = $&delay_ps
  echo power_mw = $&power_mw
  echo hold_max_mv = $&hold_max_mv
else
  echo a measure failed, no figures printed
end
.endc
.end
