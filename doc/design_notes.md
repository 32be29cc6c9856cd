# Design notes

Each entry is a failure met while the design was built, with its cause and the fix. Figures come from schematic runs at tt unless a corner is named.

## Error amplifier mirror collapsed at 1.8 V

The first folded cascode used a pfet_01v8 mirror with pfet_01v8 cascodes. The regular PMOS needs about 1.2 V of VSG at 8 uA, so the mirror node sat near 0.16 V, the folding node followed it, and VOUT settled at 0.14 V. The mirror and its cascodes are now pfet_01v8_lvt.

## PMOS cascode bias below VSS

A cascode gate for pfet_01v8 cascodes over pfet_01v8 sources would need VIN minus about 1.5 V, which is below VSS at 1.65 V and ss_cold. The error amplifier now makes its own PBC from a weak lvt diode, and its own NBC from a long NMOS diode, both fed from PB. The bias block's PBC line, which then served no block, was removed from it.

## Mk1 output conductance moved the offset with VIN

With Mk1 at L = 0.5 um, its drain near 0.37 V and Mk2's near 1.04 V below VIN, Mk1 carried 0.5 uA more than four times Mk2. That is 26 mV at FB, and it changes with VIN, which would also cap the supply rejection. Mk1 and Mk2 now have lvt cascodes with their gates on X, so both drains sit at the same voltage, and the Mk2 bias sink is cascoded from NBC so that it sees the same drain voltage as the return sink at FOLD. The net current into FOLD fell to 35 nA.

## Enable kicked the pass gate through Ck1

Mk2's node X was pulled to VIN while EN was low. When the bias started, X fell by one threshold (about 1 V) and Ck1 coupled that step onto PG, which turned the pass device fully on and took VOUT to VIN. The pull-up is removed. With NB at VSS, Mk2 carries no current and X rests one threshold below VIN.

## Inner loop oscillated while both margins looked good

The first tuned design rang at about 10 MHz in a transient started from the operating point, while the loop bench reported more than 45 degrees at both breaks. Two faults in the measurement hid it. The margin was computed from a phase wrapped into plus or minus 180 degrees, so a lag of 245 degrees read as a 65 degree margin. The FOLD break also ran with the outer loop closed, which hides an inner loop that is unstable on its own. The loop bench now takes the margin from the continuous phase and measures FOLD on a second copy whose outer loop is closed at DC only. The damping leg that this showed was needed is Rt = 28 kOhm with Ct = 6.4 pF, with Rk1 = 85 kOhm and Ck1 = 5 pF.

## ngspice `if` with two parenthesised terms

In an ngspice control block, `if (a lt b) or (c gt d)` parsed the first term as one unknown vector and never took the branch, so an operating-point check could not fail. Every condition is now computed with `let` into a flag first.

## Transient runs fifty times slower under sign-off

The sign-off runs use ngspice's HSPICE compatibility mode, in which trapezoidal integration rang through the decoupling capacitors and took eight times as many points, each with many more iterations. A 60 us start-up took 129 s instead of 2.4 s. Every transient bench now sets `method=gear`.

## Bias block

- A pfet_01v8 cascode over a pfet_01v8 source needs 1.28 to 1.33 V at 1.65 V, so a PBC line for it left the source device only 0.16 V over saturation at ss_cold. This is the same limit that moved the error amplifier to lvt cascodes, and the line has since been removed.
- The NBC copy carried 0.44 uA instead of 0.25 uA at L = 4. It is L = 8 now.
- A long device at W = 0.42 um stopped ngspice at ss with a negative pclm. Long devices use W = 0.5 um.
- REFSS was released before the bias current reached 1 uA when the hold signal came from NB. Hold is now NOR(NBC, EN_B).
- With hold from NBC, a start-up device from PB into NB shorted the loop and latched a dead state at ss_cold on a 1 us ramp. The start-up device now pulls PB to VSS.
- A pfet_01v8 diode on the NB test load left the NMOS cascode in triode at 1.65 V. The bench uses an lvt diode.

