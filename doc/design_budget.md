# Design budget

Above the dominant pole, the error amplifier and the enhanced active feedback (EAF) act on the pass gate as a proportional-integral controller of VOUT. The proportional gain is Kp = beta gm1 Rk / N and the integral gain is Ki = beta gm1 / (N Ck1), with beta = 0.5, N = 2 and Rk = (Rk1 parallel with the shunt) + 1/gmk2. A triode nfet across Rk1, gated from a 1/108 sense copy of the pass device, makes Rk and with it Kp fall with load, while Ki does not depend on Rk. The PI zero is Z1 = Ki / Kp, and the crossover follows Kp gmp / Cout above the output pole.

Each hand figure below was worked out from the device figures of an operating point at the named corner and load, with the formulas on this page. The simulated figure beside it comes from a sign-off bench on the schematic, `signoff sim signoff/krias.toml BENCH --corner CORNER`, on the circuits of this revision. Operating points, passive values and mismatch figures come from scratch ngspice decks on the same circuits and kit corners, which are not kept in the project.

## Fixed figures

| Quantity | tt | ss_cold | ff_hot | Source |
| --- | --- | --- | --- | --- |
| Input pair gm, each side | 103 uS | 79 uS | 128 uS | operating point, no load |
| Degeneration bridge 2 Rs | 24.5 kOhm | 26.7 kOhm | 22.0 kOhm | kit resistor model |
| gm1 = gm / (1 + gm Rs) | 45.4 uS | 38.4 uS | 53.2 uS | hand |
| Tail current, both sides | 12.4 uA | 8.0 uA | 17.7 uA | operating point |
| gmk2 (Mk2 at 4.1 uA) | 56.8 uS | 53.5 uS | 62.2 uS | operating point |
| Rk1 | 110 kOhm | 118 kOhm | 101 kOhm | kit resistor model |
| Ck1 | 3.55 pF | 3.98 pF | 3.15 pF | kit capacitor model |
| Rt, Ct (damping leg on n1) | 21.9 kOhm, 6.4 pF | 23.4 kOhm, 7.2 pF | 19.9 kOhm, 5.7 pF | kit models |
| gm2 (stage 2) and its current | 234 uS, 17.8 uA | 199 uS, 11.6 uA | 267 uS, 25.2 uA | operating point |
| Cout | 200 pF | 200 pF | 200 pF | pass block netlist |

## Loop at each load

gmp, rop and Cpg are the pass device's figures (both halves and the sense copy), and Rout is rop in parallel with the 30 kOhm divider. The hand crossover solves |Kp (1 + Z1/s) gmp Zout| = 1 with Zout = Rout / (1 + s Rout Cout). The phase margin is one sum of the lags at that crossover: the output pole atan(fc / fout), the PI zero atan(Z1 / fc), the inner loop treated as a pole at its crossover, and the FB node. The hand inner-loop crossover is N gm2 Rt / (2 pi Rk Cpg).

The node X, the mirror load and FOLD sit inside the inner loop, so they enter the outer sum through it. The loop bench prints Kp and Ki from C = v(pg) / v(INN) times v(FB) / v(VOUT) in the voltage-injection run (krias/loopfit.py), and the crossovers and margins from its two breaks.

### tt (1.8 V, 27 C)

