current_design leotap_trim

set period 5.0
create_clock -name CLK -period $period [get_ports CLK]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# RST and START come from registers beside the block, and the outputs go to the macro's
# input registers and the delay line. Each is given a fifth of the period outside.
set_input_delay [expr {$period * 0.2}] -clock CLK [get_ports {RST START}]
set_output_delay [expr {$period * 0.2}] -clock CLK [all_outputs]

# Q is the macro's latched read data. It arrives at the read access time, 3.5 ns at
# ss_cold and 1.75 ns at ff_hot, and holds until the next read.
set_input_delay -max 3.5 -clock CLK [get_ports {Q[*]}]
set_input_delay -min 1.75 -clock CLK [get_ports {Q[*]}]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