## Pass block

- A single 1080 um pass device has no model bin, since binning uses the total width and the widest bin ends at 1010 um. It is two 540 um instances.
- A tap tree of wide nfet_01v8 switches put 0.94 pF on FB, a 20 MHz pole, because every half-on subtree loads FB. The switches are graded and small.
- With nfet_01v8 the tree could not meet both FB targets at ss_cold (13.6 kOhm at 170 fF, or 11.2 kOhm at 371 fF). The tree uses nfet_01v8_lvt.
- The lvt bin for W from 3 to about 4.5 um at L = 0.15 um stops ngspice with a negative pclm at ff. The tree widths avoid that range.

## Untrimmed spread far beyond the trim range

The first cut's trim bench found untrimmed errors from -131 to +163 mV over 20 mismatch samples at each corner (3 sigma 241 mV at tt), so many parts could not be trimmed. The cause was the DC current of Mk1 (8 uA), a copy of Mk2 through 1 um2 devices, returned at FOLD and divided by beta gm1 = 8 uS. Degenerating Mk1 and Mk2 helps less than it seems, because the degeneration resistor is part of Rk, and the error at VOUT tends to the Mk threshold mismatch over Kp.

The fix went with the load-tracking EAF. N is 2, each Mk device is 10 um2 (W = 10 um, L = 1 um) at about 4 uA, gm1 is 45 uS, and the return sinks are degenerated copies of the Mk2 bias sink. The trim bench now gives untrimmed errors from -31 to +17 mV at tt, -32 to +16 mV at ss_cold and -29 to +17 mV at ff_hot, every sample inside the trim range.

## Output noise

The first cut read about 880 uV (100 Hz to 100 kHz) at tt, mostly EAF current noise at FOLD divided by gm1 = 16 uS. With gm1 at 45 uS and larger Mk devices the noise bench reads 132 to 140 uV at the three corners, inside the 150 uV stretch limit.

## Inner loop lost its margin under a strong shunt

The first load-tracking EAF shunted Rk1 with an nfet of W/L 8 (W = 4 um, L = 0.5 um). It left about 1 kOhm across Rk1 at 10 mA, so Rk fell to about 1/gmk2 and the inner-loop crossover rose from 13 MHz at no load to 38 MHz at 0.5 mA, where the margin at FOLD was 25 degrees (31 at 2 mA, 38 at 10 mA). The shunt is now W/L 1.25 (5 to 12 kOhm at 10 mA over the corners), and the damping resistor Rt fell from 28 to 20 kOhm, which lowers the inner crossover to about 21 MHz at 10 mA. The inner margin is now at least 54 degrees at every load and corner.

## Return sink in another model bin

The first return sink at FOLD was one nfet of W = 4 um, sized as two Mk2 bias sinks (W = 2 um). Its model bin sinks 3% more current at the same gate and source voltages, so 0.25 uA more left FOLD than Mk1 supplied. That is 13 mV at VOUT, and the output at code 1000b rose to 1.213 V, outside the 1.19 to 1.21 V of the typical regulation row. The return is now two copies of the W = 2 um bias sink with their own source resistors, and the output is 1.203 V.

## Controller fit failed at mid loads

The loop bench fits Kp and Ki where Re C and -w Im C are flat. With the shunt in place, Re C creeps up by 30 to 40% between 100 kHz and 2 MHz at 0.5 and 2 mA, because the shunt's gate follows pg through the sense copy, and no band of half a decade was flat within 5% per decade. The bench run then failed, and with it the phase margin of that run. The fit now lets Kp creep by up to 0.15 per decade and 25% across the band, while Ki must still be flat within 5% per decade and 10% across it.

## Shunt turn-on follows the corner