| Quantity | 0 | 0.05 mA | 0.5 mA | 2 mA | 10 mA |
| --- | --- | --- | --- | --- | --- |
| gmp (mS) | 0.68 | 1.51 | 8.4 | 24.1 | 60.7 |
| rop (kOhm) | 80.4 | 37.4 | 7.45 | 2.38 | 0.55 |
| Pass gate capacitance Cpg (pF) | 1.35 | 1.49 | 1.81 | 2.03 | 2.28 |
| Output pole (kHz) | 36 | 48 | 133 | 360 | 1470 |
| Shunt resistance (kOhm) | off | off | 21.6 | 11.1 | 6.34 |
| Rk (kOhm) | 128.0 | 128.0 | 35.7 | 27.7 | 23.6 |
| Kp, hand | 1.45 | 1.45 | 0.41 | 0.32 | 0.27 |
| Kp, loop bench | 1.34 | 1.33 | 0.31 | 0.20 | 0.16 |
| Ki, hand (1/us) | 3.20 | 3.20 | 3.20 | 3.20 | 3.20 |
| Ki, loop bench (1/us) | 3.07 | 3.06 | 3.05 | 3.03 | 3.04 |
| Z1 (kHz) | 350 | 350 | 1260 | 1620 | 1900 |
| Crossover, hand (MHz) | 0.85 | 1.78 | 2.94 | 6.24 | 13.00 |
| Crossover, loop bench (MHz) | 0.84 | 1.68 | 2.66 | 5.63 | 11.20 |
| Z1 over the hand crossover | 0.41 | 0.20 | 0.43 | 0.26 | 0.15 |
| Lag of the output pole (deg) | 87.5 | 88.5 | 87.4 | 86.7 | 83.5 |
| Lag of the PI zero (deg) | 22.4 | 11.1 | 23.1 | 14.5 | 8.3 |
| Lag of the inner loop (deg) | 5.2 | 11.7 | 6.7 | 12.2 | 23.4 |
| Lag of the FB node (deg) | 0.6 | 1.3 | 2.2 | 4.7 | 9.7 |
| Phase margin, hand sum (deg) | 64.3 | 67.3 | 60.6 | 61.9 | 55.1 |
| Phase margin, loop bench (deg) | 63.5 | 66.6 | 59.3 | 63.4 | 59.4 |
| Inner-loop crossover, hand (MHz) | 9.4 | 8.6 | 25.3 | 28.9 | 30.1 |
| Inner-loop crossover, loop bench (MHz) | 7.5 | 6.7 | 18.9 | 21.2 | 22.4 |
| Inner-loop margin, loop bench (deg) | 71.0 | 72.7 | 54.5 | 55.7 | 58.8 |

### ss_cold (1.65 V, -40 C)

| Quantity | 0 | 0.05 mA | 0.5 mA | 2 mA | 10 mA |
| --- | --- | --- | --- | --- | --- |
| gmp (mS) | 0.742 | 1.8 | 10.2 | 27.8 | 65.8 |
| rop (kOhm) | 74.7 | 32.8 | 6.38 | 2.02 | 0.424 |
| Pass gate capacitance Cpg (pF) | 1.46 | 1.62 | 1.94 | 2.14 | 2.34 |
| Output pole (kHz) | 37 | 51 | 151 | 420 | 1900 |
| Shunt resistance (kOhm) | off | off | 8.02 | 5.78 | 3.94 |
| Rk (kOhm) | 137.0 | 137.0 | 26.2 | 24.2 | 22.5 |
| Kp, hand | 1.31 | 1.31 | 0.25 | 0.23 | 0.22 |
| Kp, loop bench | 1.22 | 1.21 | 0.17 | 0.12 | 0.12 |
| Ki, hand (1/us) | 2.41 | 2.41 | 2.41 | 2.41 | 2.41 |
| Ki, loop bench (1/us) | 2.35 | 2.35 | 2.32 | 2.34 | 2.32 |
| Z1 (kHz) | 292 | 292 | 1530 | 1650 | 1780 |
| Crossover, hand (MHz) | 0.82 | 1.91 | 2.42 | 5.36 | 11.30 |
| Crossover, loop bench (MHz) | 0.75 | 1.68 | 2.12 | 4.22 | 8.43 |
| Z1 over the hand crossover | 0.35 | 0.15 | 0.63 | 0.31 | 0.16 |
| Lag of the output pole (deg) | 87.4 | 88.5 | 86.4 | 85.5 | 80.4 |
| Lag of the PI zero (deg) | 19.6 | 8.7 | 32.2 | 17.1 | 8.9 |
| Lag of the inner loop (deg) | 6.3 | 15.9 | 4.7 | 10.6 | 22.1 |
| Lag of the FB node (deg) | 0.7 | 1.7 | 2.1 | 4.6 | 9.7 |
| Phase margin, hand sum (deg) | 66.0 | 65.3 | 54.5 | 62.1 | 58.8 |
| Phase margin, loop bench (deg) | 63.6 | 64.7 | 50.4 | 61.3 | 64.6 |
| Inner-loop crossover, hand (MHz) | 7.5 | 6.7 | 29.2 | 28.6 | 27.9 |
| Inner-loop crossover, loop bench (MHz) | 6.0 | 5.3 | 21.2 | 21.2 | 20.0 |
| Inner-loop margin, loop bench (deg) | 75.0 | 76.3 | 57.1 | 60.1 | 67.1 |

