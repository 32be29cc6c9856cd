# KRIAS datasheet

KRIAS is a 1.2 V low-dropout regulator hard macro in SKY130 for the analog column readout of a CMOS image sensor. It runs from a 1.65 to 1.95 V rail that the sensor's switching logic shares, so it is built for supply rejection. It needs no external capacitor: the output carries 200 pF of on-chip MIM capacitance, and the loop is compensated by enhanced active feedback, which makes it stable from no load to 10 mA. The output is set once in production by a 4-bit trim code.

The regulator contains a folded-cascode error amplifier, a common-source second stage, the enhanced active feedback network, a pfet_01v8 pass device with a res_high_po divider and a tap-selection tree, a beta-multiplier bias with start-up and soft start, and a small block of standard cells (krias_ctrl) that buffers the enable and holds the trim code while the regulator is off.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| VIN | supply | 1.65 to 1.95 V |
| VSS | ground | substrate and return |
| VOUT | output | 1.2 V, 0 to 10 mA, 200 pF of MIM on the rail inside the macro |
| VREF | input | 0.6 V reference, reaches only gates |
| EN | input | active high, VIN-level logic |
| TRIM3..TRIM0 | input | trim code, 1000b is nominal, each count adds about 6 mV |

## Operating conditions

| Quantity | Minimum | Maximum | Unit |
| --- | --- | --- | --- |
| VIN | 1.65 | 1.95 | V |
| Junction temperature | -40 | 85 | C |
| Load current | 0 | 10 | mA |
| External capacitance on VOUT | 0 | 0 | pF |
| VREF | 0.6 | 0.6 | V |
| VREF source resistance | | 10 | kOhm |

You connect nothing to VOUT but the load. The 200 pF inside the macro is part of the loop, and extra capacitance moves the output pole.

## Electrical characteristics

Each figure below was simulated in ngspice with the SKY130 models. The core (error amplifier, feedback network and second stage) is simulated from its extracted layout (Magic, capacitance only), and the bias, pass and control blocks from their schematics. A figure marked *model* comes from the behavioural model (krias/model.py) with parameters that its bench took from block simulations at the same corner.

Every figure comes from `signoff run signoff/krias.toml` inside `.ci/run` on a clean clone of revision c5ccdd7. Typical values are at tt (1.8 V, 27 C, typical passives). Minimum and maximum values are the worst over the sign-off corners tt, ss_cold (ss, 1.65 V, -40 C, high-resistance passives) and ff_hot (ff, 1.95 V, 85 C, low-resistance passives). Trim code 1000b and a 1 mA load apply unless stated.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Output voltage, untrimmed | 1 mA, code 1000b, no mismatch | 1.1999 | 1.2029 | 1.2059 | V | func, extracted |
| Output error, untrimmed | 60 mismatch samples, 27 C, 1.8 V, 1 mA | -35.2 | | 32.5 | mV | trim, extracted |
| Output error after trim | 60 mismatch samples, each trimmed at 27 C, 1.8 V, 1 mA, then at 1.65 and 1.95 V, 0 and 10 mA, -40, 27 and 85 C | -6.51 | | 6.27 | mV | trim, extracted |
| Load regulation | 0 to 10 mA | | | 0.0041 | mV/mA | dc, extracted |
| Line regulation | 10 mA, DC | | 2.7 | 3.1 | mV/V | model |
| PSRR at 10 kHz | 10 mA | 49.4 | 51.0 | | dB | psrr, extracted |
| PSRR at 1 MHz | 10 mA | 20.2 | 24.6 | | dB | psrr, extracted |
| Phase margin | 0 to 10 mA | 50.0 | 59.4 | | deg | loop, extracted |
| Crossover frequency | 0 mA and 10 mA, tt | | 0.88 and 11.9 | | MHz | model bench, extracted |
| Undershoot | 0.5 to 10 mA, 1 us edge | | 184 | 209 | mV | loadstep, extracted |
| Overshoot | 10 to 0.5 mA, 1 us edge | | 156 | 168 | mV | loadstep, extracted |
| Start-up time to 1% | 10 us VIN ramp, EN tied to VIN, 0 and 10 mA | | 13.8 | 16.5 | us | startup, extracted |
| Quiescent current | no load, 1.8 V, 27 C, tt | | 116.7 | | uA | iq, extracted |
| Output noise | 100 Hz to 100 kHz, 0 and 10 mA | | 126 | 132 | uV rms | noise, extracted |
| Output noise, sum of blocks | 100 Hz to 100 kHz | | 129 | 130 | uV rms | model |
| Output ripple | 100 mV VIN steps, 5 ns edges, 1 MHz, 10 mA | | | 44.3 | mV | ripple, extracted |
| Trim step | adjacent codes | 5.57 | | 6.44 | mV | trimsweep, extracted |
| Trim span | code 0 to 15 | 89.7 | 89.9 | 90.1 | mV | trimsweep, extracted |
| Output with EN low | 1.2 kOhm load | | | 0.0002 | mV | func, extracted |
| VIN current with EN low | | | | 0.062 | uA | func, extracted |

