ladclk_vco frequency noise of the bias at code 4, control at vref
.include header.spice
.include root/spice/ladclk_vco.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vpump vpump 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
vctrl vctrl 0 dc {0.47*vdd} ac 1
xvco vdd 0 en b0 b1 b2 vctrl ckv ibcp ladclk_vco

* divider and buffer inputs
xload1 ckv 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_2
xload2 ckv 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_2
cload ckv 0 15f
xpump ibcp ibcp vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* probes on the four gate lines of the ring, outside the block
* the sum node carries sum(a_x*v(x)) in hz once the gains are set from the measured sensitivities
inf 0 xvco.nf dc 0
ipf xvco.pf 0 dc 0
ins 0 xvco.ns dc 0
ips xvco.ps 0 dc 0
enf s1 0 xvco.nf 0 0
epf s2 s1 xvco.pf 0 0
ens s3 s2 xvco.ns 0 0
eps sum s3 xvco.ps 0 0

.ic v(xvco.rn1)=0
.option method=trap
.tran 2p 40n 0 18p

.control
* results kept in the const plot, which every analysis can see
setplot const
let ok = 1
let vline = vector(4)*0
let dv = vector(4)*0
let sens = vector(4)*0
let f0 = 1
let dfx = 0
let known = 0
let k = 0
let vctrl0 = 0
let pred = 0
let kvco = 1
let n1m = 1
let kvcomhz = 1
let kac = 0

* line voltages and ring frequency at the operating point
op
let vline[0] = v(xvco.nf)
let vline[1] = v(xvco.pf)
let vline[2] = v(xvco.ns)
let vline[3] = v(xvco.ps)
let vctrl0 = v(vctrl)
run
let t1 = -1
let t2 = -1
meas tran t1 when v(ckv)=0.9 rise=1 td=12n
meas tran t2 when v(ckv)=0.9 rise=11 td=12n
if t1 > 0 & t2 > t1
  let f0 = 10/(t2 - t1)
else
  echo "measure failed: operating point frequency"
  let ok = 0
  let f0 = 1
end
let f0mhz = f0/1e6
echo "f_c4_vref_mhz = $&f0mhz"

* sensitivity of the frequency to each line, from a small dc injection
* a line also moves the lines below it, so each later line subtracts the terms already known
set lines = ( nf pf ns ps )
foreach kk 2 3 1 0
  let k = $kk
  let k1 = k + 1
  set ln = $lines[$&k1]
  alter i$ln dc = 2e-6
  if k < 2
    alter i$ln dc = 2e-9
  end
  op
  let dv[0] = v(xvco.nf) - vline[0]
  let dv[1] = v(xvco.pf) - vline[1]
  let dv[2] = v(xvco.ns) - vline[2]
  let dv[3] = v(xvco.ps) - vline[3]
  run
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ckv)=0.9 rise=1 td=12n
  meas tran t2 when v(ckv)=0.9 rise=11 td=12n
  if t1 > 0 & t2 > t1
    let dfx = 10/(t2 - t1) - f0
  else
    echo "measure failed: injection on $ln"
    let ok = 0
    let dfx = 0
  end
  alter i$ln dc = 0
  let known = sens[0]*dv[0] + sens[1]*dv[1] + sens[2]*dv[2] + sens[3]*dv[3] - sens[k]*dv[k]
  if abs(dv[k]) > 1e-4
    let sens[k] = (dfx - known)/dv[k]
  else
    echo "measure failed: injection on $ln moved the line by under 0.1 mv"
    let ok = 0
  end
  let smhz = sens[k]/1e6
  let dvmv = dv[k]*1e3
  echo "sens_{$ln}_mhz_per_v = $&smhz"
  echo "step_{$ln}_mv = $&dvmv"
end

* conversion check: a 10 mv step of vctrl by transient against the weighted line moves
let vcs = vctrl0 + 0.01
alter vctrl dc = $&vcs
op
let pred = sens[0]*(v(xvco.nf) - vline[0]) + sens[1]*(v(xvco.pf) - vline[1]) + sens[2]*(v(xvco.ns) - vline[2]) + sens[3]*(v(xvco.ps) - vline[3])
run
let t1 = -1
let t2 = -1
meas tran t1 when v(ckv)=0.9 rise=1 td=12n
meas tran t2 when v(ckv)=0.9 rise=11 td=12n
if t1 > 0 & t2 > t1
  let kvco = (10/(t2 - t1) - f0)/0.01
else
  echo "measure failed: vctrl step"
  let ok = 0
  let kvco = 1
end
alter vctrl dc = $&vctrl0
let kvcomhz = kvco/1e6
let kpred = pred/0.01/1e6
let kratio = kpred/kvcomhz
echo "kvco_tran_mhz_per_v = $&kvcomhz"
echo "kvco_from_lines_mhz_per_v = $&kpred"
echo "kvco_lines_over_tran = $&kratio"
if abs(kratio - 1) > 0.1
  echo "measure failed: line sensitivities do not reproduce the vco gain"
  let ok = 0
end