### ff_hot (1.95 V, 85 C)

| Quantity | 0 | 0.05 mA | 0.5 mA | 2 mA | 10 mA |
| --- | --- | --- | --- | --- | --- |
| gmp (mS) | 0.723 | 1.44 | 7.44 | 21.9 | 57.6 |
| rop (kOhm) | 78.7 | 39.2 | 8.19 | 2.65 | 0.641 |
| Pass gate capacitance Cpg (pF) | 1.33 | 1.44 | 1.73 | 1.96 | 2.22 |
| Output pole (kHz) | 37 | 47 | 124 | 327 | 1270 |
| Shunt resistance (kOhm) | off | off | 105 | 22.6 | 9.58 |
| Rk (kOhm) | 117.0 | 117.0 | 67.4 | 34.5 | 24.8 |
| Kp, hand | 1.55 | 1.55 | 0.90 | 0.46 | 0.33 |
| Kp, loop bench | 1.41 | 1.40 | 0.78 | 0.33 | 0.21 |
| Ki, hand (1/us) | 4.22 | 4.22 | 4.22 | 4.22 | 4.22 |
| Ki, loop bench (1/us) | 3.97 | 3.97 | 3.96 | 3.95 | 3.94 |
| Z1 (kHz) | 433 | 433 | 750 | 1460 | 2040 |
| Crossover, hand (MHz) | 0.98 | 1.83 | 5.35 | 8.12 | 15.20 |
| Crossover, loop bench (MHz) | 1.06 | 2.00 | 5.63 | 8.43 | 15.00 |
| Z1 over the hand crossover | 0.44 | 0.24 | 0.14 | 0.18 | 0.13 |
| Lag of the output pole (deg) | 87.8 | 88.5 | 88.7 | 87.7 | 85.2 |
| Lag of the PI zero (deg) | 23.9 | 13.3 | 8.0 | 10.2 | 7.6 |
| Lag of the inner loop (deg) | 5.1 | 10.3 | 20.2 | 18.0 | 26.5 |
| Lag of the FB node (deg) | 0.6 | 1.1 | 3.3 | 5.0 | 9.4 |
| Phase margin, hand sum (deg) | 62.5 | 66.7 | 59.8 | 59.1 | 51.2 |
| Phase margin, loop bench (deg) | 63.6 | 66.3 | 59.4 | 60.8 | 52.2 |
| Inner-loop crossover, hand (MHz) | 10.9 | 10.1 | 14.5 | 25.0 | 30.5 |
| Inner-loop crossover, loop bench (MHz) | 8.4 | 8.0 | 11.2 | 18.9 | 22.4 |
| Inner-loop margin, loop bench (deg) | 69.1 | 69.8 | 66.8 | 56.4 | 56.9 |

The hand outer margin lies within 5 degrees of the bench at every load and corner except ss_cold at 0.5 mA (4 degrees high) and 10 mA (6 degrees low). The lowest bench margins are 50.4 degrees at ss_cold and 0.5 mA, where the shunt is fully on, so Kp is small and Z1 is 0.63 of the crossover, and 52.2 degrees at ff_hot and 10 mA, where the shunt is weakest. At tt every margin is at least 59 degrees.