The output ripple under edged supply steps misses the 10 mV that the specification sets as a stretch goal. The quiescent current is specified at tt only.

## Curves

Each curve was made by `make curves` at revision 9bc8de6 at tt, code 1000b, with the core extracted. The circuits are the same at c5ccdd7. The line at the foot of each picture names its runs.

![Load step](curve_loadstep.png)

The load step from 0.5 to 10 mA dips 184 mV and the release overshoots 156 mV. The output is back within 1 mV of its level 1.2 us and 1.8 us after the edges.

![PSRR](curve_psrr.png)

The dashed lines are the behavioural model's prediction from the block runs at the same corner. It follows the transistors within 3 dB up to about 100 kHz at 10 mA, and reads 2 to 10 dB low above 10 kHz at no load.

![Loop gain](curve_loop.png)

![Trim transfer](curve_trim.png)

![Start-up](curve_startup.png)

![Output noise](curve_noise.png)

## Behavioural model

krias/model.py describes the loop as the plan writes it. Above the dominant pole the error amplifier and the feedback network act on the pass gate as a proportional-integral controller with Kp = beta gm1 Rk / N and Ki = beta gm1 / (N Ck1), and the rejection is

    PSRR = (g_in - gmp + gmp Gc e) / (g_out + s Cout + gmp beta Gc)

where Gc is the controller from FB to the pass gate and e is the share of VIN that the error amplifier and bias refer to their input. The model bench (`signoff sim signoff/krias.toml model`) takes gm1, N Ck1, Rk, the open-loop gain, the second stage's gain and pole and e from the controller in place with the outer loop open at AC, gmp, the output conductance, Cout, the divider and the FB node from the pass block alone, the spread of every current source and of the pair from 24 copies of each device with the kit's mismatch switched on, and their noise from .noise of one device each. It also runs the whole regulator's PSRR at 10 kHz.

| Figure at 10 mA | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| PSRR at 10 kHz, model (dB) | 50.6 | 48.9 | 50.9 |
| PSRR at 10 kHz, transistors (dB) | 51.0 | 49.4 | 51.2 |
| Kp | 0.29 | 0.24 | 0.34 |
| Ki (1/us) | 3.25 | 2.60 | 4.11 |

The model's phase margin at 10 mA reads high, 79 degrees against 61 at tt and 78 against 53 at ff_hot, because it leaves out the poles of the mirror and folding nodes and of the inner loop. The loop bench is the figure of record for stability.

The model draws 2000 parts at each corner from the offsets of the pair, the tail, the folding sinks, the mirror, the EAF copy (Mk1 against Mk2 and the return sinks) and the divider, and trims each with krias/trim.py. The trim bench simulates 20 mismatch samples at each corner in ngspice.

| Corner | Untrimmed sigma, model (mV) | Untrimmed sigma, trim bench (mV) | Untrimmed 3 sigma, model (mV) | Untrimmed 3 sigma, trim bench (mV) | Parts outside the trim range, model | Trimmed error, 99.9% of parts, model (mV) | Trimmed worst, trim bench (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 18.2 | 16.6 | 54.2 | 49.9 | 0.4% | 12.3 | 6.0 |
| ss_cold | 20.5 | 17.1 | 61.0 | 51.4 | 1.3% | 13.7 | 6.2 |
| ff_hot | 16.6 | 16.2 | 49.1 | 48.7 | 0.15% | 11.5 | -6.5 |

The model's sigma lies 2 to 20% above the trim bench's, which is inside what 20 samples a corner can resolve. The largest shares come from the Mk copy (12.7 mV sigma at VOUT at tt) and the mirror (9.2 mV). The model expects about 1% of parts at ss_cold to lie outside the trim range, a tail that the 60 simulated samples cannot show, and it puts the trimmed error of 99.9% of the parts within 13.7 mV, where the trim bench's worst sample is 6.5 mV.

## Trim procedure

The trim takes one measurement per part, at 27 C, VIN 1.8 V and a 1 mA load, with the part at code 1000b.

1. Power the part with EN high and TRIM at 1000b, and let it settle for 60 us or more.
2. Measure VOUT and write it to a file as `vout_v = 1.2034`.
3. Run `python3 -m krias.trim FILE`. It prints `code = N`, the code whose predicted output lies nearest 1.200 V, or exits with status 1 when the part lies outside the trim range.
4. Program N into the part's TRIM pins.

The prediction uses the divider as drawn, 75 Ohm a code against 15 kOhm below FB at code 1000b. If you measured at another code, pass it with `--code`.

## Layout

![Core layout](krias_core.png)

The drawn core (error amplifier, feedback network and second stage) measures 141.8 by 131.7 um. It was drawn by `make layout` and pictured by `make picture`. The bias, pass device, divider, MIM and control blocks are not drawn yet.

krias_ctrl was taken through the stock OpenROAD flow on sky130hd (`make flow`) in a 50 by 50 um die. At the slow corner (ss, 100 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V) with a 5% derate against a 10 ns virtual clock, the worst setup slack is 3.18 ns and the worst hold slack 0.41 ns, with no routing, antenna or DRC violation, and the routed netlist holds exactly the ten cells that circuits/krias_ctrl.spice simulates.
