# KRIAS control synthesis
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/rtl/krias_ctrl.v
file mkdir [file dirname $output]

# read and map to kit cells
yosys read_slang rtl/krias_ctrl.sv --top krias_ctrl
synth -top krias_ctrl -flatten
opt_clean -purge

# keep to plain cells of drive 2
# The isolation cells and clock inverters are left out, because the flow's own
# platform forbids the first and the second are meant for clock trees. Every
# output drives a level of the tap tree or a block's enable line (50 fF), which
# the drive 0 and 1 cells cannot reach within their limits at the slow corner,
# so the flow would add buffers that the SPICE netlist does not hold.
abc -liberty $liberty -dont_use *lpflow* -dont_use *clkinv* -dont_use *_0 -dont_use *_1
opt_clean -purge

# buffer the enable, which would otherwise be a wire from EN to EN_A
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr $output
