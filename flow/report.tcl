# Worst setup and hold slack of the decoder's final layout at one corner (FLOW_CORNER: slow or
# fast), with only that corner's Liberty loaded: the final database, the project's constraints
# (virtual clock, pin budgets, loads, 5% derate) and the flow's extracted parasitics (SPEF).
# Prints "FIGURE setup_slack_ns = S" and "FIGURE hold_slack_ns = S" (ns); run by flow/run.sh.
# Stops with an error when an output has no constrained path or a driver lacks parasitics.
set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set libs [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib]
if {![dict exists $libs $corner]} { error "unknown corner $corner" }

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libs $corner]
read_db      $results/6_final.odb
read_sdc     $::env(FLOW_ROOT)/flow/constraint.sdc
read_spef    $results/6_final.spef

# every driver annotated from the SPEF
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found 0 unannotated drivers} $annotation]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "parasitics missing on some drivers"
}

# every output timed for setup and hold
set outputs 0
foreach port [all_outputs] {
  foreach kind {slack_max slack_min} {
    set s [get_property $port $kind]
    if {![string is double -strict $s] || abs($s) > 1e6} {
      error "[get_full_name $port]: no constrained path ($kind $s)"
    }
  }
  incr outputs
}
if {$outputs != 38} { error "$outputs outputs timed, 38 expected" }

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "FIGURE setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "FIGURE hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
