.subckt ladclk_div VDD VSS CKV NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 CKFB
* fixed ratio of 16; the stand-in does not read NDIV
Aadc [CKV] [ckd] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Adiv ckd fbd fdiv
.model fdiv d_fdiv(div_factor=16 high_cycles=8 i_count=6 rise_delay=20e-12 fall_delay=20e-12)
Adac [fbd] [CKFB] dac
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=80e-12 t_fall=80e-12)
.ends ladclk_div
