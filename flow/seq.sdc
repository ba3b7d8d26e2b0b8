current_design seq

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# PD, ALIVE and RISING are asynchronous and reach the counter only through the synchronisers
set_false_path -from [get_ports {pd alive rising}]

set codes [get_ports {code_x[*] code_y[*] code_pw[*] code_hys[*]}]
set_input_delay [expr {0.2 * $period}] -clock clk $codes
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {clamp boost ready}]
set_input_transition 1.0 [all_inputs]
set_load 0.05 [all_outputs]
