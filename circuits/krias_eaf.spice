* krias_eaf enhanced active feedback

.subckt krias_eaf VIN VSS PG FOLD N1 NB NBC

* Mk2 bias, 2 uA from the NB unit
* cascoded so its drain sits near FOLD and ignores VIN
XMkb DB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkbc X NBC DB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mk2 diode with its lvt self-cascode, short L for a high pole at X
* the cascodes hold Mk2 and Mk1 at the same VSD, so the copy ratio holds over VIN
XMk2 D2 X VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk2c X X D2 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mk1, N = 4 copies of Mk2 and its cascode, injects into the folding node
XMk1a D1 X VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1b D1 X VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1c D1 X VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1d D1 X VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1ca FOLD X D1 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1cb FOLD X D1 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1cc FOLD X D1 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1cd FOLD X D1 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* return Mk1 DC current at FOLD, 4 x the Mk2 bias
XMret1 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMret2 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMret3 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMret4 FOLD NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ck1 and Rk1 from the pass gate into X
* the bottom plate goes on PG, which already carries the pass gate capacitance
* Ck1 5 pF and Rk = Rk1 + 1/gmk2 = 124 kOhm put Z1 near 255 kHz
* Rk / N = 31 kOhm gives Kp = 0.25 with gm1 = 16 uS
XCk1 K PG sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XRk1 K X VSS sky130_fd_pr__res_high_po w=0.35 l=90

* damping leg on n1, 28 kOhm and 6.4 pF
* n1 must look resistive at the inner crossover (about 20 MHz) and its own pole
* 1/(Rt Cn1) must stay above it, which bounds Rt from both sides
XRt N1 T VSS sky130_fd_pr__res_high_po w=0.35 l=30
XCt T VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=40

.ends krias_eaf
