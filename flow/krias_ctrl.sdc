# KRIAS control constraints

# virtual clock
# The block has no clock. EN and TRIM come from static configuration registers
# and the outputs set analog switches, so a 10 ns period stands for the register
# clock and leaves every path timed against a loose but finite budget.
create_clock -name vclk -period 10

# input budgets
set_input_delay -clock vclk -max 3.0 [all_inputs]
set_input_delay -clock vclk -min 0.3 [all_inputs]
set_input_transition 0.2 [all_inputs]

# output budgets
# Each output drives the gates of one level of the tap tree or one enable line.
# The widest level (SEL0, SELB0) has about 50 fF of gate and wire, so every
# output carries that load.
set_output_delay -clock vclk -max 3.0 [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]
set_load 0.05 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
