.subckt ladclk_pfd VDD VSS CKREF CKFB UP UPB DN DNB
* tri-state detector, 200 ps reset delay
Aadc [CKREF CKFB] [refd fbd] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Ahigh high pullup
.model pullup d_pullup(load=1e-15)
Aup high refd null rst upd upbd dff
Adn high fbd null rst dnd dnbd dff
.model dff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)
Arst [upd dnd] rst and
.model and d_and(rise_delay=170e-12 fall_delay=20e-12)
Adac [upd upbd dnd dnbd] [UP UPB DN DNB] dac
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=40e-12 t_fall=40e-12)
.ends ladclk_pfd
