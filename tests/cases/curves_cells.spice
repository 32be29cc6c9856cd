* The cells of bench case
* krias_core, extracted by Magic
.subckt krias_core VIN VSS INP INN PG FOLD FOLDI EN_A EN_B PB NBC
.ends
* krias_ctrl
.subckt krias_ctrl VIN VSS EN TRIM3 TRIM2 TRIM1 TRIM0 EN_A EN_B SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0
.ends
* krias_bias
.subckt krias_bias VIN VSS EN_A EN_B VREF REFSS PB NB NBC
.ends
* krias_pass
.subckt krias_pass VIN VSS PG VOUT FB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0
.ends
