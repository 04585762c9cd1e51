# one OpenRCX extraction (6_final.spef) is read at both corners; blenaro.flow
# parses the lines "blenaro_sta setup|hold CORNER SLACK_NS", then
# "blenaro_sta unconstrained N" and "blenaro_sta done"

set results $::env(BLENARO_FLOW_RESULTS)
set libs $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corners {slow fast}
set lib_files [dict create \
  slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib]

define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner [dict get $lib_files $corner]
}
read_db $results/6_final.odb
read_sdc $::env(BLENARO_FLOW_SDC)
set_propagated_clock [all_clocks]
foreach corner $corners {
  read_spef -corner $corner $results/6_final.spef
}

# the SDC sets these too; they are set here so the figure holds them
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner $corners {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  puts "blenaro_sta setup $corner [format %.4f $setup]"
  puts "blenaro_sta hold $corner [format %.4f $hold]"
}

# every register and output must be timed: unconstrained endpoints fail the
# figure in blenaro.flow
set unconstrained 0
foreach corner $corners {
  foreach path_end [find_timing_paths -unconstrained -corner $corner \
                      -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
    if { [$path_end is_unconstrained] } {
      incr unconstrained
    }
  }
}
puts "blenaro_sta unconstrained $unconstrained"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap} -digits 3
puts "blenaro_sta done"
