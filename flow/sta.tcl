# timing of the routed block at one Liberty corner, from the flow's final database and parasitics
set corner $::env(CORNER)
set kit_libs $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set libraries {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
if {![dict exists $libraries $corner]} {
  error "no Liberty for corner $corner"
}

read_liberty $kit_libs/[dict get $libraries $corner]
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SDC)

# the constraints as the timer holds them, for the derate
write_sdc -no_timestamp $::env(OUTPUT)/sta_$corner.sdc

# unrouted nets by the database's own rule: a signal net of two pins or more with no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} continue
  set pins [expr {[llength [$net getBTerms]] + [llength [$net getITerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL" && ![$net isConnectedByAbutment]} {
    incr unrouted
  }
}

set report $::env(OUTPUT)/sta_$corner.rpt
set stream [open $report w]
puts $stream "corner $corner"
puts $stream "liberty [dict get $libraries $corner]"
puts $stream "unrouted nets $unrouted"
close $stream

report_clock_properties >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> $report
check_setup -verbose >> $report
