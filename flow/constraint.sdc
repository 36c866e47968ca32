#----------------------------------------------------------------------
# constraint.sdc  bist_seq: ph2, 500 kHz
#----------------------------------------------------------------------
# ph2 is high about 970 ns of each 2 us period (clocks: ph1 0-970 ns,
# ph2 1000-1970 ns); the clock here rises at 0. The negative-edge register
# (rel) and the clock gate's latch get the high phase.
current_design bist_seq

set period 2000.0
create_clock -name ph2 -period $period -waveform {0 970} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks ph2]

# start and rst_n come from the chip's controller on ph2; cmp_q from the
# comparator, whose latch fires about 5 ns after cmp_clk rises at the fall
# of ph2: 50 ns budgets in either case
set_input_delay  -clock ph2 -max 50.0 [get_ports {start rst_n}]
set_input_delay  -clock ph2 -min 0.0  [get_ports {start rst_n}]
set_input_delay  -clock ph2 -clock_fall -max 50.0 [get_ports cmp_q]
set_input_delay  -clock ph2 -clock_fall -min 0.0  [get_ports cmp_q]

# the stage's gates and the pad logic take the levels within 100 ns;
# cmp_clk is the gated low phase of ph2 forwarded to the comparator, whose
# sampling moment the transistor-level self-test judges: no register here
# takes it, and it stays an unconstrained output (a generated clock on the
# gate's output stopped OpenSTA)
set_output_delay -clock ph2 100.0 [get_ports {tst_en thr_sel smp done pass}]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# 5 % on-chip variation on every delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# the built tree's own latency once it exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
