# petac_sar: the routed design's timing at one corner
# One corner a session, so that LATCH's latency never comes from the other
# corner. run_flow.sh sets PETAC_ODB, PETAC_SDC, PETAC_LIB, PETAC_RCX_RULES,
# PETAC_RC_SCALE and PETAC_TIMING_DIR.

read_liberty $::env(PETAC_LIB)
read_db $::env(PETAC_ODB)
read_sdc $::env(PETAC_SDC)
set_propagated_clock [all_clocks]

# Parasitics of the routed wires. The kit's extraction rules hold one
# nominal corner, so wire R and C are scaled up at the slow corner and down
# at the fast one.
set dir $::env(PETAC_TIMING_DIR)
set scale $::env(PETAC_RC_SCALE)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PETAC_RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $dir/routed.spef
read_spef $dir/routed.spef

# Worst slack over every check, in seconds: setup, recovery and output
# paths (max); hold and removal (min)
set out [open $dir/summary.txt w]
puts $out "setup_slack_s [sta::worst_slack_cmd max]"
puts $out "hold_slack_s [sta::worst_slack_cmd min]"

# LATCH's arrival at its port, rise and fall, early:late
sta::with_output_to_variable arrival {report_arrival -digits 4 [get_ports latch]}
puts $out "latch_arrival [join [split [string trim $arrival] \n] { }]"

# Ports and endpoints that no constraint reaches
sta::with_output_to_variable unconstrained {check_setup -verbose}
set checks [open $dir/check_setup.txt w]
puts $checks $unconstrained
close $checks

# Size of the routed logic, fillers aside
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[string match sg13g2_fill_* [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight] / 1e6}]
}
puts $out "cells $cells"
puts $out "area_um2 $area"
close $out

# The worst path to each output and from CMP, latest and earliest
set outputs [all_outputs]
foreach min_max {max min} {
  report_checks -to $outputs -path_delay $min_max -group_path_count 1000 \
    -endpoint_path_count 1 -format json > $dir/outputs_$min_max.json
  report_checks -from [get_ports cmp] -path_delay $min_max -format json \
    > $dir/cmp_$min_max.json
}
