current_design rs_march

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# INPUTS
# q is valid 3.5 ns after the macro's clock, which leaves a register here
# about 1 ns after clk, and holds until the next read, 10 ns after the sample.
set_input_delay -max 5.0 -clock clk [get_ports mem_q*]
set_input_delay -min 0.0 -clock clk [get_ports mem_q*]
set_input_delay -max 2.0 -clock clk [get_ports {rst start}]
set_input_delay -min 0.0 -clock clk [get_ports {rst start}]

# OUTPUTS
# The macro takes addr, we, din and code at its own clock edge, half a macro
# cycle after they leave here, so their budget is loose.
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
