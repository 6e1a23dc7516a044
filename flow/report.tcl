# sar_ctrl timing at both corners

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(WORK_HOME)/results/ihp-sg13g2/sar_ctrl/base
set reports $::env(WORK_HOME)/reports/ihp-sg13g2/sar_ctrl/base
set out [open $::env(WORK_HOME)/timing.txt w]

# Load both corners and the routed block
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(PROJECT_DIR)/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Show unconstrained endpoints and other gaps in the constraints
check_setup -verbose

# Record the worst slack of each check at each corner
foreach corner {slow fast} {
  foreach {check limit} {setup max hold min} {
    set slack [sta::worst_slack -$limit -corner $corner]
    puts $out "$check $corner [format %.4f $slack]"
    report_checks -path_delay $limit -corner $corner -fields {slew cap fanout} -digits 3 \
      > $reports/sar_ctrl_${check}_${corner}.rpt
  }
}

# Record the comparator's load, pin and routed wire, at both corners
foreach corner {slow fast} {
  report_net -corner $corner -digits 4 cmp_out \
    > $reports/sar_ctrl_cmp_out_load_${corner}.rpt
}

# Count the cells that the netlist holds
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {![[$instance getMaster] isFiller]} {
    incr cells
  }
}
puts $out "cells $cells"
close $out