The bench Kp is 0.6 to 0.9 of the hand Kp once the shunt conducts. The hand figure assumes an inner-loop gain far above one in the PI band. A likely cause, which no run has isolated yet, is the pass device's gate-to-drain capacitance, multiplied by gmp Zout, which loads pg at heavy load and lowers that gain.

Z1 stays under 0.45 of the crossover at every load of tt and ff_hot. At ss_cold and 0.5 mA it is 0.63, above the budgeted 0.4, and its 32 degrees are counted in the sum above.

### Nodes inside the inner loop

| Node | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| X, gmk2 over three Mk gates and 20 fF (MHz) | 56 | 51 | 62 |
| Mirror load, gm over two lvt gates and 20 fF (MHz) | 54 | 58 | 52 |
| FOLD, folding cascode gm over 100 fF (MHz) | 220 | 219 | 227 |
| n1, Rt with the stage-2 gate and 60 fF (MHz) | 103 | 96 | 114 |
| FB, Rth with Cin from the passblock bench (MHz) | 76 | 66 | 92 |

Taken as plain poles at the bench's inner crossover (about 21 MHz from 0.5 to 10 mA), X, the mirror load, FOLD and n1 would cost about 60 degrees and leave about 30 degrees of inner margin. The bench reads 54 to 67 degrees there. A loop run at tt and 10 mA with 140 fF added at X (its hand pole falls from 56 to about 30 MHz) moved the inner margin by 2 degrees, where a plain pole predicts 17, so the node X does not act as a plain pole of the inner loop. 140 fF added at n1 instead moved it by 13 degrees (20 predicted). The mirror load was kept at W = 8 um, L = 2 um, with its pole near 54 MHz, because the inner margin holds with Rt at 20 kOhm and a shorter mirror would double its mismatch, which is the second term of the offset below.

## Load step

The pass-gate slew is the whole tail current over N Ck1. The undershoot estimate steps the PI through the pass device's I(VSG), read as the pass gate voltage of the operating point at each load: the 0.5 to 10 mA ramp of 1 us is cut into five steps of 1.9 mA in 0.2 us, and in each step the output must fall far enough for Ki to move pg by that step's share, so the undershoot is the largest of dVg / (Ki x 0.2 us). The first step, where gmp is lowest, is the largest.

| Quantity | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| Pass-gate slew, I_tail / (N Ck1), hand | 1.75 V/us | 1.01 V/us | 2.81 V/us |
| pg at 0.5, 2.4, 4.3, 6.2, 8.1 and 10 mA (V) | 0.831, 0.719, 0.661, 0.617, 0.579, 0.546 | 0.531, 0.436, 0.384, 0.344, 0.310, 0.279 | 1.117, 0.992, 0.929, 0.882, 0.842, 0.807 |
| Undershoot, hand | 175 mV | 198 mV | 148 mV |
| Undershoot, loadstep bench | 194 mV | 238 mV | 146 mV |
| Overshoot, loadstep bench | 165 mV | 189 mV | 126 mV |

The estimate ignores the output pole and the proportional path, which is why it lies under the bench at the slow corners. The row limit is 250 mV.

## Supply rejection

| Quantity | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| Loop gain at 10 kHz, 10 mA: (Ki / 2 pi 10 kHz) gmp Rout, hand | 64.4 dB | 60.5 dB | 67.7 dB |
| PSRR at 10 kHz, 10 mA, psrr bench | 45.5 dB | 42.4 dB | 47.3 dB |
| Loop gain at 1 MHz, 10 mA: bench crossover over 1 MHz | 21.0 dB | 18.5 dB | 23.5 dB |
| PSRR at 1 MHz, 10 mA, psrr bench (stretch) | 23.4 dB | 18.8 dB | 26.9 dB |