The shunt's source sits at pg with its body at VSS. At ff_hot and 0.5 mA pg is 1.12 V, so body effect and a small gate drive leave the shunt nearly off (89 kOhm), while at ss_cold pg is 0.53 V and the shunt is fully on (6 kOhm). Kp at 0.5 mA therefore spans 0.16 (ss_cold) to 0.78 (ff_hot). Three settings were run:

| Shunt W/L, sense resistor | Margin at ff_hot, 0.5 and 10 mA | Margin at ss_cold, 0.5 mA | Undershoot at ss_cold |
| --- | --- | --- | --- |
| 1, 500 kOhm | 47.6 and 45.5 deg | 52.7 deg | 227.8 mV |
| 1.5, 600 kOhm | 61.4 and 55.0 deg | 47.9 deg | 245.6 mV |
| 1.25, 600 kOhm | 59.4 and 52.2 deg | 50.4 deg | 238.1 mV |

The last is kept. A wider shunt lowers Kp at heavy load at every corner, which helps the 10 mA margin at ff_hot but weakens the proportional response during the load step at ss_cold.

## Extracted core lost 20 degrees of inner margin

The first assembled core placed the error amplifier, stage 2 and the EAF network in a row under a routing channel. On its extracted netlist the core bench gave an inner margin of 43.8 degrees at tt and 41.6 degrees at ff_hot, both at 10 mA, against 63.5 and 62.1 on the schematic. The outer margin at ff_hot and 10 mA fell to 8.8 degrees (`signoff run signoff/krias.toml`). Removing the extracted capacitors net by net in copies of the bench's netlist showed the causes. The worst were n1 (43 fF, 17 of them in the channel) and the mirror gate MIRL (20 fF), each worth 4 to 5 degrees. Coupling from n1 to MIRL (2.8 fF), to PG (3.6 fF) and to PB (3 fF) acted through the gain of the stage behind it. Dummy fingers whose gates and outer strips sat on FOLD, FOLDR, DL, DR, X and PG cost another 3 to 6 degrees. The fixes are in layout/krias_core.py. The error amplifier was redrawn as one signal column, with the pair over the folding devices and the cascoded mirror under them. MIRL fell to 7.8 fF and OUT to 5.8 fF. The EAF network is mirrored above the other two blocks, so its FOLD, N1 and PG ports face theirs across the channel. Stage 2 is top-aligned with the error amplifier and takes OUT out on the far side from IN. The n1 track has a free track on each side. Only the input pair, the folding sinks, the tails, the Mk devices and the lvt cascodes of the EAF network keep dummies. With these changes, and before the shunt change below, the core bench gave 54.0 degrees at tt and 51.3 degrees at ff_hot at 10 mA on the extracted core.

## Outer margin at ff_hot and 10 mA after the layout

With the redrawn core the outer margin at ff_hot and 10 mA was 45.9 degrees, 6 degrees under the schematic. Removing every extracted capacitor gave back 4 degrees, and removing the remaining dummies 2 more, so no single net was left to shorten. The shunt across Rk1 was widened from W/L 1.25 to 1.5. This lowers Kp at 10 mA from 0.23 to 0.21 at ff_hot and gives 50.0 degrees there, while the core bench reads 52.1 degrees at tt and 49.4 degrees at ff_hot at 10 mA. Undershoot at ss_cold is 209 mV with the wider shunt (limit 250).

## Untrimmed spread beyond the trim range on the extracted core

On the extracted core, sample 12 of the trim bench at ss_cold ends 45.24 mV from 1.2 V at the default code, just outside the plus or minus 45 mV that the trim reaches, and the row untrimmed_in_range is missed. The spread itself did not grow. Its sigma over 20 samples is 18.6 mV at tt and 19.7 mV at ss_cold. On the schematic it was about 17.5 mV and its worst sample 31.7 mV, with a different draw for each device because the layout adds and splits devices. The spread is set by the Mk copy and the mirror load, as the design budget states. Each attempt below was run as `signoff sim signoff/krias.toml trim --corner tt` (and loop and loadstep at the three corners) on a copy of the project whose extracted netlist and schematic carried the change. The figures are the worst untrimmed sample at tt, 43.76 mV before any change.

