# KRIAS

KRIAS is a capacitor-less 1.2 V low-dropout regulator hard macro in SKY130. It feeds the analog column readout of a CMOS image sensor from a 1.65 to 1.95 V rail that the sensor's switching logic shares, so supply rejection is its headline figure. The output carries 200 pF of on-chip MIM capacitance and nothing else, the loop is compensated by enhanced active feedback (EAF), and the output is set once in production by a 4-bit trim code. A second channel, VPIX at 1.4 V for the pixel array, has its own enable and trim code; in this revision it is a first cut whose rows stand open in signoff/pending.

Every analog block is hand-written SPICE in transistors and is drawn with a klayout.db script: the core of each channel (error amplifier, EAF network and second stage), the pass block of each channel (pass device, divider with its trim string and tap tree, 200 pF MIM), and the bias with its soft starts. Each drawn block passes DRC and LVS in its own sign-off, and signoff/krias.toml simulates every one of them from its extracted layout. The logic is written in SystemVerilog, mapped to kit standard cells by Yosys and typed into SPICE, and placed and routed by the stock OpenROAD flow. layout/krias_ldo.py assembles the drawn cells and the routed logic into the hard macro krias_ldo, and Magic writes its LEF. The user guide with the electrical characteristics, the trim procedure and the curves is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
        EN, TRIM, ENP, PTRIM                    VREF
              |                                   |
        +------------+  EN_A/B, ENP_A/B     +------------+
        | krias_ctrl |<-------------------->| krias_bias |  PB, NB, NBC to every block
        +------------+  BEN_A/B, BIAS_OK    +------------+
              | SEL, SELB                         | REFSS (soft start of VREF)
              |                                   v
              |   FB (INN)            +------------------------+  pg
              |   +------------------>| krias_core             |-----+
              |   |                   | krias_ea, krias_stage2 |     |
              |   |                   | krias_eaf              |     |
              v   |                   +------------------------+     v
        +---------------------------------------------------------------------+
        | krias_pass: pass device VIN to VOUT, divider, tap tree, 200 pF MIM   |---> VOUT
        +---------------------------------------------------------------------+

        PSEL, PSELB, REFSS_P: the same channel again, krias_core_pix and
        krias_pass_pix, for VPIX at 1.4 V
