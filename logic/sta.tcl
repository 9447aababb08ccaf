# Timing of ripple_lfsr's routed netlist at one corner (logic/flow.sh runs it once a corner).
# Env: STA_ODB, STA_SPEF, STA_SDC, STA_LIB, STA_CORNER. Prints
#   corner NAME setup_slack_ns X hold_slack_ns Y unannotated N setup_check_lines N
# and exits 1 if a file is missing or the netlist is not fully read.
foreach v {STA_ODB STA_SPEF STA_SDC STA_LIB STA_CORNER} {
  if { ![info exists ::env($v)] } { puts "sta: $v not set"; exit 1 }
}
foreach f [list $::env(STA_ODB) $::env(STA_SPEF) $::env(STA_SDC) $::env(STA_LIB)] {
  if { ![file readable $f] } { puts "sta: missing $f"; exit 1 }
}

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The reset's release is timed (recovery and removal).
sta::set_recovery_removal_checks_enabled 1

# Every driver of the routed netlist has its extracted parasitics, and every endpoint a check.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if { ![regexp {Found (\d+) unannotated drivers} $annotation -> listed] } {
  puts "sta: no parasitic annotation report"
  exit 1
}
# A driver with no load (the clock tree's dummy loads) has no net to extract.
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } { continue }
  set pin [get_pins -quiet $name]
  if { $pin eq "" } { set pin [get_ports -quiet $name] }
  if { $pin eq "" } { puts "sta: unannotated driver $name not found"; exit 1 }
  set net [get_nets -quiet -of_objects $pin]
  if { $net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0 } {
    incr unannotated
  }
}
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
set setup_check [string trim [sta::redirect_string_end]]
puts $setup_check
set unconstrained [expr {$setup_check eq "" ? 0 : [llength [split $setup_check "\n"]]}]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold  [worst_slack -min]
puts "corner $::env(STA_CORNER) setup_slack_ns [format %.3f $setup] hold_slack_ns [format %.3f $hold] unannotated $unannotated setup_check_lines $unconstrained"
exit 0