| Attempt | Worst sample at tt | Cost |
| --- | --- | --- |
| Mk1 and Mk2 at twice the area (W/L 14/1.4) | 41.67 mV | inner margin 44.6 degrees at tt and 0.5 mA, outer 45.7 at ff_hot and 10 mA |
| Mk at twice the area, mirror load at twice the area (W/L 11.2/2.8) | 39.49 mV | inner margin 30.5 degrees, outer margin below zero at ff_hot and 10 mA |
| gm1 raised 20% (degeneration strips 17.46 um), Ck1 raised 20% (46 x 46), shunt 1.5 or 1.8 | 37.22 mV | Kp at 10 mA up by 30%, outer margin 33 to 39 degrees at ff_hot and 10 mA |
| every source resistor of the sinks and references at four times its area | 42.28 mV (43.73 at ss_cold) | none on the loop, four times the resistor area |

Only the last keeps the margins, and it buys 1.5 mV, so none of them was kept. A later clean-up of the layout script moved some shapes by 5 nm and changed nothing electrical: the loop, PSRR and load-step figures are equal to four digits. It did renumber the extracted devices, so the trim bench drew a third set of samples. On that set (the sign-off run in .ci/run at 6448d6d) sigma is 12.3 mV at tt and 13.1 mV at ss_cold, the worst sample is 32.6 mV at ss_cold, and the row is met. Twenty samples a corner are too few to tell a sigma of 13 mV from one of 19 mV. The hand budget of 15.8 mV sits between them, and at 3 sigma it exceeds the trim range. The row is therefore met on this draw only, and a change that reorders the devices can miss it again.

## Flow buffered the mapped control logic

The first routed krias_ctrl held four buffers that the typed SPICE netlist did not, so ngspice simulated another circuit than the layout. Every output drives one level of the tap tree or an enable line (50 fF in the SDC), and the drive 0 and 1 cells that Yosys picked (nor2b_1 is allowed 48.5 fF at ss_100C_1v60) broke their capacitance limits at the slow corner, which repair_design mended with a buf_4 and three buf_2. rtl/synth.tcl now maps to drive 2 cells only, the flow keeps every mapped cell, and the flow bench counts any cell of the routed netlist that the mapped one lacks as a violation.

## Model spread above the trim bench's

The model bench's copies of each current source (24 a group, the kit's mismatch on) put the untrimmed sigma at 18.2 mV at tt and 20.5 mV at ss_cold. At 288542b the trim bench's 20 samples gave 12.3 and 13.1 mV. Typing krias_ctrl from the RTL changed the standard cells and so renumbered the mismatch draws, and at c5ccdd7 the same bench gives 16.6 and 17.1 mV. The earlier extraction at d7b545a drew 19.7 mV at ss_cold. The EAF copy (Mk1 against Mk2, 12.7 mV at VOUT at tt) and the mirror (9.2 mV) lead, and the model expects 1.3% of parts at ss_cold outside the trim range. Nothing was changed in this revision, because the four recorded attempts on the spread each cost phase margin.

## Model phase margin reads high

The model's loop (PI controller, pg pole, FB pole and output pole) gives 79 degrees at 10 mA and tt, where the loop bench gives 60. The controller in place lags the model's by 15 degrees at 10 MHz, from the mirror and folding nodes and the inner loop, which the model leaves out. The model is held to its PSRR at 10 kHz, which agrees within 0.6 dB at every corner, and the loop bench stays the figure of record for stability.

## FB resistance above its limit at ss_hot