* weighted sum in hz, and the small-signal gain from vctrl
let g0 = sens[0]
let g1 = sens[1]
let g2 = sens[2]
let g3 = sens[3]
alter enf gain = $&g0
alter epf gain = $&g1
alter ens gain = $&g2
alter eps gain = $&g3
ac dec 1 10k 10k
let kac = abs(v(sum))/1e6
let kacratio = kac/kvcomhz
echo "kvco_ac_mhz_per_v = $&kac"
echo "kvco_ac_over_tran = $&kacratio"

noise v(sum) vctrl dec 10 10k 20meg 1
setplot previous
let total = onoise_spectrum
let n10k = total[0]
let n100k = total[10]
let n1m = total[20]
echo "fnoise_10k_hz_rthz = $&n10k"
echo "fnoise_100k_hz_rthz = $&n100k"
echo "fnoise_1m_hz_rthz = $&n1m"

* contribution of each bias device, hz/rthz at 10 khz, 100 khz and 1 mhz
let c0 = "onoise.m.xvco.xmb.msky130_fd_pr__nfet_01v8"
let c1 = "onoise.m.xvco.xmf.msky130_fd_pr__nfet_01v8_lvt"
let c2 = "onoise.m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt"
let c3 = "onoise.m.xvco.xmp2.msky130_fd_pr__pfet_01v8_lvt"
let c4 = "onoise.m.xvco.xqf.msky130_fd_pr__pfet_01v8_lvt"
let c5 = "onoise.m.xvco.xnf.msky130_fd_pr__nfet_01v8"
let c6 = "onoise.m.xvco.xncf.msky130_fd_pr__nfet_01v8"
let c7 = "onoise.m.xvco.xpf.msky130_fd_pr__pfet_01v8_lvt"
let c8 = "onoise.m.xvco.xta.msky130_fd_pr__nfet_01v8"
let c9 = "onoise.m.xvco.xtb.msky130_fd_pr__nfet_01v8"
let c10 = "onoise.m.xvco.xpa.msky130_fd_pr__nfet_01v8_lvt"
let c11 = "onoise.m.xvco.xpb.msky130_fd_pr__nfet_01v8_lvt"
let c12 = "onoise.m.xvco.xpd.msky130_fd_pr__pfet_01v8_lvt"
let c13 = "onoise.m.xvco.xqs.msky130_fd_pr__pfet_01v8_lvt"
let c14 = "onoise.m.xvco.xns.msky130_fd_pr__nfet_01v8"
let c41 = "onoise.m.xvco.xtf.msky130_fd_pr__pfet_01v8_lvt"
let c42 = "onoise.m.xvco.xtr.msky130_fd_pr__nfet_01v8"
let rb = "onoise_r.xvco.xrd.rbody"
let rh = "onoise_r.xvco.xrd.rhead"
let c15 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrl0.rbody"
let rh = "onoise_r.xvco.xrl0.rhead"
let c16 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrl1.rbody"
let rh = "onoise_r.xvco.xrl1.rhead"
let c17 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrl2.rbody"
let rh = "onoise_r.xvco.xrl2.rhead"
let c18 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrl3.rbody"
let rh = "onoise_r.xvco.xrl3.rhead"
let c19 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrl4.rbody"
let rh = "onoise_r.xvco.xrl4.rhead"
let c20 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrl5.rbody"
let rh = "onoise_r.xvco.xrl5.rhead"
let c21 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrl6.rbody"
let rh = "onoise_r.xvco.xrl6.rhead"
let c22 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrl7.rbody"
let rh = "onoise_r.xvco.xrl7.rhead"
let c23 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrt0.rbody"
let rh = "onoise_r.xvco.xrt0.rhead"
let c24 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrt1.rbody"
let rh = "onoise_r.xvco.xrt1.rhead"
let c25 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrt2.rbody"
let rh = "onoise_r.xvco.xrt2.rhead"
let c26 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrt3.rbody"
let rh = "onoise_r.xvco.xrt3.rhead"
let c27 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrt4.rbody"
let rh = "onoise_r.xvco.xrt4.rhead"
let c28 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrt5.rbody"
let rh = "onoise_r.xvco.xrt5.rhead"
let c29 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrt6.rbody"
let rh = "onoise_r.xvco.xrt6.rhead"
let c30 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrt7.rbody"
let rh = "onoise_r.xvco.xrt7.rhead"
let c31 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrt8.rbody"
let rh = "onoise_r.xvco.xrt8.rhead"
let c32 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrb0.rbody"
let rh = "onoise_r.xvco.xrb0.rhead"
let c33 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrb1.rbody"
let rh = "onoise_r.xvco.xrb1.rhead"
let c34 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrb2.rbody"
let rh = "onoise_r.xvco.xrb2.rhead"
let c35 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrb3.rbody"
let rh = "onoise_r.xvco.xrb3.rhead"
let c36 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrb4.rbody"
let rh = "onoise_r.xvco.xrb4.rhead"
let c37 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrb5.rbody"
let rh = "onoise_r.xvco.xrb5.rhead"
let c38 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrb6.rbody"
let rh = "onoise_r.xvco.xrb6.rhead"
let c39 = sqrt(rb^2 + rh^2)
let rb = "onoise_r.xvco.xrb7.rbody"
let rh = "onoise_r.xvco.xrb7.rhead"
let c40 = sqrt(rb^2 + rh^2)
let share = vector(43)
let share[0] = c0[20]
let share[1] = c1[20]
let share[2] = c2[20]
let share[3] = c3[20]
let share[4] = c4[20]
let share[5] = c5[20]
let share[6] = c6[20]
let share[7] = c7[20]
let share[8] = c8[20]
let share[9] = c9[20]
let share[10] = c10[20]
let share[11] = c11[20]
let share[12] = c12[20]
let share[13] = c13[20]
let share[14] = c14[20]
let share[15] = c15[20]
let share[16] = c16[20]
let share[17] = c17[20]
let share[18] = c18[20]
let share[19] = c19[20]
let share[20] = c20[20]
let share[21] = c21[20]
let share[22] = c22[20]
let share[23] = c23[20]
let share[24] = c24[20]
let share[25] = c25[20]
let share[26] = c26[20]
let share[27] = c27[20]
let share[28] = c28[20]
let share[29] = c29[20]
let share[30] = c30[20]
let share[31] = c31[20]
let share[32] = c32[20]
let share[33] = c33[20]
let share[34] = c34[20]
let share[35] = c35[20]
let share[36] = c36[20]
let share[37] = c37[20]
let share[38] = c38[20]
let share[39] = c39[20]
let share[40] = c40[20]
let share[41] = c41[20]
let share[42] = c42[20]
set names = ( xmb xmf xmp1 xmp2 xqf xnf xncf xpf xta xtb xpa xpb xpd xqs xns xrd xrl0 xrl1 xrl2 xrl3 xrl4 xrl5 xrl6 xrl7 xrt0 xrt1 xrt2 xrt3 xrt4 xrt5 xrt6 xrt7 xrt8 xrb0 xrb1 xrb2 xrb3 xrb4 xrb5 xrb6 xrb7 xtf xtr )
let rank = 0
while rank < 8
  let top = vecmax(share)
  let j = 0
  let pick = -1
  while j < 43
    if share[j] = top & pick < 0
      let pick = j
    end
    let j = j + 1
  end
  let share[pick] = -1
  let r1 = rank + 1
  let p1 = pick + 1
  set who = $names[$&p1]
  if pick = 0
    let cv = c0
  end
  if pick = 1
    let cv = c1
  end
  if pick = 2
    let cv = c2
  end
  if pick = 3
    let cv = c3
  end
  if pick = 4
    let cv = c4
  end
  if pick = 5
    let cv = c5
  end
  if pick = 6
    let cv = c6
  end
  if pick = 7
    let cv = c7
  end
  if pick = 8
    let cv = c8
  end
  if pick = 9
    let cv = c9
  end
  if pick = 10
    let cv = c10
  end
  if pick = 11
    let cv = c11
  end
  if pick = 12
    let cv = c12
  end
  if pick = 13
    let cv = c13
  end
  if pick = 14
    let cv = c14
  end
  if pick = 15
    let cv = c15
  end
  if pick = 16
    let cv = c16
  end
  if pick = 17
    let cv = c17
  end
  if pick = 18
    let cv = c18
  end
  if pick = 19
    let cv = c19
  end
  if pick = 20
    let cv = c20
  end
  if pick = 21
    let cv = c21
  end
  if pick = 22
    let cv = c22
  end
  if pick = 23
    let cv = c23
  end
  if pick = 24
    let cv = c24
  end
  if pick = 25
    let cv = c25
  end
  if pick = 26
    let cv = c26
  end
  if pick = 27
    let cv = c27
  end
  if pick = 28
    let cv = c28
  end
  if pick = 29
    let cv = c29
  end
  if pick = 30
    let cv = c30
  end
  if pick = 31
    let cv = c31
  end
  if pick = 32
    let cv = c32
  end
  if pick = 33
    let cv = c33
  end
  if pick = 34
    let cv = c34
  end
  if pick = 35
    let cv = c35
  end
  if pick = 36
    let cv = c36
  end
  if pick = 37
    let cv = c37
  end
  if pick = 38
    let cv = c38
  end
  if pick = 39
    let cv = c39
  end
  if pick = 40
    let cv = c40
  end
  if pick = 41
    let cv = c41
  end
  if pick = 42
    let cv = c42
  end
  let a10k = cv[0]
  let a100k = cv[10]
  let a1m = cv[20]
  let pct = (a1m/n1m)^2*100
  echo "lead_{$&r1}_{$who}_10k_hz_rthz = $&a10k"
  echo "lead_{$&r1}_{$who}_100k_hz_rthz = $&a100k"
  echo "lead_{$&r1}_{$who}_1m_hz_rthz = $&a1m"
  echo "lead_{$&r1}_{$who}_1m_share_pct = $&pct"
  let rank = rank + 1
end
echo "measures_ok = $&ok"
.endc
.end
