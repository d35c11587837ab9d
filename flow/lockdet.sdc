# ==============================================================================
# lockdet.sdc   Timing constraints of the lock detector
# ==============================================================================
current_design lockdet

# Bench clock
create_clock -name clk_bench -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk_bench]
set_clock_uncertainty -hold  0.05 [get_clocks clk_bench]
set_clock_transition  0.15 [get_clocks clk_bench]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Asynchronous inputs
# lock_ind comes from the level converter at VCO-rate times, unrelated to
# clk. It feeds only the first of two synchroniser flip-flops, and the
# hold-off keeps it steady for longer than one period after every change,
# so a sample lost to metastability is taken again on the next edge.
set_false_path -from [get_ports lock_ind]

# en reaches only the clear pins of the enable synchroniser. Its assertion
# needs no clock, and its release reaches the other registers through the
# second flip-flop, whose recovery and removal are timed on clk.
set_false_path -from [get_ports en]

set_input_transition 0.15 [get_ports {en lock_ind}]

# Output
set_output_delay 2.0 -clock clk_bench [get_ports ready]
set_load 0.01 [get_ports ready]