With ss_hot (ss, 85 C, 1.65 V, high-resistance passives) a sign-off corner, the project row fb_resistance read 10.88 kOhm there against its limit of 10 kOhm. The tap tree then had four levels of transmission gates, one a code bit, so every tap reached FB through four series switches. Near 0.6 V only the lvt nfet of each gate conducts, and at ss, 85 C and a 1.65 V gate drive its on-resistance is at its highest. Widening the four levels would have cost capacitance on FB, which had only 22 fF left in its budget. The code is now decoded into two levels instead (circuits/krias_pass.py): bits 1:0 and bits 3:2 each drive four one-hot lines from minimum NOR gates, sixteen tap switches (W = 3.6 um, 2 fingers) join each tap to one of four group nodes, and four group switches (W = 7.2 um, 4 fingers) join a group to FB. A tap now reaches FB through two nfets, and the tree takes no pfets, since the taps stay between 0.5 and 0.8 V. On the schematic the FB resistance at ss_hot fell to 9.7 kOhm, with less capacitance on FB than before, and the extracted pass block reads 9.68 kOhm there in CI (its capacitance is a note of its own below).

## Enable overshoot on the first enable and the re-enable

The third design review (R17) took EN high with 120 Ohm on VOUT and saw VOUT reach 1.63 V at ff_hot, on the first enable and again 4 us after EN fell, and 1.45 V at tt on the re-enable. Stage 2 and the n1 clamp followed EN alone, so they let go while the bias was still starting: PB was pulled to 0.41 V, NBC sat at 0.3 V and REFSS at 0, and the lvt mirror, whose gate rests low while disabled, drove n1 up and pg down. The func bench could not see it, as it reads levels with 1.2 kOhm and not peaks. The bias now gives BIAS_OK, the NOR of its start-up hold and its own disable, which rises only once NBC has risen. krias_ctrl gates each channel's enable lines (EN_A, EN_B, ENP_A, ENP_B) and the tap select lines with it, so each output stage and its n1 clamp are held until the bias runs, as well as by its own enable. The enable bench (benches/enable.sp) reads the peak of each output on its enable, first and after 4 us off, with 120 Ohm and with no load.

## Soft start loaded VREF

With EN low the macro drew 5.4 uA from VREF (R20): the soft start's 100 kOhm ran from VREF into REFSS, which the disable clamp holds at VSS. Through a 10 kOhm reference source VREF inside the macro sat 9% low, which would pull down any other block on the same reference. Each soft start now enters through an nfet switch (W = 1 um, L = 0.5 um) from VREF, driven by its channel's EN_A or ENP_A, so it opens while its channel is disabled or the bias is not up, and the clamp stays at REFSS behind the switch. The enable bench reads the VREF current with each channel off and on.

## Benches too slow on the extracted blocks

With every analog block drawn, both channels in every bench and ss_hot added, the sign-off of signoff/krias.toml ran for more than 35 minutes on 8 cores without finishing, against the 320 s of the schematic revision. The loop bench took about 400 s a run and the load step about 800 s. A deck that only reads the netlist of the loop bench took 105 s, and one with a single macro 18 s: ngspice copies the kit's model card for each instance, and its set-up time grows faster than the count of instances. Magic extracts each gate finger of a drawn array as a device of its own, so the two pass devices alone were 432 instances, with 48 shorted dummies beside them. `make extracted` now takes Magic's extraction from `signoff extract` and merges the parallel fingers of each device into multi-finger instances (krias/fingers.py), which krias.toml simulates (`extracted`). With wnflag=1 ngspice bins a merged device by the width of one finger, as it bins the drawn fingers. A psrr run at tt fell from 38.7 s to 12.8 s, and a loop run from 332 s to 94 s. PSRR at 10 kHz moved by 0.01 dB, at 1 MHz by 0.1 dB, and the phase margin at 10 mA by 0.1 degree. The wiring capacitance is kept line by line.

## Quiescent current with the pixel output off

