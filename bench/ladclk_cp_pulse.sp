pump current through a 5 ns pfd pulse into the loop filter against its static value
.include header.spice
.include root/spice/ladclk_pfd.spice
.include root/spice/ladclk_cp.spice
.include root/spice/ladclk_lpf.spice
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap
.param vref={0.47*vdd} ib={icp_ua*1u*16/17}

vdd vdd 0 {vdd}

* pfd, pump and filter, ICP = 16 with I_B set for the Icp asked
.subckt lane sr sf vdd vctrl
xir sr 0 0 vdd vdd ckref sky130_fd_sc_hd__inv_2
xif sf 0 0 vdd vdd ckfb sky130_fd_sc_hd__inv_2
xp vdd 0 ckref ckfb up upb dn dnb ladclk_pfd
xc vdd 0 up upb dn dnb ibcp 0 0 0 0 vdd 0 vdd vctrl ladclk_cp
ib ibcp 0 dc {ib}
xf vctrl 0 ladclk_lpf
.ends

* pump with its switches held, VCTRL from a source
.subckt held vdd up upb dn dnb vctrl
xc vdd 0 up upb dn dnb ibcp 0 0 0 0 vdd 0 vdd vctrl ladclk_cp
ib ibcp 0 dc {ib}
.ends

* coincident edges at 2 ns, then the leading input 5 ns early at 27 ns
vsa sa 0 pulse({vdd} 0 2n 80p 80p 12.5n 25n)
vsd sd 0 pwl(0 {vdd} 2n {vdd} 2.08n 0 14.58n 0 14.66n {vdd} 32n {vdd} 32.08n 0 44.58n 0 44.66n {vdd})

xul sa sd vdd cul lane
xum sa sd vdd cum lane
xuh sa sd vdd cuh lane
xdl sd sa vdd cdl lane
xdm sd sa vdd cdm lane
xdh sd sa vdd cdh lane
.ic v(cul)={vref-0.4} v(xul.xf.zero)={vref-0.4} v(cdl)={vref-0.4} v(xdl.xf.zero)={vref-0.4}
.ic v(cum)={vref} v(xum.xf.zero)={vref} v(cdm)={vref} v(xdm.xf.zero)={vref}
.ic v(cuh)={vref+0.4} v(xuh.xf.zero)={vref+0.4} v(cdh)={vref+0.4} v(xdh.xf.zero)={vref+0.4}

xsl vdd vdd 0 0 vdd sl held
xsm vdd vdd 0 0 vdd sm held
xsh vdd vdd 0 0 vdd sh held
xkl vdd 0 vdd vdd 0 kl held
xkm vdd 0 vdd vdd 0 km held
xkh vdd 0 vdd vdd 0 kh held
vsl sl 0 {vref-0.4}
vsm sm 0 {vref}
vsh sh 0 {vref+0.4}
vkl kl 0 {vref-0.4}
vkm km 0 {vref}
vkh kh 0 {vref+0.4}

* switch channel currents into VCTRL
* The pump's own capacitance on VCTRL takes about 3% of the current while VCTRL slews
* through C2, so the filter's branch current would read low. The switches are read instead.
.save @m.xul.xc.xmpsu.msky130_fd_pr__pfet_01v8[id] @m.xul.xc.xmnsu.msky130_fd_pr__nfet_01v8[id]
.save @m.xum.xc.xmpsu.msky130_fd_pr__pfet_01v8[id] @m.xum.xc.xmnsu.msky130_fd_pr__nfet_01v8[id]
.save @m.xuh.xc.xmpsu.msky130_fd_pr__pfet_01v8[id] @m.xuh.xc.xmnsu.msky130_fd_pr__nfet_01v8[id]
.save @m.xdl.xc.xmpsu.msky130_fd_pr__pfet_01v8[id] @m.xdl.xc.xmnsu.msky130_fd_pr__nfet_01v8[id]
.save @m.xdm.xc.xmpsu.msky130_fd_pr__pfet_01v8[id] @m.xdm.xc.xmnsu.msky130_fd_pr__nfet_01v8[id]
.save @m.xdh.xc.xmpsu.msky130_fd_pr__pfet_01v8[id] @m.xdh.xc.xmnsu.msky130_fd_pr__nfet_01v8[id]
.save v(xul.up) v(xdl.dn) i(vsl) i(vsm) i(vsh) i(vkl) i(vkm) i(vkh)

.tran 2p 51n 0 5p
.control
run
let switch_up_low = @m.xul.xc.xmpsu.msky130_fd_pr__pfet_01v8[id] - @m.xul.xc.xmnsu.msky130_fd_pr__nfet_01v8[id]
let switch_up_mid = @m.xum.xc.xmpsu.msky130_fd_pr__pfet_01v8[id] - @m.xum.xc.xmnsu.msky130_fd_pr__nfet_01v8[id]
let switch_up_high = @m.xuh.xc.xmpsu.msky130_fd_pr__pfet_01v8[id] - @m.xuh.xc.xmnsu.msky130_fd_pr__nfet_01v8[id]
let switch_dn_low = @m.xdl.xc.xmpsu.msky130_fd_pr__pfet_01v8[id] - @m.xdl.xc.xmnsu.msky130_fd_pr__nfet_01v8[id]
let switch_dn_mid = @m.xdm.xc.xmpsu.msky130_fd_pr__pfet_01v8[id] - @m.xdm.xc.xmnsu.msky130_fd_pr__nfet_01v8[id]
let switch_dn_high = @m.xdh.xc.xmpsu.msky130_fd_pr__pfet_01v8[id] - @m.xdh.xc.xmnsu.msky130_fd_pr__nfet_01v8[id]
let static_up_low = i(vsl)
let static_up_mid = i(vsm)
let static_up_high = i(vsh)
let static_dn_low = i(vkl)
let static_dn_mid = i(vkm)
let static_dn_high = i(vkh)
set wr_singlescale
set wr_vecnames
wrdata pulse.txt switch_up_low switch_up_mid switch_up_high switch_dn_low switch_dn_mid switch_dn_high static_up_low static_up_mid static_up_high static_dn_low static_dn_mid static_dn_high v(xul.up) v(xdl.dn)
.endc
.end
