# ------------------------------------------------------------------
# corner_sta.tcl   setup and hold slack of the routed logic at one corner
# ------------------------------------------------------------------

set corner  $::env(CORNER)
set results $::env(RESULTS)
set work    $::env(WORK)
set flow    [file dirname [file normalize [info script]]]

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

# The flow's own SDC, not 6_final.sdc, because write_sdc drops
# set_clock_gating_check and the gate would be checked with no margin.
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$liberty
read_db      $results/6_final.odb
read_sdc     $flow/constraint.sdc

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
# The slacks include the recovery and removal checks of the clears and
# the gating check of the data clock.

set ends [find_timing_paths -path_delay max -group_path_count 10000 -endpoint_path_count 1]

set gating 0
foreach end $ends {
    incr gating [$end is_gated_clock]
}
if {$gating == 0} {
    error "no clock gating check at $corner, so the data clock enable is untimed"
}

# The enable latch borrows from its closing edge, and a borrowing latch
# ends with a slack of exactly zero. Its late side is checked again at
# the gate, so only a latch end that misses counts here.
set setup 1e30
foreach end $ends {
    set slack [sta::time_sta_ui [$end slack]]
    if {![$end is_latch_check] || $slack < 0} {
        set setup [expr {min($setup, $slack)}]
    }
}
set hold [sta::worst_slack -min]

set report [open $work/slack_$corner.rpt w]
puts $report "corner $corner"
puts $report [format "setup_slack_ns %.4f" $setup]
puts $report [format "hold_slack_ns %.4f" $hold]
close $report

report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
