# ==============================================================================
# timing.tcl -- worst routed slack at one corner
# ==============================================================================
# OpenSTA reads one corner's Liberty at a time, as sign-off does. Without
# TIMING_SPEF the wires have no load, which only the tests use.
if {[catch {
  read_liberty $::env(TIMING_LIB)
  read_verilog $::env(TIMING_NETLIST)
  link_design  $::env(TIMING_TOP)
  read_sdc     $::env(TIMING_SDC)
  if {$::env(TIMING_SPEF) ne ""} {
    read_spef $::env(TIMING_SPEF)
    with_output_to_variable annotation { report_parasitic_annotation }
    if {![regexp {Found 0 unannotated drivers.\s+Found 0 partially unannotated drivers.} $annotation]} {
      error "$::env(TIMING_SPEF) leaves nets without parasitics: $annotation"
    }
  }
} message]} {
  puts stderr $message
  exit 1
}

# 5 % derate on every cell and wire
set_timing_derate -early 0.95
set_timing_derate -late  1.05

puts [format "setup_slack_ns %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns %.4f"  [sta::worst_slack -min]]
