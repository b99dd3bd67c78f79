# Routed counter at one corner, with only that corner's Liberty loaded
foreach name {ORCIP_LIB ORCIP_ODB ORCIP_SPEF ORCIP_SDC ORCIP_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "corner_sta: $name is not set"
    exit 1
  }
}
set_thread_count 1

read_liberty $::env(ORCIP_LIB)
read_db $::env(ORCIP_ODB)
read_sdc $::env(ORCIP_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ORCIP_SPEF)

# worst paths in full
set report $::env(ORCIP_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 >> $report

# What must be empty, each in a section of its own between "orcip begin NAME" and
# "orcip end NAME" lines, which scripts/flow_bench.py reads: a missing section, or any entry in
# one, fails the flow bench. The end line of each violator section carries OpenSTA's own count,
# which the rows listed must match.
proc mark {report line} {
  set file [open $report a]
  puts $file $line
  close $file
}
foreach check {max_slew max_capacitance max_fanout} {
  mark $report "orcip begin $check"
  report_check_types -$check -violators -digits 4 >> $report
  mark $report "orcip end $check [sta::${check}_violation_count]"
}
mark $report "orcip begin unconstrained_endpoints"
check_setup -verbose -unconstrained_endpoints >> $report
mark $report "orcip end unconstrained_endpoints"
# the other setup checks: ports without a delay, registers without a clock, loops
mark $report "orcip begin check_setup"
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock -loops \
  -generated_clocks >> $report
mark $report "orcip end check_setup"
mark $report "orcip begin unannotated"
report_parasitic_annotation -report_unannotated >> $report
mark $report "orcip end unannotated"

# slack by endpoint, in ns
report_checks -path_delay max -format end -group_path_count 10 -digits 4
report_worst_slack -max -digits 4
report_checks -path_delay min -format end -group_path_count 10 -digits 4
report_worst_slack -min -digits 4

# nets with two pins or more and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
puts "orcip unrouted_nets $unrouted"
