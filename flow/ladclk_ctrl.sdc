current_design ladclk_ctrl

create_clock -name CKREF -period 25.0 [get_ports CKREF]

# 1.2 times the drawn ring's fastest (1543 MHz at ff and 125 C) divided by 12
create_clock -name CKFB -period 6.5 [get_ports CKFB]

# every crossing is a Gray count, a level through two flops or a count read while it holds still
set_clock_groups -asynchronous -group CKREF -group CKFB

# reset asserted at once, released through each domain's own flops
set_false_path -from [get_ports RST_N]

# APB, bridged into the CKREF domain
set apb_inputs [get_ports {PSEL PENABLE PWRITE PADDR[*] PWDATA[*]}]
set_input_delay 5.0 -clock CKREF $apb_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $apb_inputs
set_output_delay 5.0 -clock CKREF [get_ports {PRDATA[*] PREADY PSLVERR}]

# levels to the analog core
set_output_delay 5.0 -clock CKREF [get_ports {EN BAND[*] ICP[*] PARK LOCK}]

# The divider copies NDIV at least 15.6 ns after CKFB rises, which in lock is 3.1 ns after the
# falling edge of CKREF that launches it.
set_output_delay -max 9.4 -clock CKREF [get_ports {NDIV[*]}]
set_output_delay -min 0.0 -clock CKREF [get_ports {NDIV[*]}]

set_load 0.02 [all_outputs]
