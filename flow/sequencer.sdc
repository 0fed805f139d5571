# =============================================================================
# sequencer.sdc : timing constraints of the wake-up sequencer
# =============================================================================

# ---------------------------------------------------------------- clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 10 [current_design]

# ---------------------------------------------------------------- on-chip variation
set_timing_derate -late  1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

# ---------------------------------------------------------------- inputs
# RST_N and EN clear the reset synchroniser and AMP_OK enters its own
# two-stage synchroniser, so all three are asynchronous to CLK. They keep a
# bound from the pin with no hold check.
set asynchronous [get_ports {rst_n en amp_ok}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ---------------------------------------------------------------- outputs
# The analog blocks take pd, kick, ready and fault without a clock. A fifth
# of the period is left to them.
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0   -clock clk [all_outputs]