```

| Block | File | Function |
| --- | --- | --- |
| krias_bias | circuits/krias_bias.spice, layout/krias_bias.py | beta-multiplier bias with DC start-up and a sense of its own current that restarts it, bias lines, BIAS_OK, and a soft start of VREF for each channel behind its series switch |
| krias_ea | circuits/krias_ea.spice | folded-cascode error amplifier, degenerated lvt input pair |
| krias_stage2 | circuits/krias_stage2.spice | common-source second stage with EN footswitch and pass-gate pull-up |
| krias_eaf, krias_eaf_pix | circuits/krias_eaf.spice, circuits/krias_eaf_pix.spice | enhanced active feedback: Ck1, Rk1 with its load-tracking shunt and sense copy, Mk2, Mk1, DC return sinks and damping leg; the pixel channel's copy |
| krias_core, krias_core_pix | circuits/krias_core.spice, circuits/krias_core_pix.spice, layout/krias_core.py | the drawn core of each channel: krias_ea, krias_stage2 and its EAF network in one cell |
| krias_pass, krias_pass_pix | circuits/krias_pass.spice, circuits/krias_pass_pix.spice (typed by circuits/krias_pass.py), layout/krias_pass.py | pfet_01v8 pass device, divider with a 16-tap trim string and a two-level decoded tap tree, 200 pF MIM |
| krias_ctrl | rtl/krias_ctrl.sv, circuits/krias_ctrl.spice (typed by circuits/krias_ctrl.py) | enable buffers gated by BIAS_OK, and the tap selects of both channels held at 1000b while disabled, mapped to kit cells |
| krias_ldo | circuits/krias_ldo.spice, layout/krias_ldo.py | the hard macro: the drawn cells and the routed krias_ctrl, instances only in SPICE |

layout/drawing.py holds the primitives that every layout script imports: the MOS strip, the resistor row, the MIM array, vias and the tap ring. Each block has one script, and layout/krias_pass.py draws both pass blocks from the constants of circuits/krias_pass.py.

## Pins

The pins are those of build/lef/krias_ldo.lef, which Magic writes from the macro's layout (`make macro`). The macro measures 786.000 by 510.470 um. Coordinates are in um from the macro's lower left corner.

| Pin | Direction | Layer and place | Description |
| --- | --- | --- | --- |
| VIN | supply | met5 rail, y 342.7 to 352.7, from the left edge | 1.65 to 1.95 V |
| VSS | ground | met5 rail along the bottom edge, full width, 6 um | substrate and return |
| VOUT | output | met4, bottom edge, x 8 to 14 | 1.2 V, 0 to 10 mA |
| VPIX | output | met4, bottom edge, x 402 to 408 | 1.4 V, 0 to 5 mA (first cut, rows open) |
| VREF | input | met2, left edge, y 348.4 | 0.6 V reference. Each enable charges that output's soft start from it through a switch |
| EN | input | met2, left edge, y 349.3 | enables VOUT, active high, VIN-level logic |
| ENP | input | met2, left edge, y 350.2 | enables VPIX, active high, VIN-level logic |
| TRIM3..TRIM0 | input | met2, left edge, y 351.1 to 353.8 | VOUT trim code, 1000b is nominal, each count adds about 6 mV |
| PTRIM3..PTRIM0 | input | met2, right edge, y 354.7 to 357.4 | VPIX trim code, 1000b is nominal |

Each control pin is a met2 strip 0.4 um wide on a 0.9 um pitch, reaching in from its edge. The VOUT pin is the end of a met4 strap 6 um wide and 18.2 um long from the pass block, about 3 squares at 0.047 Ohm per square (Magic's sky130A technology file), so about 0.14 Ohm and 1.4 mV at 10 mA outside the loop. The divider senses VOUT at the pass block's output pin, so the drop inside the block is inside the loop. No bench includes this strap: the extraction is of capacitance only.

## Results

Every figure below comes from `.ci/run` on a clean clone of revision 4939371, which runs `signoff run` on each configuration. In signoff/krias.toml every analog block (both cores, both pass blocks and the bias) is simulated from its extracted layout (Magic, capacitance only, with parallel fingers merged) and krias_ctrl from its mapped netlist, at the corners tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.65 V, -40 C, high-resistance passives), ff_hot (ff, 1.95 V, 85 C, low-resistance passives) and ss_hot (ss, 1.65 V, 85 C, high-resistance passives). The worst figure is given with its corner. Rows marked pending stand in signoff/pending with their figure and cause, and the sign-off prints them on every run. In this revision signoff/krias.toml and signoff/krias_core.toml end in SIGNOFF OPEN (not signed off), and signoff/krias_bias.toml, krias_pass.toml and krias_ldo.toml end in SIGNOFF PASS.

| Row | Limit | Worst figure | Where | Status |
| --- | --- | --- | --- | --- |
| Phase margin, 0 to 10 mA | at least 45 deg | 41.2 deg | ff_hot, 10 mA | missed, 4 of 20 runs without a figure, pending |
| EAF inner-loop margin, 0 to 10 mA (project row) | at least 45 deg | 52.3 deg | 16 of 20 runs | 4 runs without a figure, pending |
| Core inner-loop margin, core alone, 0 and 10 mA (krias_core.toml) | at least 45 deg | 49.7 deg | ff_hot, 10 mA | met |
| PSRR at 10 kHz, 10 mA | at least 40 dB | 46.8 dB | ss_cold | met |
| PSRR at 10 kHz, 10 mA, macro extracted whole (krias_ldo.toml) | at least 40 dB | 45.3 dB | ss_hot | met |
| PSRR at 1 MHz, 10 mA (stretch) | at least 20 dB | 19.5 dB | ss_hot | missed |
| Undershoot, 0.5 to 10 mA, 1 us edges | at most 250 mV | 229 mV | ss_hot | met |
| Overshoot on release | at most 250 mV | 193 mV | ss_hot | met |
| Output after one-point trim | within 15 mV | no figure | every sample stops at -40 C | pending |
| Untrimmed error inside the trim range (project row) | within 45 mV | no figure | as above | pending |
| Trim step, smallest and largest | 4.5 to 7.5 mV | 5.55 and 6.43 mV | ss_cold, ss_hot | met |
| Trim span, code 0 to 15 | 80 to 100 mV | 89.3 mV | ss_cold | met |
| Load regulation | at most 0.5 mV/mA | 0.022 mV/mA | ss_cold | met |
| Output at code 1000b, 1 mA, tt | 1.19 to 1.21 V | 1.2029 V | tt | met |
| Output at code 1000b, 1 mA, corners | 1.155 to 1.245 V | 1.2061 V | ff_hot | met |
| Settling after a 10 us VIN ramp | at most 20 us | 18.0 us | ss_cold | met |
| Output after 1 us, 10 us and 1 ms ramps | 1.14 to 1.26 V | 1.2061 V | ff_hot | met |
| Bias current after a ramp | at least 0.5 uA | 1.54 uA | ss_cold | met |
| Restart after 20 us and 100 us at 0 V, 10 us return ramp, 10 mA (project row) | at most 20 us | 16.5 us | ss_cold, 20 us at 0 V | met |
| Quiescent current, no load, VPIX off | at most 120 uA | 117.1 uA | tt | met |
| Output noise, 100 Hz to 100 kHz (stretch) | at most 150 uV | 137.5 uV | ss_hot, no load | met |
| Supply ripple, 100 mV steps at 1 MHz, 10 mA (stretch) | at most 10 mV | 54.6 mV | ss_hot | missed |
| Model PSRR at 10 kHz less the transistors', 10 mA | within 3 dB | -0.65 dB | ss_hot (no figure at ss_cold) | pending |
| Controller Ki from the block runs, 10 mA (project row) | at least 2 per us | 2.60 per us | ss_hot (no figure at ss_cold) | pending |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | Icarus, RTL and mapped netlist | met |
| Worst setup and hold slack of krias_ctrl, 5% derate | at least 0 ns | 2.96 and 0.41 ns | ss_100C_1v60, ff_n40C_1v95 | met |
| Routing and DRC violations of krias_ctrl | 0 | 0 | stock OpenROAD flow | met |
| FB resistance (project row) | at most 10 kOhm | 9.68 kOhm | ss_hot | met |
| FB capacitance (project row) | at most 250 fF | 611 fF | tt | missed, pending |
| Ringing 10 us after a load edge (project row) | at most 1 mV | 0.0004 mV | ss_hot | met |
| Output with EN low (project row) | at most 50 mV | 0.0001 mV | ff_hot | met |
| VIN current with EN low (project row) | at most 1 uA | 0.30 uA | ff_hot | met |
| VOUT peak on EN rising, first and after 4 us off (project row) | at most 1.26 V | 1.2062 V | ff_hot | met |
| Current drawn from VREF in any steady state (project row) | at most 10 nA | 0.163 nA | ss_hot | met |
| VPIX PSRR at 10 kHz, 5 mA | at least 40 dB | 44.8 dB | ss_hot | met |
| VPIX PSRR at 1 MHz, 5 mA (stretch) | at least 20 dB | 11.0 dB | ss_hot | missed |
| VPIX undershoot and overshoot, 0.25 to 5 mA | at most 250 mV | 208 and 155 mV | ss_hot | met |
| VPIX trim step, smallest and largest | 4.5 to 7.5 mV | 5.74 and 6.54 mV | ss_cold, ss_hot | met |
| VPIX trim span | 80 to 100 mV | 92.4 mV | ff_hot | met |
| VPIX load regulation | at most 0.5 mV/mA | 0.043 mV/mA | ss_cold | met |
| VPIX at code 1000b, 1 mA, tt and corners | 1.39 to 1.41 V, 1.355 to 1.445 V | 1.4061 and 1.4097 V | tt, ff_hot | met |
| VPIX settling after a 10 us ramp, and after 1 us to 1 ms ramps | at most 20 us, 1.33 to 1.47 V | 18.0 us, 1.4098 V | ss_cold, ff_hot | met |
| Quiescent current, both outputs on | at most 240 uA | 237.8 uA | tt | met |
| VPIX noise (stretch) | at most 150 uV | 160.4 uV | ss_hot | missed |
| VPIX FB resistance and capacitance (project rows) | 10 kOhm, 250 fF | 9.24 kOhm, 664 fF | ss_hot, tt | capacitance missed, pending |
| VPIX ringing (project row) | at most 1 mV | 0.0004 mV | ss_hot | met |
| VPIX phase margin, VPIX trim rows | | no figure | no pixloop bench; trim stops at -40 C | pending |

signoff/krias_ldo.toml extracts the whole macro flat with the standard cells of krias_ctrl and runs the psrr bench on it at the four corners. Its PSRR at 10 kHz and 10 mA is 45.3 dB at worst (ss_hot, 50.9 dB at best), while signoff/krias.toml, which joins the blocks' own extractions, gives 46.8 dB at worst (ss_cold).

Most of the open rows share one cause. On the extracted macro, ngspice's operating point does not converge by Newton's method from its own starting point, and at several corners neither gmin nor source stepping reaches it either. Its transient fallback then either leaves a point unsettled or settles the bias in its zero-current state at -40 C, where the trim bench stops on every sample, and where the loop bench and the model bench's controller deck stop at their operating-point checks. The transient benches, which start the bias from a VIN ramp, run at every corner, and bias_startup is met. The sign-off notes the same fallback on the psrr, loadstep, trimsweep, dc, noise and ripple benches, whose figures are therefore less certain than the table shows. Which corners need the fallback changes with small changes to the circuit. In the run named above the psrr bench fell back at ss_cold on the blocks' extractions and at ss_hot on the macro extracted whole, and the PSRR at 10 kHz and ss_hot on the blocks' extractions read 49.2 dB, where the previous revision's run had read 44.4 dB. The phase margin at ff_hot and 10 mA (41.2 degrees, where the schematic gave 50.0) follows from the FB capacitance of the drawn pass block, 611 fF against a budget of 250 fF, which doc/design_notes.md explains. doc/crossings.md and doc/design_budget.md are from earlier revisions and have not been run again.

## Model and logic

krias/model.py is the behavioural model of the regulator: the PI controller of the EAF loop with its poles, PSRR against frequency, the offset of each block with the divider mismatch and the trim quantisation, regulation, drift and the noise of each block. The model bench (benches/model_run.py) takes its parameters from block runs at each corner, predicts the untrimmed and trimmed output over 2000 drawn parts, and prints psrr10k_delta_db, the model's PSRR at 10 kHz and 10 mA less the whole regulator's. doc/datasheet.md sets its predictions beside the transistor figures.

The control logic is written in rtl/krias_ctrl.sv. `make rtl` maps it to kit cells of drive 2 in build/rtl/krias_ctrl.v, and `make ctrl-netlist` rewrites circuits/krias_ctrl.spice from that netlist. The logic bench (benches/logic_run.py) runs a self-checking function testbench and a reset testbench in Icarus on both the RTL and the mapped netlist, and prints `failures` and `unknown_outputs`. `make flow` places and routes the same netlist with the stock OpenROAD flow on sky130hd (about two minutes), times it at ss_100C_1v60 and ff_n40C_1v95 against a 10 ns virtual clock with a 5% derate, and leaves the layout in build/flow/results/sky130hd/krias_ctrl/base/6_final.gds. The flow bench prints the worst setup and hold slack over both corners and the count of routing DRC, antenna, KLayout DRC, max slew, fanout and capacitance violations, and of cells that differ from the mapped netlist.

`make curves` runs the datasheet's curve decks (curves/) and curves/plot_curves.py draws doc/curve_*.png. The decks still drive the single-output macro of revision 9bc8de6, so they do not run on this revision, and the curves in the datasheet are from that revision. `make curves` is not part of CI.

## Layout

![krias_ldo](doc/krias_ldo.png)

The macro places the two pass blocks on its lower row, VOUT's on the left and VPIX's on the right, each with its 200 pF MIM array over the block. The upper row holds the readout core, the bias, the routed krias_ctrl and the pixel core, each facing a routing channel that runs between the rows and carries the VIN rail and the tracks that join the blocks. Each block of the upper row sits as far left as it can while its columns into the channel clear those of the lower row. VSS runs along the bottom and top edges and down the right edge, and each block takes its supplies on short fingers from the rails. Each output leaves its pass block straight down to the macro's bottom edge on met4. The picture was made by `make picture`, which renders build/gds/krias_ldo.gds with KLayout in batch and the kit's layer colours.

| Cell | Script | Size (um) | Area (um2) |
| --- | --- | --- | --- |
| krias_core | layout/krias_core.py | 141.8 by 131.7 | 18,671 |
| krias_core_pix | layout/krias_core.py | 138.8 by 131.7 | 18,276 |
| krias_bias | layout/krias_bias.py | 304.3 by 108.9 | 33,126 |
| krias_pass, krias_pass_pix | layout/krias_pass.py | 382.0 by 314.6 | 120,180 each |
| krias_ctrl | rtl/krias_ctrl.sv, OpenROAD flow | 50 by 50 | 2,500 |
| krias_ldo | layout/krias_ldo.py | 786.000 by 510.470 | 401,230 (0.4012 mm2) |

In the core the error amplifier has its signal path in one column: the input pair in common centroid (ABBA, each island in its own well on its source, dummies at both ends), the folding sinks and cascodes under it, and the cascoded mirror at the bottom. Stage 2 sits to its right, and the EAF network is mirrored above them so that its FOLD, N1 and PG pins face theirs across a routing channel. FOLD and FOLDI end face to face as two pins of the core, which krias_ldo joins, so that the core bench can break the inner loop there.

The pass block draws the pass device as an array of 5 um fingers in 12 rows with its gate fed from both ends of every row, VIN and VOUT on met2 buses 4 um wide and met3 and met4 columns 6 um wide. These widths carry 10 mA within the kit's current-density rules at 90 C (2.8 mA/um on met1 and met2, 6.8 mA/um on met3 and met4, 0.48 mA a via2 or via3). The divider's top is tapped at the output pin, each row of divider units has dummies at its ends, the tap tree and its decoder sit next to FB in a column left free of MIM, and the 200 pF MIM array lies over the rest of the block. The bias draws its 1 : 4 pair in common centroid, its mirror pair side by side, the pull-up of its current sense as one strip of two 20 um gates, the degeneration resistor as one row, and the decoupling MIMs beside their lines.

Each drawn cell has its own sign-off. `signoff run signoff/krias_core.toml`, `signoff/krias_bias.toml` and `signoff/krias_pass.toml` run the kit's KLayout deck and Magic's full rules, Magic extraction with netgen LVS against the cell's SPICE, and each block's own bench on its extracted netlist (core, biasstart, passblock and pixpassblock). `signoff run signoff/krias_ldo.toml` does the same for the whole macro, extracted flat with the standard cells of krias_ctrl, and runs its locked row, PSRR at 10 kHz and 10 mA. Every extraction in this revision is of capacitance only. In a trial, a resistance extraction of krias_pass gave 20,650 resistors and its passblock bench did not finish within 11 minutes of CPU a corner, so wire resistance is estimated by hand where it matters (see Pins).

## Running it

You need a machine with ngspice 45, Magic, netgen, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with its flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with its venv module, make, patch, and the sign-off tool `signoff`. The project's sign-off is `signoff`: only a last line of SIGNOFF PASS is signed off.

Run every bench once at the typical corner:

    make typical

Run the unit tests and then the whole sign-off, as CI does:

    make test

`make test` builds a venv under build/ for numpy, scipy, pytest, klayout and matplotlib, runs the unit tests, draws every block, routes krias_ctrl, assembles the macro with its LEF, takes the merged extractions (`make extracted`), and then signs off signoff/krias.toml beside signoff/krias_core.toml, krias_bias.toml, krias_pass.toml and krias_ldo.toml, two sign-offs at a time, each printing its report once it ends. While you work on one bench, `signoff sim signoff/krias.toml BENCH --corner tt` prints its figures, and each run leaves its deck and log under build/signoff/.

signoff/krias.toml simulates each drawn block from Magic's extraction with its parallel fingers merged into multi-finger devices. `make extracted` takes the extraction from `signoff extract` with each block's own configuration and merges it with krias/fingers.py into build/extracted/. Magic writes every finger of a drawn array as a device of its own, and ngspice's set-up time grows faster than the count of instances, so the merge cuts each run's set-up from minutes to seconds. The merged netlists keep every wiring capacitance, and ngspice bins a merged device by the width of one finger (wnflag=1).

The planted faults of signoff/krias.toml are tests/faults/bias_startup_open.patch (caught by the bias start-up row), tests/faults/bias_resistor_doubled.patch (a bias resistor drawn twice as long, meant for the model's Ki row, which has no figure at ss_cold in this revision, so the fault stands in signoff/pending) and tests/faults/logic_sel_follows_disabled.patch (caught by the logic bench). The two bias faults change the schematic and the layout together. tests/faults/sink_on_wrong_resistor.patch must fail LVS in signoff/krias_core.toml.

The sign-off corners pair the slow process with the cold end and the fast process with the hot end, and ss_hot adds the slow process at the hot end with 1.65 V. To check the crossings that the specification's ranges also allow, run `make crossings`. It runs biasstart, loop, passblock, trimsweep, func and dc once at each crossing of crossings/krias_crossings.toml, with `JOBS` cores (2 by default) for each `signoff sim`, and crossings/write_crossings.py writes the figures to doc/crossings.md. It is not part of CI or of `make test`. doc/crossings.md is from an earlier revision, when the bias and pass blocks were schematic, and has not been run again since.

On 8 cores, `.ci/run` on a clean clone of revision 4939371 took 75 minutes in all, far over the 30 minutes that CI is meant to take (41 minutes for the previous revision). The spec check of signoff/krias.toml alone took 62 minutes, most of it in operating points that fall back to ngspice's stepping: the 80 trim samples (a start-up transient and up to 12 operating points each, about 2.6 minutes a sample), the 20 loop runs (5 each) and the load steps. Each trim sample now passes more of its conditions before it stops at -40 C, and 16 loop runs instead of 13 reach their AC analyses. The block and macro sign-offs run beside it, two at a time.

## Project layout

| Folder | Contents |
| --- | --- |
| circuits/ | one SPICE file a block, the top level, and the scripts that type the pass blocks and krias_ctrl |
| benches/ | ngspice decks, one a bench, and the bench commands in Python |
| layout/ | one klayout.db script a block, the macro's assembly, the shared drawing primitives and the LEF script for Magic |
| rtl/, flow/ | krias_ctrl in SystemVerilog with its synthesis script, and its OpenROAD configuration |
| curves/ | the datasheet's curve decks, their configuration and the plot script |
| krias/ | the trim procedure, the behavioural model, the finger merge and the measurements that the benches call (Python) |
| tests/ | pytest, with tests/cases/ for inputs written here and tests/faults/ for planted bugs |
| signoff/ | the five sign-off configurations, the copied limits and the pending list |
| crossings/ | the crossings configuration and the script that writes doc/crossings.md |
| doc/ | datasheet, design budget, design review, design notes, the crossings page and the pictures |
