# worst slack of the routed sequencer, both corners loaded together
set results $::env(FLOW_RESULTS)

define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(INCASTER_SDC)
read_spef $results/6_final.spef

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1]
    if {[llength $paths] == 0} {
      puts "slack $check $corner none"
      continue
    }
    puts "slack $check $corner [format %.4f [get_property [lindex $paths 0] slack]]"
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded
  }
}
