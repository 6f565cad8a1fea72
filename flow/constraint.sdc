# ----------------------------------------------------------------------------
# constraint.sdc: SAMPLE clock and port timing of the sequencer
# ----------------------------------------------------------------------------

current_design sequencer

# ---------------------------------------------------------------- clock

create_clock -name sample -period 500 [get_ports sample]
set_clock_uncertainty -setup 0.2  [get_clocks sample]
set_clock_uncertainty -hold  0.05 [get_clocks sample]

# ---------------------------------------------------------------- derates

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------- ports

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# TEST_EN rises at least 100 ns after one falling SAMPLE edge and at least
# 100 ns before the next, which captures it. Its release is timed as recovery
# and removal at the reset pins.
set_input_delay -clock sample -clock_fall -max 400 [get_ports test_en]
set_input_delay -clock sample -clock_fall -min 100 [get_ports test_en]

# TEST_MODE and SEQ_TRACK are given half a period, up to the next rising edge
set_output_delay -clock sample -clock_fall -max 250 [all_outputs]
set_output_delay -clock sample -clock_fall -min 0   [all_outputs]
