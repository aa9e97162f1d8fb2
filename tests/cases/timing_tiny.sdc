# ==============================================================================
# timing_tiny.sdc -- virtual clock of the two-path case
# ==============================================================================
create_clock -name virtual -period 10
set_input_delay 2 -clock virtual [all_inputs]
set_output_delay 3 -clock virtual [all_outputs]
set_load 0.2 [all_outputs]
