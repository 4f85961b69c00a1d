current_design putax_seq

# CLOCK
set period 2.0
create_clock -name clk -period $period [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs
set_input_delay -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# ASYNCHRONOUS INPUTS
# The comparator outputs and SYNC change at any time and enter two-flop
# synchronisers, so their hold checks are removed. The setup check stays to
# keep the wire to the first stage short.
set_false_path -hold -from [get_ports {touta toutb wina sync}]
