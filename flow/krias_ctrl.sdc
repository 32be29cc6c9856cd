# KRIAS control constraints

# virtual clock
# The block has no clock of its own. A 10 ns virtual clock stands for the logic
# that drives EN and TRIM, whose levels change rarely, and gives every path a
# loose but finite budget.
create_clock -name vclk -period 10

# input budgets
set_input_delay -clock vclk -max 3.0 [all_inputs]
set_input_delay -clock vclk -min 0.3 [all_inputs]
set_input_transition 0.2 [all_inputs]

# output budgets
# Each output drives one level of the tap tree or one enable line. The bottom
# level (SEL0, SELB0) has eight 2.6 um switch gates, about 50 fF with its wire,
# and every output is given that load.
set_output_delay -clock vclk -max 3.0 [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]
set_load 0.05 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
