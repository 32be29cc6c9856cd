* krias_ea folded-cascode error amplifier

.subckt krias_ea VIN VSS INP INN OUT FOLD NREF EN_B PB

* split tail, 4 PB units a side, about 6 uA at tt
* the sources stay apart so the degeneration resistor carries no DC current
XMtl SL PB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtr SR PB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, W/L 100 near weak inversion, 25 um2 each for offset, wells on their sources
* 8 fingers, so that each half of the common-centroid row ends on a source
XM1 FOLD INP SL SL sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=8 ad=7.25 as=9.06 pd=52.32 ps=65.4
XM2 FOLDR INN SR SR sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=8 ad=7.25 as=9.06 pd=52.32 ps=65.4

* degeneration, 2 x 12 kOhm, takes gm1 from 103 to about 45 uS at tt
* two drawn halves, each 24.94 um so that with their heads they equal one 51 um body
XRdega SL DM VSS sky130_fd_pr__res_high_po_0p69 l=24.94
XRdegb DM SR VSS sky130_fd_pr__res_high_po_0p69 l=24.94

* sink reference, 2 uA into a degenerated diode
* the sinks drop 0.15 V on source resistors, which cuts their mismatch by about 2.7
XMref NREF PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnref NREF NREF SNREF VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRnref1 SNREF RN1 VSS sky130_fd_pr__res_high_po w=1 l=28
XRnref2 RN1 RN2 VSS sky130_fd_pr__res_high_po w=1 l=28
XRnref3 RN2 RN3 VSS sky130_fd_pr__res_high_po w=1 l=28
XRnref4 RN3 RN4 VSS sky130_fd_pr__res_high_po w=1 l=28
XRnref5 RN4 RN5 VSS sky130_fd_pr__res_high_po w=1 l=28
XRnref6 RN5 RN6 VSS sky130_fd_pr__res_high_po w=1 l=28
XRnref7 RN6 RN7 VSS sky130_fd_pr__res_high_po w=1 l=28
XRnref8 RN7 VSS VSS sky130_fd_pr__res_high_po w=1 l=28
XCnref NREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* NMOS cascode bias, 2 uA into a weak diode
* long and narrow so NBC sits a cascode VGS above a 0.4 V folding node
XMnbcp NBC PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnbc NBC NBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCnbc NBC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* PMOS cascode bias, 2 uA out of a weak lvt diode
* regular pfet cascodes would need PBC below VSS at 1.65 V and ss, so the load is lvt
XMpbcn PBC NREF SPBC VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRpbc1 SPBC RP1 VSS sky130_fd_pr__res_high_po w=1 l=28
XRpbc2 RP1 RP2 VSS sky130_fd_pr__res_high_po w=1 l=28
XRpbc3 RP2 RP3 VSS sky130_fd_pr__res_high_po w=1 l=28
XRpbc4 RP3 RP4 VSS sky130_fd_pr__res_high_po w=1 l=28
XRpbc5 RP4 RP5 VSS sky130_fd_pr__res_high_po w=1 l=28
XRpbc6 RP5 RP6 VSS sky130_fd_pr__res_high_po w=1 l=28
XRpbc7 RP6 RP7 VSS sky130_fd_pr__res_high_po w=1 l=28
XRpbc8 RP7 VSS VSS sky130_fd_pr__res_high_po w=1 l=28
XMpbc PBC PBC VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCpbc PBC VIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* folding sinks, 16 uA each (8 x the reference)
XM3 FOLD NREF S3 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 FOLDR NREF S4 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR3 S3 VSS VSS sky130_fd_pr__res_high_po w=1 l=28
XR4 S4 VSS VSS sky130_fd_pr__res_high_po w=1 l=28

* folding cascodes, 8 uA each
XM5 MIRL NBC FOLD VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 OUT NBC FOLDR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascoded lvt mirror load, 8 uA a side
XM7 DL MIRL VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 DR MIRL VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9 MIRL PBC DL VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM10 OUT PBC DR VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clamp n1 while disabled
XMclamp OUT EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends krias_ea
