# band search clocks and I/O

# Clocks
# VCO/64 at 15 ns covers a VCO of up to 4.2 GHz, well above the top band.
create_clock -name clk_ref -period 40.0 [get_ports clk_ref]
create_clock -name vco_div64 -period 15.0 [get_ports vco_div64]
set_clock_uncertainty 0.2 [all_clocks]
set_clock_transition 0.3 [all_clocks]

# The two clocks are unrelated. Every crossing is a two-flop synchroniser, a valid toggle with
# its data held stable, or an asynchronous reset released by its own synchroniser.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks vco_div64]

# I/O against the reference
set ref_inputs [list [get_ports rst_n] [get_ports start] [get_ports {target[*]}]]
set_input_delay 8.0 -clock clk_ref $ref_inputs
set_output_delay 8.0 -clock clk_ref [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]
