# ---------------------------------------------------------------------------
# constraint.sdc  stage 1 controller clock and port budgets
# ---------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# a session that re-times the routed block sets its own period first
if {![info exists clock_period]} { set clock_period 5.0 }

# ===========================================================================
# Clock
# ===========================================================================
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ===========================================================================
# Drive and load
# ===========================================================================
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# each output drives the input inverter of one switch driver and its wire
set_load 0.02 [all_outputs]

# ===========================================================================
# Port budgets
# ===========================================================================
set outside [at_mean_arrival clk]

# The comparators latch on our own latch output, which leaves about 1.1 ns
# after the edge at the slow corner, and resolve within 0.9 ns. They reset
# only after latch falls on the capture edge (0.3 ns at the fast corner).
set_input_delay -max 2.5 {*}$outside [get_ports {cmp_hi cmp_lo}]
set_input_delay -min 0.2 {*}$outside [get_ports {cmp_hi cmp_lo}]

# trim comes from a host register through the board and a pad
set_input_delay -max 2.0 {*}$outside [get_ports {trim[*]}]
set_input_delay -min 0.0 {*}$outside [get_ports {trim[*]}]

# Every phase must reach the switch drivers by mid-slot, so the one-slot
# gaps between phases keep at least half a slot whatever the skew. The
# drivers are not clocked, and the hold side only keeps outputs from moving
# ahead of the edge.
set_output_delay -max [expr {$clock_period / 2}] {*}$outside [all_outputs]
set_output_delay -min 0.0 {*}$outside [all_outputs]

# ===========================================================================
# Asynchronous clear
# ===========================================================================
set_input_delay 0.0 {*}$outside [get_ports {en rst_n}]

# EN and RST_N clear the registers without a clock. While pd is high every
# register but en_meta holds its clear value at D, so the release may come
# at any time and only en_meta can go metastable. The clear must still reach
# every register within a period, before pd lets the slot counter run.
set_max_delay $clock_period -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
