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

The trim bench over 20 mismatch samples at each corner found untrimmed errors from -131 to +163 mV (3 sigma 241 mV at tt) in the last sign-off run, and down to -408 mV in an earlier run whose device list, and so whose mismatch draws, differed. Many parts cannot be trimmed. The folding sinks are not the cause, since their source resistors hold their share near 3 mV. The cause is the DC current of Mk1 (8 uA), which is a copy of Mk2 through a current mirror and is returned at FOLD by four NB sinks against Mk2's one. Any error of that copy enters FOLD as a current and is divided by gm1 = 16 uS. For the small Mk devices (1 um2 each, chosen for the pole at X) the copy error is several percent, which is tens of millivolts at FB.

Source degeneration of Mk1 and Mk2 helps less than it first seems. Kp = beta gm1 (Rk / N) fixes Rk / N, and the degeneration resistor is part of Rk, so the DC current of Mk1 is the degeneration drop divided by Rk / N. With heavy degeneration the error at VOUT tends to the threshold mismatch of the Mk pair divided by Kp, about 24 mV (1 sigma) for these devices at Kp = 0.25. Meeting the spread then needs Mk devices of about 6 um2 each, whose capacitance at X must be paid for with more current to keep the pole at X above the inner-loop crossover. This changes the current budget and goes with the next architecture review. The trim procedure rejects a part that it cannot correct, so the trim bench reports such parts at the nearest end code.

## Output noise

The noise bench reads about 880 uV (100 Hz to 100 kHz) at tt. The noise contributions from the same run name the EAF first: the Mk2 bias sink (650 uV, mostly flicker), Mk2 (340 uV), each return sink (170 uV) and the folding sinks (145 uV). Every current noise at FOLD is divided by gm1 = 16 uS, the same mechanism as the offset above, so it is fixed together with it.
