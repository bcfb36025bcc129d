ladclk_vco bias noise at code 4, control at vref
.include header.spice
.include root/spice/ladclk_vco.spice

vdd vdd 0 {vdd}
vpump vpump 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
vctrl vctrl 0 dc {0.47*vdd} ac 1
xvco vdd 0 en b0 b1 b2 vctrl ckv ibcp ladclk_vco
xpump ibcp ibcp vpump vpump sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let gmn = @m.xvco.xnr.msky130_fd_pr__nfet_01v8[gm]
let idn = @m.xvco.xnr.msky130_fd_pr__nfet_01v8[id]
let gmp = @m.xvco.xpr.msky130_fd_pr__pfet_01v8_lvt[gm]
let idp = @m.xvco.xpr.msky130_fd_pr__pfet_01v8_lvt[id]
let kn = gmn/abs(idn)
let kp = gmp/abs(idp)
let k = (kn + kp)/2
set kv = "$&k"
set knv = "$&kn"
set kpv = "$&kp"
echo "gm_over_id_n = $&kn"
echo "gm_over_id_p = $&kp"

* onoise_spectrum is in v/rthz. The stage current follows the nmos reference nr and the pmos reference pr in opposite
* senses, and the period splits between the two edges, so df/f = k*(v(nr) - v(pr))/2.
noise v(xvco.nr, xvco.pr) vctrl dec 1 10k 1meg
setplot noise1
let rel = onoise_spectrum*$kv/2
let rel10k = rel[0]
let rel1m = rel[2]
let fn10k = rel10k*640e6
let fn1m = rel1m*640e6
echo "rel_noise_10k_per_rthz = $&rel10k"
echo "rel_noise_1m_per_rthz = $&rel1m"
echo "fnoise_10k_hz_rthz = $&fn10k"
echo "fnoise_1m_hz_rthz = $&fn1m"

noise v(xvco.nr) vctrl dec 1 10k 1meg
setplot noise3
let reln = onoise_spectrum*$knv
let reln1m = reln[2]
let reln10k = reln[0]
echo "rel_noise_n_side_10k_per_rthz = $&reln10k"
echo "rel_noise_n_side_1m_per_rthz = $&reln1m"
noise v(xvco.pr) vctrl dec 1 10k 1meg
setplot noise5
let relp = onoise_spectrum*$kpv
let relp1m = relp[2]
let relp10k = relp[0]
echo "rel_noise_p_side_10k_per_rthz = $&relp10k"
echo "rel_noise_p_side_1m_per_rthz = $&relp1m"
.endc
.end
