* krias_ctrl enable and trim select

.subckt krias_ctrl VIN VSS EN TRIM3 TRIM2 TRIM1 TRIM0 EN_A EN_B SEL3 SEL2 SEL1 SEL0
+ SELB3 SELB2 SELB1 SELB0

* enable buffers
* buf_2 and inv_2 each drive the gates of one whole block row
Xbuf_en EN VSS VSS VIN VIN EN_A sky130_fd_sc_hd__buf_2
Xinv_en EN VSS VSS VIN VIN EN_B sky130_fd_sc_hd__inv_2

* select bits, held at 1000b while disabled
Xor_sel3 TRIM3 EN_B VSS VSS VIN VIN SEL3 sky130_fd_sc_hd__or2_1
Xand_sel2 TRIM2 EN_A VSS VSS VIN VIN SEL2 sky130_fd_sc_hd__and2_1
Xand_sel1 TRIM1 EN_A VSS VSS VIN VIN SEL1 sky130_fd_sc_hd__and2_1
Xand_sel0 TRIM0 EN_A VSS VSS VIN VIN SEL0 sky130_fd_sc_hd__and2_1

* complements for the transmission gates
Xinv_sel3 SEL3 VSS VSS VIN VIN SELB3 sky130_fd_sc_hd__inv_1
Xinv_sel2 SEL2 VSS VSS VIN VIN SELB2 sky130_fd_sc_hd__inv_1
Xinv_sel1 SEL1 VSS VSS VIN VIN SELB1 sky130_fd_sc_hd__inv_1
Xinv_sel0 SEL0 VSS VSS VIN VIN SELB0 sky130_fd_sc_hd__inv_1

.ends krias_ctrl
