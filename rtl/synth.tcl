# KRIAS control synthesis
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/rtl/krias_ctrl.v
file mkdir [file dirname $output]

# read and map to kit cells
yosys read_slang rtl/krias_ctrl.sv --top krias_ctrl
synth -top krias_ctrl -flatten
opt_clean -purge

# keep to plain cells
# The isolation cells and clock inverters are left out, because the flow's own
# platform forbids the first and the second are meant for clock trees.
abc -liberty $liberty -dont_use *lpflow* -dont_use *clkinv*
opt_clean -purge

# buffer the enable, which would otherwise be a wire from EN to EN_A
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr $output
