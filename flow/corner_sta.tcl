# ------------------------------------------------------------------
# corner_sta.tcl   setup and hold slack of the routed logic at one corner
# ------------------------------------------------------------------

set corner  $::env(CORNER)
set results $::env(RESULTS)
set work    $::env(WORK)

# Liberty and RC scale of each corner. The flow extracts one nominal
# RC. On this layout the kit's OpenRCX corner rule sets give 11.5% more
# and 12% less wiring capacitance than their own nominal set, so each
# corner scales the flow's extraction by 12%, resistance included.
set corners {
    slow {liberty sg13g2_stdcell_slow_1p08V_125C.lib  scale 1.12}
    fast {liberty sg13g2_stdcell_fast_1p32V_m40C.lib  scale 0.88}
}
set liberty [dict get $corners $corner liberty]
set scale   [dict get $corners $corner scale]

# ==================================================================
# Design and parasitics at one corner
# ==================================================================
# Each corner has a session of its own, because a second adjust_rc in
# one session was seen to scale wrong.

read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$liberty
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $work/sram_ctrl_$corner.spef
read_spef  $work/sram_ctrl_$corner.spef

set_propagated_clock [all_clocks]

# An unconstrained input or endpoint would drop out of the slack unseen.
check_setup -verbose > $work/check_setup_$corner.rpt
if {[file size $work/check_setup_$corner.rpt] > 0} {
    error "check_setup at $corner: [string trim [read [open $work/check_setup_$corner.rpt]]]"
}

# ==================================================================
# Report
# ==================================================================
# The slacks include the recovery and removal checks of the clears.

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]

set report [open $work/slack_$corner.rpt w]
puts $report "corner $corner"
puts $report [format "setup_slack_ns %.4f" $setup]
puts $report [format "hold_slack_ns %.4f" $hold]
close $report

report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