## Offset and drift

Every DC current error at FOLD reaches VOUT divided by beta gm1 (22.7 uS at tt). The table gives one sigma at VOUT at tt. The threshold mismatch of each device comes from single-device mismatch runs at tt with the kit's mismatch models (sigma of VGS at the operating current), scaled by area where the size differs.

| Source | Basis | 1 sigma at VOUT |
| --- | --- | --- |
| Mk1 copies against twice Mk2 | gm 56.8 uS, sigma 1.87 mV each, sqrt 6 | 11.5 mV |
| Mirror load M7, M8 | lvt, gm 64 uS, sigma about 2.2 mV (scaled), sqrt 2 | 8.8 mV |
| Input pair | sigma 1.46 mV each, sqrt 2, over beta | 4.1 mV |
| Mk2 bias sink against the two return sinks | degenerated, gm about 17 uS, sigma 1.64 mV, sqrt 6 | 3.0 mV |
| Folding sinks M3, M4 | degenerated, gm about 56 uS, sigma 0.82 mV, sqrt 2 | 2.9 mV |
| Split tails | gm about 45 uS, sigma 1.48 mV, sqrt 2, 0.56 of it reaches FOLD | 2.3 mV |
| Divider and tree | not estimated | |
| Sum, root of squares | | 15.8 mV (47 mV at 3 sigma) |

| Quantity | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| Untrimmed error, 20 samples, trim bench | -30.6 to +16.7 mV | -31.7 to +16.3 mV | -29.4 to +17.2 mV |
| Untrimmed 3 sigma, trim bench | 50.2 mV | 52.6 mV | 47.9 mV |
| Output at code 1000b, 1 mA, func bench | 1.2029 V | 1.1987 V | 1.2062 V |
| Trimmed error over the twelve conditions, trim bench | -9.5 to +6.6 mV | -10.6 to +6.1 mV | -7.7 to +5.9 mV |

The systematic offset is +2.9 mV at tt (func bench). Mk1's DC current is returned at FOLD by two copies of the Mk2 bias sink, so the net systematic current into FOLD is a few nA.

The drift after a 27 C trim is budgeted at most 8 mV over -40 to 85 C. Without mismatch the func bench at tt gives 1.2005 V at -40 C and 1.2049 V at 85 C, a drift of 4.4 mV. Over the trim bench's samples the drift at one supply and load (85 C against -40 C) averages 6.1 mV at tt and 7.3 mV at ss_cold, with a worst sample of 10.7 and 12.0 mV.

## Noise

Every current noise at FOLD is divided by beta gm1. By hand, the thermal noise of the Mk devices (3.8e-24 A2/Hz), the mirror load (1.4e-24), the folding sinks (1.2e-24), the EAF sinks (1.1e-24) and the pair (1.0e-24) gives 2.9 pA per root hertz at FOLD, 129 nV per root hertz at VOUT and 41 uV from 100 Hz to 100 kHz. The noise bench reads 135.6 uV at tt and no load, and read 132 to 140 uV over the three corners before the last change to Rk1 and the shunt, so flicker noise makes up most of it. The stretch limit is 150 uV.

## Quiescent current

| Block | Hand, from the operating point at tt, no load |
| --- | --- |
| Bias | 4.4 uA |
| Error amplifier: tails 12.4, mirror load 22.5, three 2 uA references | 40.9 uA |
| EAF: Mk2 4.1, Mk1 8.3, sense copy 0.5 | 12.9 uA |
| Stage 2 | 17.8 uA |
| Divider at 1.2 V | 40.1 uA |
| Sum | 116.1 uA |
| iq bench, tt | 116.1 uA (limit 120 uA) |

## Pass device headroom

pg at 10 mA is 0.279 V at ss_cold and 1.65 V, above the budgeted 0.25 V. At no load pg is 1.286 V at ff_hot, so the pass device stays in saturation at both ends.
