# ==============================================================================
# trim_decoder.sdc -- virtual clock of the trim decoder
# ==============================================================================
# The trim code is static, so a virtual clock times the paths from the fuse
# word to the mux gates and no clock port exists.
current_design trim_decoder

set period 20.0
create_clock -name virtual -period $period

set_input_delay  [expr {0.2 * $period}] -clock virtual [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock virtual [all_outputs]

# Eight 4u/0.3u fine switches take 59 fF of gate charge over a 1.2 V swing
# (schematic devices at tt and 27 C in a plain ngspice deck, commit acfab5f),
# so 0.1 pF leaves room for the core's wiring.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.1 [all_outputs]
