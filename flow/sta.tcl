# Endpoint slacks of the routed block at one library corner, read alone

foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_SDC FLOW_REPORT} {
  if {![info exists ::env($name)]} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Every constrained endpoint, its worst path each
set report [open $::env(FLOW_REPORT) w]
foreach {kind delay} {setup max hold min} {
  set paths [find_timing_paths -path_delay $delay -group_path_count 100000 \
               -endpoint_path_count 1 -unique_paths_to_endpoint]
  foreach path $paths {
    set endpoint [get_full_name [get_property $path endpoint]]
    puts $report [format "%s %s %.4f" $kind $endpoint [get_property $path slack]]
  }
}
close $report

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
