# KRIAS datasheet

KRIAS is a 1.2 V low-dropout regulator hard macro in SKY130 for the analog column readout of a CMOS image sensor. It runs from a 1.65 to 1.95 V rail that the sensor's switching logic shares, so it is built for supply rejection. It needs no external capacitor: the output carries 200 pF of on-chip MIM capacitance, and the loop is compensated by enhanced active feedback, which makes it stable from no load to 10 mA. The output is set once in production by a 4-bit trim code. A second output, VPIX at 1.4 V for the pixel array, has its own enable and trim code. In this revision VPIX is a first cut: several of its rows are met, and those that are not stand open in signoff/pending.

The regulator contains, for each output, a folded-cascode error amplifier, a common-source second stage, the enhanced active feedback network, a pfet_01v8 pass device with a res_high_po divider and a tap-selection tree, and 200 pF of MIM. The two outputs share a beta-multiplier bias with a start-up that senses the bias current, so that the regulator restarts after any VIN interruption, a soft start of VREF for each output, and a small block of standard cells (krias_ctrl) that buffers the enables, holds them until the bias runs, and holds each trim code while its output is off.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| VIN | supply | 1.65 to 1.95 V |
| VSS | ground | substrate and return |
| VOUT | output | 1.2 V, 0 to 10 mA, 200 pF of MIM on the rail inside the macro |
| VPIX | output | 1.4 V, 0 to 5 mA, 200 pF of MIM on the rail inside the macro (first cut) |
| VREF | input | 0.6 V reference. Each enable charges that output's soft start from it through a switch |
| EN | input | enables VOUT, active high, VIN-level logic |
| ENP | input | enables VPIX, active high, VIN-level logic |
| TRIM3..TRIM0 | input | VOUT trim code, 1000b is nominal, each count adds about 6 mV |
| PTRIM3..PTRIM0 | input | VPIX trim code, 1000b is nominal, each count adds about 6 mV |

The bias runs while EN or ENP is high. The place and metal of every pin are in the README and in the LEF that `make macro` writes.

## Operating conditions