With the pixel channel in the macro, the quiescent current of VOUT alone (ENP low) read 172.0 uA at tt against its limit of 120 uA, where the single-output regulator had drawn 116.7 uA. The bias runs while either output is enabled, and both cores took the shared PB line, so the disabled pixel core still ran its error amplifier's tail, references and folding sinks, and drew 55 uA. Stage 2's footswitch and the n1 clamp turn off only the output stage. The bias now gives each core its own PB line (PBA, PBP) through an nfet switch (W = 1 um, L = 0.5 um) that its channel's EN_A or ENP_A closes, and a pfet (W = 0.5 um) holds the line at VIN while the channel is off, so every PMOS source of that core and the references fed from them are off. The iq bench at tt now reads 116.7 uA with ENP low and 237.5 uA with both outputs on.

## Disturbance of the running output when the other one is enabled

Cutting each core's PB line while its channel is off cost the other output some of its calm at enable. The line of the core being enabled rests at VIN and meets PB through its switch, so its charge lifts PB, which the running core shares, until the bias settles. On the enable bench, with 120 Ohm on VOUT and 280 Ohm on VPIX, the running output now moves by up to 234 mV at ff_hot when the other one is enabled (VPIX when VOUT is enabled), against 32 to 50 mV with one shared line. A constant-current load moves the running output further than these resistive loads. The specification has no row for it. It is left open for the pixel output's own work, where a slower connection with more decoupling on PB, or a PB line that is kept near its level while the core is off, are the candidates.

## FB capacitance of the drawn pass blocks

On the extracted pass blocks the capacitance at FB reads 580 to 611 fF over the corners (630 to 664 fF for VPIX) against the project limit of 250 fF, where the schematic gave about 240 fF. The tree and its group nodes carry little wiring (27 fF on FB itself), but each of the sixteen taps has about 29 fF of wiring from the divider rows to the tree, and the divider's segments join the taps with 75 Ohm each, so at the loop's frequencies the whole trim string's wiring hangs behind the selected tap and its two switches. The FB pole then sits near 1 / (2 pi 9.7 kOhm 0.6 pF), about 27 MHz at ss_hot, against a crossover near 11 MHz at 10 mA. The loop bench includes it, as it runs on the extracted blocks. Shorter tap lines, with the tree placed along the divider rows, are the fix. Until then both rows stand in signoff/pending with their figures.

## Restart after a short VIN interruption

