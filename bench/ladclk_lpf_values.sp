loop filter values
.include header.spice
.include root/spice/ladclk_lpf.spice

vtest vctrl 0 dc 0.85 ac 1
x1 vctrl 0 ladclk_lpf

* copy of the zero resistor on its own, for its dc value
vres rtop 0 dc 0.1
xr rtop 0 0 sky130_fd_pr__res_high_po_1p41 l=33.5

.control
op
let r_kohm = 0.1/(-i(vres))/1e3
echo "r_kohm = $&r_kohm"
set rk = $&r_kohm
ac lin 3 1k 3k
let cl = imag(-i(vtest))/(2*pi*frequency)*1e12
let c_total_pf = cl[0]
echo "c_total_pf = $&c_total_pf"
set ct = $&c_total_pf
ac lin 3 1g 3g
let vz = v(x1.zero)
let ch = imag(-i(vtest) - (1 - vz)/($rk*1e3))/(2*pi*frequency)*1e12
let c2_pf = ch[0]
echo "c2_pf = $&c2_pf"
let c1_pf = $ct - c2_pf
echo "c1_pf = $&c1_pf"
.endc
.end