| Quantity | Minimum | Maximum | Unit |
| --- | --- | --- | --- |
| VIN | 1.65 | 1.95 | V |
| Junction temperature | -40 | 85 | C |
| VOUT load current | 0 | 10 | mA |
| VPIX load current | 0 | 5 | mA |
| External capacitance on VOUT | 0 | 0 | pF |
| External capacitance on VPIX (the pixel array's own) | 0 | 100 | pF |
| VREF | 0.6 | 0.6 | V |
| VREF source resistance | | 10 | kOhm |

You connect nothing to VOUT but the load. The 200 pF inside the macro is part of the loop, and extra capacitance moves the output pole.

## Electrical characteristics

Each figure below was simulated in ngspice with the SKY130 models, with every analog block simulated from its extracted layout (Magic, capacitance only) and krias_ctrl from its mapped netlist. A figure marked *model* comes from the behavioural model (krias/model.py) with parameters that its bench took from block simulations at the same corner. Every figure comes from the sign-off in `.ci/run` on a clean clone of revision 4939371 (the run that the README names). Typical values are at tt (1.8 V, 27 C, typical passives). Minimum and maximum values are the worst over the sign-off corners tt, ss_cold (ss, 1.65 V, -40 C, high-resistance passives), ff_hot (ff, 1.95 V, 85 C, low-resistance passives) and ss_hot (ss, 1.65 V, 85 C, high-resistance passives). Trim code 1000b and a 1 mA load apply unless stated.

### VOUT

| Parameter | Conditions | Specified | Worst over the corners | Corner | Source |
| --- | --- | --- | --- | --- | --- |
| Output voltage, untrimmed | 1 mA, code 1000b, no mismatch | 1.155 to 1.245 V | 1.2061 V | ff_hot | func, extracted |
| Output voltage, untrimmed, typical | 1 mA, code 1000b, tt | 1.19 to 1.21 V | 1.2029 V | tt | func, extracted |
| Output error after trim | 20 mismatch samples a corner | within 15 mV | no figure | | trim, extracted (pending) |
| Load regulation | 0 to 10 mA | at most 0.5 mV/mA | 0.022 mV/mA | ss_cold | dc, extracted |
| PSRR at 10 kHz | 10 mA | at least 40 dB | 46.8 dB | ss_cold | psrr, extracted |
| PSRR at 10 kHz, macro extracted whole | 10 mA | at least 40 dB | 45.3 dB | ss_hot | psrr, krias_ldo.toml |
| PSRR at 1 MHz | 10 mA | at least 20 dB (stretch) | 19.5 dB | ss_hot | psrr, extracted |
| Phase margin | 0 to 10 mA | at least 45 deg | 41.2 deg | ff_hot, 10 mA | loop, extracted (4 of 20 runs without a figure) |
| Undershoot | 0.5 to 10 mA, 1 us edge | at most 250 mV | 229 mV | ss_hot | loadstep, extracted |
| Overshoot | 10 to 0.5 mA, 1 us edge | at most 250 mV | 193 mV | ss_hot | loadstep, extracted |
| Start-up time to 1% | 10 us VIN ramp, EN tied to VIN, 0 and 10 mA | at most 20 us | 18.0 us | ss_cold | startup, extracted |
| Restart time to 1% | 10 us VIN return ramp after 20 us and 100 us at 0 V, EN tied to VIN, 10 mA | at most 20 us | 16.5 us | ss_cold | restart, extracted |
| Peak on EN rising | first and 4 us after EN fell, 120 Ohm and no load | at most 1.26 V | 1.2062 V | ff_hot | enable, extracted |
| Quiescent current | no load, VPIX off, 1.8 V, 27 C, tt | at most 120 uA | 117.1 uA | tt | iq, extracted |
| Output noise | 100 Hz to 100 kHz, 0 and 10 mA | at most 150 uV (stretch) | 137.5 uV | ss_hot, no load | noise, extracted |
| Output ripple | 100 mV VIN steps, 5 ns edges, 1 MHz, 10 mA | at most 10 mV (stretch) | 54.6 mV | ss_hot | ripple, extracted |
| Trim step | code 0 to 15, smallest and largest | 4.5 to 7.5 mV | 5.55 and 6.43 mV | ss_cold, ss_hot | trimsweep, extracted |
| Trim span | code 0 to 15 | 80 to 100 mV | 89.3 mV | ss_cold | trimsweep, extracted |
| Output with EN low | 1.2 kOhm load | at most 50 mV | 0.0001 mV | ff_hot | func, extracted |
| VIN current with EN low | EN and ENP low | at most 1 uA | 0.30 uA | ff_hot | func, extracted |
| Current from VREF | in steady state, either output on or off, bias up or down | at most 10 nA | 0.163 nA | ss_hot | enable, extracted |

### VPIX (first cut)

| Parameter | Conditions | Specified | Worst over the corners | Corner | Source |
| --- | --- | --- | --- | --- | --- |
| Output voltage, untrimmed | 1 mA, code 1000b, no mismatch | 1.355 to 1.445 V | 1.4097 V | ff_hot | func, extracted |
| PSRR at 10 kHz | 5 mA | at least 40 dB | 44.8 dB | ss_hot | psrr, extracted |
| PSRR at 1 MHz | 5 mA | at least 20 dB (stretch) | 11.0 dB | ss_hot | psrr, extracted |
| Undershoot and overshoot | 0.25 to 5 mA, 1 us edges | at most 250 mV | 208 and 155 mV | ss_hot | loadstep, extracted |
| Start-up time to 1% | 10 us VIN ramp | at most 20 us | 18.0 us | ss_cold | startup, extracted |
| Load regulation | 0 to 5 mA | at most 0.5 mV/mA | 0.043 mV/mA | ss_cold | dc, extracted |
| Trim step | code 0 to 15, smallest and largest | 4.5 to 7.5 mV | 5.74 and 6.54 mV | ss_cold, ss_hot | trimsweep, extracted |
| Trim span | code 0 to 15 | 80 to 100 mV | 92.4 mV | ff_hot | trimsweep, extracted |
| Quiescent current, both outputs on | no load, 1.8 V, 27 C, tt | at most 240 uA | 237.8 uA | tt | iq, extracted |
| Output noise | 100 Hz to 100 kHz | at most 150 uV (stretch) | 160.4 uV | ss_hot | noise, extracted |

The VPIX phase margin has no bench yet, and its trim rows stop at -40 C as VOUT's do.

The trimmed accuracy has no figure in this revision, because the trim bench stops at its -40 C conditions, where ngspice settles the bias of the extracted macro in its zero-current state (signoff/pending). The phase margin at ff_hot and 10 mA falls short of 45 degrees because of the FB capacitance of the drawn pass block. The output ripple under edged supply steps misses the 10 mV that the specification sets as a stretch goal. The quiescent current is specified at tt only. When one output is enabled while the other runs, the running output moves by up to 234 mV with resistive loads (120 Ohm on VOUT, 280 Ohm on VPIX), and by more with a constant-current load. The specification has no row for it.

## Curves

The curves were made by `make curves` at revision 9bc8de6 at tt, code 1000b, with the core extracted and the bias and pass block from their schematics, before the pixel output and the drawn pass block and bias were added. The curve decks have not been run again on this revision. The line at the foot of each picture names its runs.

![Load step](curve_loadstep.png)

The load step from 0.5 to 10 mA dipped 184 mV and the release overshot 156 mV at that revision. The output was back within 1 mV of its level 1.2 us and 1.8 us after the edges.

![PSRR](curve_psrr.png)

The dashed lines are the behavioural model's prediction from the block runs at the same corner.

![Loop gain](curve_loop.png)

![Trim transfer](curve_trim.png)

![Start-up](curve_startup.png)

![Output noise](curve_noise.png)

## Behavioural model

krias/model.py describes the loop as the plan writes it. Above the dominant pole the error amplifier and the feedback network act on the pass gate as a proportional-integral controller with Kp = beta gm1 Rk / N and Ki = beta gm1 / (N Ck1), and the rejection is

    PSRR = (g_in - gmp + gmp Gc e) / (g_out + s Cout + gmp beta Gc)

where Gc is the controller from FB to the pass gate and e is the share of VIN that the error amplifier and bias refer to their input. The model bench (`signoff sim signoff/krias.toml model`) takes gm1, N Ck1, Rk, the open-loop gain, the second stage's gain and pole and e from the controller in place with the outer loop open at AC, gmp, the output conductance, Cout, the divider and the FB node from the pass block alone, the spread of every current source and of the pair from 24 copies of each device with the kit's mismatch switched on, and their noise from .noise of one device each. It also runs the whole regulator's PSRR at 10 kHz.

| Figure at 10 mA | tt | ss_hot | ff_hot | ss_cold |
| --- | --- | --- | --- | --- |
| Model PSRR at 10 kHz less the transistors' (dB) | -0.43 | -0.65 | -0.31 | no figure |
| Ki (1/us) | 3.26 | 2.60 | 4.06 | no figure |

At ss_cold the model bench's controller deck, in which the blocks are joined by hand with FB tied to INN at DC only, stops at its operating-point check, for the convergence trouble of the extracted macro that the README describes. The model draws 2000 parts at each corner from the offsets of the pair, the tail, the folding sinks, the mirror, the EAF copy and the divider, and trims each with krias/trim.py. Its yield figures belong to the trim yield work that follows this revision.

The model's phase margin at 10 mA reads high, because it leaves out the poles of the mirror and folding nodes and of the inner loop. The loop bench is the figure of record for stability.

## Trim procedure

The trim takes one measurement per part and output, at 27 C, VIN 1.8 V and a 1 mA load, with the part at code 1000b.

1. Power the part with EN high and TRIM at 1000b, and let it settle for 60 us or more.
2. Measure VOUT and write it to a file as `vout_v = 1.2034`.
3. Run `python3 -m krias.trim FILE`. It prints `code = N`, the code whose predicted output lies nearest 1.200 V, or exits with status 1 when the part lies outside the trim range.
4. Program N into the part's TRIM pins.

The prediction uses the divider as drawn, 75 Ohm a code against 15 kOhm below FB at code 1000b. If you measured at another code, pass it with `--code`. VPIX is trimmed the same way with ENP high and PTRIM at 1000b. Write the measured VPIX on the same `vout_v = 1.4060` line and run `python3 -m krias.trim --output vpix FILE`, which uses the pixel divider and the 1.400 V target.

## Layout

![Macro layout](krias_ldo.png)

The macro measures 786.000 by 510.470 um (0.4012 mm2). The two pass blocks, each with its 200 pF MIM array over it, lie along the bottom edge, VOUT's on the left and VPIX's on the right, and each output leaves its block straight down to the bottom edge on met4. The readout core, the bias, the routed krias_ctrl and the pixel core lie in the upper row, facing a routing channel that carries the VIN rail. VSS runs along the bottom edge as a met5 rail, and every control pin is on met2 at the left or right edge. The picture was made by `make picture`.

krias_ctrl was taken through the stock OpenROAD flow on sky130hd (`make flow`) in a 50 by 50 um die, and timed at the slow corner (ss, 100 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V) with a 5% derate against a 10 ns virtual clock.
