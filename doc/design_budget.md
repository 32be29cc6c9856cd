# Design budget

The loop is budgeted as a proportional-integral controller of the pass gate. Above the dominant pole the error amplifier and the enhanced active feedback (EAF) drive the pass gate with a proportional gain Kp and an integral corner Z1, and the crossover follows the pass device's transconductance gmp. Each quantity below was first worked out by hand from the device figures of an operating point, and then compared with the simulated figure. Device figures and simulated figures come from schematic runs at tt, 1.8 V, 27 C (`signoff sim signoff/krias.toml BENCH --corner tt`).

## Small-signal figures

| Quantity | Value | Source |
| --- | --- | --- |
| gm of one input device (pfet_01v8_lvt, 8 uA) | 52.4 uS | operating point |
| Degeneration Rs, each side | 42.5 kOhm | half of the 85 kOhm bridge |
| gm1 = gm / (1 + gm Rs) | 16.3 uS | hand |
| beta, FB over VOUT | 0.5 | divider at code 1000b |
| 1/gmk2 (Mk2 at 2.0 uA) | 39 kOhm | operating point |
| Rk = Rk1 + 1/gmk2 | 85 + 39 = 124 kOhm | hand |
| N, Mk1 over Mk2 | 4 | netlist |
| Ck1 | 5.03 pF | kit model |
| Kp = beta gm1 Rk / N | 0.25 | hand |
| Ki = beta gm1 / (N Ck1) | 0.405 /us | hand |
| Z1 = 1 / (Ck1 Rk) | 255 kHz | hand |
| gm2 (stage 2, 24 uA) | 234 uS | operating point |
| Rt, Ct (damping leg on n1) | 28 kOhm, 6.4 pF | netlist |
| Cout | 200 pF | pass block |

## Figures at each load

The pass device carries the load and the 40 uA of the divider. gmp, rop and Cpg are the operating-point figures of the pass device, and Rout is rop in parallel with the 30 kOhm divider. The hand crossover solves |Kp (1 + Z1/s) gmp Zout| = 1 with Zout = Rout / (1 + s Rout Cout).

The loop bench prints Kp and Ki (kp, ki_per_us) from the controller C = Kp + Ki/(jw), taken from VOUT to the pass gate in the voltage-injection run. They are the real part and -w times the imaginary part of C, read where both are flat (about 10 kHz to 300 kHz at tt). Both are positive when the pass gate rises with VOUT, which is the polarity that the PMOS pass device needs, and the bench run fails if no such band is found.

| Load | 0 | 0.05 mA | 0.5 mA | 2 mA | 10 mA |
| --- | --- | --- | --- | --- | --- |
| gmp | 0.68 mS | 1.51 mS | 8.42 mS | 24.0 mS | 60.1 mS |
| rop | 80 kOhm | 37 kOhm | 7.0 kOhm | 2.2 kOhm | 0.52 kOhm |
| Pass gate capacitance Cgg | 1.30 pF | 1.44 pF | 1.75 pF | 1.97 pF | 2.21 pF |
| Output pole 1 / (2 pi Rout Cout) | 36 kHz | 48 kHz | 140 kHz | 390 kHz | 1.5 MHz |
| Kp, loop bench | 0.257 | 0.257 | 0.255 | 0.255 | 0.255 |
| Ki, loop bench | 0.40 /us | 0.40 /us | 0.40 /us | 0.40 /us | 0.40 /us |
| Crossover, hand | 213 kHz | 369 kHz | 1.71 MHz | 4.8 MHz | 12.1 MHz |
| Crossover, loop bench | 212 kHz | 376 kHz | 1.78 MHz | 4.74 MHz | 10.6 MHz |
| Z1 over the crossover | 1.2 | 0.69 | 0.15 | 0.05 | 0.02 |
| Phase margin, loop bench | 49.8 | 62.7 | 79.3 | 71.3 | 48.1 |
| Inner-loop margin at FOLD, loop bench | 50.4 | 54.8 | 60.9 | 63.9 | 70.5 |

Z1 sits above the no-load crossover, although the budget asks for at most half of it, because a lower Z1 needs a larger Ck1, and N Ck1 already slews the pass gate too slowly for the load step. The no-load margin is 49.8 degrees at tt.

## Non-dominant poles

| Node | Hand estimate | Basis |
| --- | --- | --- |
| FB | 70 MHz | Rth 8.7 kOhm with 0.24 pF, pass block bench |
| X (Mk2 gate) | about 70 MHz | gmk2 over about 60 fF of gate capacitance |
| n1 | about 80 MHz | Rt with about 70 fF |
| Inner-loop crossover | 15 MHz at 10 mA, 24 MHz at no load | (N / Rk) Rt gm2 / Cpg |

The outer crossover at 10 mA (10.6 MHz) lies below the inner-loop crossover, which is what the 48 degree margin at 10 mA depends on.

## Load step

| Quantity | Hand | Simulated |
| --- | --- | --- |
| Pass-gate slew, I / (N Ck1) with 16 uA | 0.8 V/us | not measured |
| Undershoot, 9.5 mA / (Kp gmp Z1) (1 - exp(-Z1 x 1 us)), gmp at 0.5 mA | 2.2 V | |
| The same with gmp at 10 mA | 0.31 V | |
| Undershoot, loadstep bench | | 490 mV |

The bench figure lies between the two estimates, as it should, since gmp grows during the ramp. The row (at most 250 mV) is not met.

## Supply rejection, offset, noise and current

| Quantity | Hand | Simulated |
| --- | --- | --- |
| Loop gain at 10 kHz, 10 mA: Kp gmp Rout Z1 / (2 pi 10 kHz) | 46 dB | |
| PSRR at 10 kHz, 10 mA, psrr bench | | 43.4 dB (34.1 dB at ss_cold) |
| Systematic offset at VOUT | under 5 mV | +4.3 mV (func bench) |
| Quiescent current: bias 4.3, error amplifier 38, EAF 10, stage 2 24, divider 40 | 116.3 uA | 113.3 uA (iq bench) |
| Output noise, 100 Hz to 100 kHz | 90 uV from the input stage | 880 uV (noise bench), mostly EAF current noise at FOLD (design notes) |
