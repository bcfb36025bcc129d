.subckt ladclk_vco VDD VSS EN BAND0 BAND1 BAND2 VCTRL CKV IBCP
* controlled digital oscillator, 330 MHz/V through 650 MHz at 0.846 V
Aosc VCTRL ckd osc
.model osc d_osc(cntl_array=[0 0.846 1.8] freq_array=[370.8e6 650e6 964.8e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Adac [ckd] [CKV] dac
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=40e-12 t_fall=40e-12)
Gib IBCP VSS VDD VSS 26.1e-6
.ends ladclk_vco