With VIN at 0 V for 20 us and back in 10 us, EN tied to VIN and 120 Ohm on VOUT, VOUT took 45.4 us at ss_cold to come within 1% of its final value, and 21.4 us after 100 us at 0 V, against 20 us (restart bench, `signoff sim` on the blocks' extractions). The start-up took the level of NBC as proof that the bias ran. NBC is a 1 pF line on a stack of long diodes, which stops conducting far above the trip point of hold = NOR(NBC, BEN_B) once its current stops, and with VIN at 0 V the drain junction of its pfet source holds it near 0.65 V at -40 C. On the return hold stayed low, so the start-up never fired, BIAS_OK rose on a dead bias and REFSS kept its old 0.6 V. The start-up and biasstart benches start with every node at 0 V and could not see it.

The bias now senses its own current. A copy of the NB branch (W = 2 um, L = 2 um) sinks from a node idle that a weak pfet pull-up (two W = 0.5 um, L = 20 um devices in series, 0.19 to 0.46 uA over the corners) lifts whenever the bias carries less than about a tenth of its current, whatever charge its lines kept. While idle is high, a second start-up pull (XMSU2, the size of XMSU) pulls PB, BIAS_OK = NOR(hold, BEN_B, idle) stays low, and both soft starts are clamped at VSS. The pull-up's gates take BEN_B and an nfet holds idle low while the bias is disabled. The pull-up costs about 0.3 uA at tt, and the iq bench reads 117.1 uA (116.7 uA before). The restart bench now gives 16.5 us at ss_cold, 16.0 us at ss_hot, 14.7 us at tt and 11.8 us at ff_hot, with no overshoot.

Four attempts led there, each run with the restart bench and the operating point of the psrr deck:

1. idle cleared NBC, so that hold replayed the whole start-up. The restart bench gave 18.0 us at ss_cold and 12.8 to 17.3 us at the other corners, but ngspice's gmin and source stepping then failed on the operating point at tt, where they had converged before, and every loop run at tt, ss_cold and ss_hot, and one at ff_hot, stopped at its operating-point check.
2. idle fed hold itself, as NOR(BEN_B, NBC AND NOT idle). On the schematic bias the stepping then failed at ss_cold, ff_hot and ss_hot.
3. idle drove its own start-up pull, the BIAS_OK gate and the soft-start clamps, with its pull-up's gates at VSS. On the schematic bias true gmin stepping converged at all four corners. But the pull-up also ran while the bias was disabled, so XMSU2 pulled PB against XMOFF1, and the func bench read 4.9 to 9.8 uA from VIN with EN low (limit 1 uA).
4. The pull-up's gates take BEN_B and an nfet holds idle low while disabled, which is the circuit now. The func bench reads 0.30 uA at ff_hot with EN low, as before. In CI (revision 4939371) the psrr bench's operating point falls back to ngspice's transient operating point at ss_cold on the blocks' extractions and at ss_hot on the macro extracted whole, the loop bench still stops at ss_cold except at 50 uA, and the trim steps and the VPIX load regulation at ss_hot, which the fallback had broken, are met.

A one-off run outside the benches, with the bias schematic and the other blocks extracted, took VIN down to 0.6 V for 20 us at ss_cold and ff_hot: VOUT peaked at 1.285 and 1.393 V with the earlier start-up and at 1.199 and 1.224 V with the current sense.

The first cut of the pull-up had four devices in series (0.10 to 0.23 uA) and widened the bias cell from 237 to 325 um, so two were kept, and the cell is now 304.3 um wide. The wider cell moved krias_ctrl over the pass block's select ports, where the macro's channel columns met. layout/krias_ldo.py now moves each block of the upper row right until its columns into the channel clear those of the lower row, which keeps the macro at 786 by 510.47 um.

## Benches and planted faults left on the single-output macro

When the pixel output was added to krias_ldo, the func and iq benches kept the single-output instance line and stopped with 'Too few parameters', the logic testbenches kept the single-output ports of krias_ctrl and failed 72 checks each, and two planted faults no longer applied to the files they patch. Each was brought to the present ports: func reads VOUT with VPIX off and on and VPIX itself, iq reads the current with VOUT alone and with both outputs, the testbenches cover both enables, both codes and BIAS_OK, and the faults patch the present RTL and bias drawing.

## Operating points of the extracted macro

On the extracted macro ngspice's Newton iteration does not reach the operating point from its own starting point, and every operating point goes through gmin and source stepping (about 5 s each at tt). At several corners the stepping fails and ngspice's transient fallback either leaves points unsettled (trimsweep and dc at ss_hot) or settles the bias at zero current (every trim sample at -40 C, the loop bench at ss_cold, the model bench's controller deck at ss_cold and ff_hot). A trim run with the blocks extracted without the finger merge also stopped at -40 C (1 of 2 samples at ss_cold), so the merge is not the cause. Four changes were tried, each on `signoff sim` runs, and none was kept:

1. gminsteps=0, straight to source stepping: an operating point at tt fell from 4.7 s to 1.1 s with the same VOUT, but source stepping then failed at -40 C, the loop bench stopped at ss_cold and the trim bench stopped at -40 C in CI.
2. The KLU solver: operating points about a third faster with the same figures, but ngspice's noise analysis refuses KLU, and the trim and loop benches still stopped at -40 C.
3. One DC sweep of supply and load a temperature in the trim bench: the first point of each sweep failed both steppings and went to the transient fallback, and the corners took 102 s a sample against about 80 s with one operating point a condition.
4. .nodeset from the settled measurement transient of each trim sample: with the levels of a tt operating point an operating point at tt took 0.2 s and stayed at the same VOUT, but with a sample's own 27 C levels the corners at ss_cold still stepped on 10 of 12 points and one landed with the bias off.
