* krias_bias
.subckt krias_bias VIN VSS BEN_A BEN_B EN_A EN_B ENP_A ENP_B VREF REFSS REFSS_P PB NB NBC BIAS_OK PBA PBP

* beta multiplier core
* The mirror and the NB diode have the line sizes, so PB and NB are the lines themselves.
XMPA PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB NB PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four units of XMN1 for a ratio of 4
XMN2A PB NB degen VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B PB NB degen VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2C PB NB degen VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2D PB NB degen VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 41 kOhm in four strips of one row, set for 2.0 uA at tt and 27 C
XRDEG1 degen DG1 VSS sky130_fd_pr__res_high_po_0p35 l=9.52
XRDEG2 DG1 DG2 VSS sky130_fd_pr__res_high_po_0p35 l=9.52
XRDEG3 DG2 DG3 VSS sky130_fd_pr__res_high_po_0p35 l=9.52
XRDEG4 DG3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=9.52

* NBC generator
* about 0.2 uA from PB into a 4 x 20 um diode stack, which sits at 1.1 to 1.25 V at every corner
XMNBC NBC PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W=0.42 at L=20 stops ngspice at ss (negative pclm), so the long devices use W=0.5
XMNBC1 nbc1 NBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNBC2 nbc2 NBC nbc1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNBC3 nbc3 NBC nbc2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNBC4 NBC NBC nbc3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias current sense
* idle rises whenever the NB copy sinks less than the weak pull-up, 0.2 to 0.5 uA.
* It reads the current itself, because every line of the bias keeps its charge for
* tens of us once VIN drops, and NBC alone then reads as a running bias.
* W=2 for twice the bias current, so the copy beats the pull-up by about 8 when running.
XMIDLE idle NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLK1 lk BEN_B VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLK2 idle BEN_B lk VIN sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Hold idle low while disabled, where XMSU2 would otherwise pull PB against XMOFF1.
XMIDLEOFF idle BEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up
* hold is NOR(NBC, BEN_B) from small logic devices, as it drives only gates.
* NBC only rises once the bias current flows and the PB copy has charged it, so hold stays
* high until the core runs, and the gate draws only subthreshold current after that.
XMPU1 pullup BEN_B VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPU2 hold NBC pullup VIN sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSENSE hold NBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHOLDOFF hold BEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Pull PB to VSS, never into NB. With hold taken from NBC, a PB-to-NB device shorts
* the loop and latches a dead state at ss and 1.65 V. L=8 keeps the start-up overshoot below 4x.
XMSU PB hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the same pull while idle, for a bias whose NBC kept its charge
* idle pulls PB itself rather than clearing NBC, because a clear of NBC stopped
* ngspice's gmin and source stepping on the operating point.
XMSU2 PB idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* disable clamps
* small, as they only pull gate lines; L=0.5 for low leakage while enabled
XMOFF1 PB BEN_A VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFF3 NB BEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFF4 NBC BEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PB line of each core
* A core whose channel is off has its line cut from PB and held at VIN, so that
* it draws nothing while the other channel keeps the bias running.
XMPBA PB EN_A PBA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBAOFF PBA EN_A VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPBP PB ENP_A PBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBPOFF PBP ENP_A VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias ready, NOR(hold, BEN_B, idle)
* low while disabled as well, so a channel enable cannot pass before hold rises
XMOK1 okp hold VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOK2 okq BEN_B okp VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOK5 BIAS_OK idle okq VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOK3 BIAS_OK hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOK4 BIAS_OK BEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOK6 BIAS_OK idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* soft start of VOUT
* VREF through a switch that opens while the channel is off, so VREF carries no current
XMSW VREF EN_A SSIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 100 kOhm in eight strips into 10.2 pF
XRSS1 SSIN SS1 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSS2 SS1 SS2 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSS3 SS2 SS3 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSS4 SS3 SS4 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSS5 SS4 SS5 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSS6 SS5 SS6 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSS7 SS6 SS7 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSS8 SS7 REFSS VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XCSS1 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCSS2 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCSS3 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCSS4 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCSS5 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCSS6 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* W=2 leaves REFSS a few mV above VSS against 100 kOhm from VREF
XMSS1 REFSS EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSS2 REFSS hold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSS3 REFSS idle VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* soft start of VPIX
* VREF through a switch that opens while the channel is off, so VREF carries no current
XMSWP VREF ENP_A SSINP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 100 kOhm in eight strips into 10.2 pF
XRSSP1 SSINP SSP1 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSSP2 SSP1 SSP2 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSSP3 SSP2 SSP3 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSSP4 SSP3 SSP4 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSSP5 SSP4 SSP5 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSSP6 SSP5 SSP6 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSSP7 SSP6 SSP7 VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XRSSP8 SSP7 REFSS_P VSS sky130_fd_pr__res_high_po_0p35 l=11.59
XCSSP1 REFSS_P VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCSSP2 REFSS_P VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCSSP3 REFSS_P VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCSSP4 REFSS_P VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCSSP5 REFSS_P VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCSSP6 REFSS_P VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* W=2 leaves REFSS a few mV above VSS against 100 kOhm from VREF
XMSSP1 REFSS_P ENP_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSSP2 REFSS_P hold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSSP3 REFSS_P idle VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line decoupling, 1 pF each
XCPB PB VIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCNBC NBC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends krias_bias
