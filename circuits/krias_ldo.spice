* krias_ldo top level

.subckt krias_ldo VIN VSS VOUT VREF EN TRIM3 TRIM2 TRIM1 TRIM0

Xctrl VIN VSS EN TRIM3 TRIM2 TRIM1 TRIM0 EN_A EN_B SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0
+ krias_ctrl
Xbias VIN VSS EN_A EN_B VREF REFSS PB NB NBC krias_bias
Xcore VIN VSS REFSS FB PG FOLD FOLD EN_A EN_B PB NBC krias_core
Xpass VIN VSS PG VOUT FB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 krias_pass

.ends krias_ldo
