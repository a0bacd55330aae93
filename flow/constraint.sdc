# ------------------------------------------------------------------
# constraint.sdc   timing constraints of sram_ctrl
# ------------------------------------------------------------------

# ==================================================================
# Clock and derate
# ==================================================================

create_clock -name clk -period 20.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==================================================================
# Drivers and loads
# ==================================================================
# The pins are driven as in the macro's testbench, through kit buffers.
# done and wlen get the nearest kit cells to replica_timing's output
# stages. Loads are the gate inputs of the blocks each output drives,
# at about 1.5 fF per um of gate width.

set_driving_cell -lib_cell sg13g2_buf_2   -pin X [get_ports {clk rst_n ce we a[*] d[*]}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports done]
set_driving_cell -lib_cell sg13g2_inv_1   -pin Y [get_ports wlen]

set_load 0.006 [get_ports {a_q[*]}]   ;# predecoder, 3.4 um
set_load 0.005 [get_ports {d_q[*]}]   ;# write driver, 2.9 um
set_load 0.003 [get_ports we_q]       ;# replica_timing, 1.9 um
set_load 0.009 [get_ports acc]        ;# replica_timing, 5.7 um
set_load 0.032 [get_ports rd]         ;# 17 clamps and replica_timing, 10.6 um, and 15 fF of wire

# ==================================================================
# Inputs from the pins
# ==================================================================

set pins [get_ports {rst_n ce we a[*] d[*]}]
set_input_delay -clock clk -max 15.0 $pins   ;# settled a quarter period ahead of CLK
set_input_delay -clock clk -min 0.0  $pins   ;# free to change at CLK itself

# ==================================================================
# Asynchronous clears
# ==================================================================
# The clears of the address and access flops are driven by logic
# (addr_clear_n = rst_n | wlen, acc_clear_n = rst_n & ~done), so their
# release is timed as recovery and removal against clk. done and wlen
# come from replica_timing and follow CLK through the self-timed path,
# so they get input delays like any other input. done is a pulse that
# clears acc and ends once acc is low. wlen holds the address clear off
# while a word line may be up, and rises only after rst_n.
# Each minimum takes a third of the slow budget, near the ratio of the
# kit's fast and slow flop delays (0.12 and 0.36 ns).
# The clear-to-output arcs stay untimed, as OpenSTA leaves them by
# default, because acc falling on done is part of the self-timed loop.

set_input_delay -clock clk -max 11.0 [get_ports done]   ;# a write's ends 0.45 ns and two gates after the falling edge
set_input_delay -clock clk -min 0.5  [get_ports done]   ;# a read's starts 1.5 ns after CLK at slow, at RBL detected
set_input_delay -clock clk -max 11.5 [get_ports wlen]   ;# a write's falls 0.40 ns after the ACC clear, rounded up
set_input_delay -clock clk -min 0.3  [get_ports wlen]   ;# rises 0.85 ns after CLK at slow

# ==================================================================
# Data clock gate
# ==================================================================
# The data flops are clocked by clk and the write enable, which a latch
# holds while clk is high. OpenSTA infers the gating check on the AND
# gate. write_sdc leaves set_clock_gating_check out, so the flow's later
# stages check the gate with no margin, and corner_sta.tcl reads this
# file in place of 6_final.sdc.

set_clock_gating_check -setup 0.10 -hold 0.05

# ==================================================================
# Outputs to the macro
# ==================================================================
# The edge that starts an access launches every output, and each must
# settle before WLEN rises in the same cycle, 0.85 ns after CLK at slow
# by the access budget. WLEN follows ACC through replica_timing, so the
# output delays count from the clock at the ACC register and hold the
# tree's latency in common. Each delay is the rest of the period.

set acc_clock [get_pins acc*/CLK]
if {[llength $acc_clock] != 1} {
    error "constraint.sdc: [llength $acc_clock] clock pins match the ACC register"
}

set_output_delay -clock clk -reference_pin $acc_clock -max 19.55 [get_ports {a_q[*] acc}]   ;# with ACC at 0.45 ns, so the predecoder settles inside WLEN's 0.40 ns
set_output_delay -clock clk -reference_pin $acc_clock -max 19.55 [get_ports rd]             ;# with ACC too, so RD leads WLEN by 0.40 ns against the 0.2 ns it needs
set_output_delay -clock clk -reference_pin $acc_clock -max 19.15 [get_ports {we_q d_q[*]}]  ;# by WLEN at 0.85 ns, before WR enables the write drivers
set_output_delay -clock clk -reference_pin $acc_clock -min 0.0   [all_outputs]              ;# held to the next edge, when the last word line is down
