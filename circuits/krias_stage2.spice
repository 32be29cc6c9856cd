* krias_stage2 common-source gain stage

.subckt krias_stage2 VIN VSS IN OUT EN_A PB

* load, 12 PB units (about 18 uA at tt) for a high gm2 against the pass gate
XMload OUT PB VIN VIN sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* driver, W/L 8 keeps n1 near 0.75 V at 18 uA, above the folding cascode's floor
XMdrv OUT IN FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable footswitch, about 150 Ohm on
XMfoot FOOT EN_A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold the pass device off while disabled
XMpullup OUT EN_A VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends krias_stage2
