# KRIAS

KRIAS is a capacitor-less 1.2 V low-dropout regulator hard macro in SKY130. It feeds the analog column readout of a CMOS image sensor from a 1.65 to 1.95 V rail that the sensor's switching logic shares, so supply rejection is its headline figure. The output carries 200 pF of on-chip MIM capacitance and nothing else, the loop is compensated by enhanced active feedback (EAF), and the output is set once in production by a 4-bit trim code.

In this revision every analog block is hand-written SPICE in transistors, and the logic is written in SystemVerilog, mapped to kit standard cells by Yosys and typed into SPICE. The user guide with the electrical characteristics, the trim procedure and the curves is [doc/datasheet.md](doc/datasheet.md). The core of the loop (error amplifier, EAF network and second stage) is drawn, passes DRC and LVS, and every bench simulates its extracted netlist. The bias, pass and control blocks stay schematic. The loop gain follows the load through a shunt across the EAF resistor.

## Block diagram

```
           EN, TRIM                      VREF
              |                            |
        +------------+   EN_A, EN_B  +------------+
        | krias_ctrl |-------------->| krias_bias |  PB, NB, NBC to every block
        +------------+               +------------+
              | SEL, SELB                  | REFSS (soft start)
              |                            v
              |   FB (INN)            +----------+  n1  +--------------+  pg
              |   +------------------>| krias_ea |----->| krias_stage2 |-----+
              |   |                   +----------+      +--------------+     |
              |   |                        ^ FOLD        ^ n1                |
              |   |                   +-----------+       |                  |
              |   |                   | krias_eaf |<------+------------------+
              |   |                   +-----------+      pg                  |
              v   |                                                          v
        +---------------------------------------------------------------------+
        | krias_pass: pass device VIN to VOUT, divider, tap tree, 200 pF MIM   |---> VOUT
        +---------------------------------------------------------------------+
```

| Block | File | Function |
| --- | --- | --- |
| krias_bias | circuits/krias_bias.spice | beta-multiplier bias with DC start-up, bias lines, soft start of VREF |
| krias_ea | circuits/krias_ea.spice | folded-cascode error amplifier, degenerated lvt input pair |
| krias_stage2 | circuits/krias_stage2.spice | common-source second stage with EN footswitch and pass-gate pull-up |
| krias_eaf | circuits/krias_eaf.spice | enhanced active feedback: Ck1, Rk1 with its load-tracking shunt and sense copy, Mk2, Mk1, DC return sinks and damping leg |
| krias_pass | circuits/krias_pass.spice | pfet_01v8 pass device, 30 kOhm divider with 16-tap trim string and tree, 200 pF MIM (typed by circuits/krias_pass.py) |
| krias_ctrl | rtl/krias_ctrl.sv, circuits/krias_ctrl.spice | EN buffers and tap select held at 1000b while disabled, mapped to kit cells (typed by circuits/krias_ctrl.py) |
| krias_core | circuits/krias_core.spice, layout/krias_core.py | the drawn core: krias_ea, krias_stage2 and krias_eaf in one cell |
| krias_ldo | circuits/krias_ldo.spice | top level, instances only |

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| VIN | supply | 1.65 to 1.95 V |
| VSS | ground | substrate and return |
| VOUT | output | 1.2 V, 0 to 10 mA |
| VREF | input | 0.6 V reference, reaches only gates |
| EN | input | active high, VIN-level logic |
| TRIM3..TRIM0 | input | trim code, 1000b is nominal, each count adds about 6 mV |

## Results

Every figure below comes from `signoff run signoff/krias.toml` inside `.ci/run` on a clean clone of revision c5ccdd7, with the core simulated from its extracted layout (Magic, capacitance only) and the bias, pass and control blocks from their schematics, at the corners tt (1.8 V, 27 C), ss_cold (1.65 V, -40 C) and ff_hot (1.95 V, 85 C). The worst figure is given with its corner. The core's own row comes from `signoff run signoff/krias_core.toml` on the same revision.

| Row | Limit | Worst figure | Where | Status |
| --- | --- | --- | --- | --- |
| Phase margin, 0 to 10 mA | at least 45 deg | 50.0 deg | ff_hot, 10 mA | met |
| EAF inner-loop margin, 0 to 10 mA (project row) | at least 45 deg | 49.2 deg | tt, 0.5 mA | met |
| Core inner-loop margin, core alone, 0 and 10 mA | at least 45 deg | 49.4 deg | ff_hot, 10 mA | met |
| PSRR at 10 kHz, 10 mA | at least 40 dB | 49.4 dB | ss_cold | met |
| PSRR at 1 MHz, 10 mA (stretch) | at least 20 dB | 20.2 dB | ss_cold | met |
| Undershoot, 0.5 to 10 mA, 1 us edges | at most 250 mV | 209 mV | ss_cold | met |
| Overshoot on release | at most 250 mV | 168 mV | ss_cold | met |
| Output after one-point trim | within 15 mV | -6.51 mV | ff_hot, sample 18 | met |
| Untrimmed error inside the trim range (project row) | within 45 mV | -35.2 mV | ss_cold, sample 1 | met |
| Untrimmed output error, 3 sigma (stretch) | reported | 51.4 mV | ss_cold | reported |
| Trim step, smallest and largest | 4.5 to 7.5 mV | 5.57 and 6.44 mV | ss_cold, ff_hot | met |
| Trim span, code 0 to 15 | 80 to 100 mV | 89.7 mV | ss_cold | met |
| Load regulation | at most 0.5 mV/mA | 0.0041 mV/mA | ff_hot | met |
| Output at code 1000b, 1 mA, tt | 1.19 to 1.21 V | 1.2031 V | tt | met |
| Output at code 1000b, 1 mA, corners | 1.155 to 1.245 V | 1.2065 V | ff_hot | met |
| Settling after a 10 us VIN ramp | at most 20 us | 16.5 us | ss_cold | met |
| Output after 1 us, 10 us and 1 ms ramps | 1.14 to 1.26 V | 1.2065 V | ff_hot | met |
| Bias current after a ramp | at least 0.5 uA | 1.46 uA | ss_cold | met |
| Quiescent current, no load | at most 120 uA | 116.7 uA | tt | met |
| Output noise, 100 Hz to 100 kHz (stretch) | at most 150 uV | 132.0 uV | ff_hot, no load | met |
| Supply ripple, 100 mV steps at 1 MHz, 10 mA (stretch) | at most 10 mV | 44.3 mV | ss_cold | missed |
| Model PSRR at 10 kHz less the transistors', 10 mA | within 3 dB | -0.54 dB | ss_cold | met |
| Controller Ki from the block runs, 10 mA (project row) | at least 2 per us | 2.60 per us | ss_cold | met |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | Icarus, RTL and mapped netlist | met |
| Worst setup and hold slack of krias_ctrl, slow and fast corners, 5% derate | at least 0 ns | 3.18 and 0.41 ns | ss_100C_1v60, ff_n40C_1v95 | met |
| Routing and DRC violations of krias_ctrl | 0 | 0 | stock OpenROAD flow | met |
| FB resistance and capacitance (project rows) | 10 kOhm, 250 fF | 9.97 kOhm, 242 fF | ss_cold | met |
| Ringing 10 us after a load edge (project row) | at most 1 mV | 0.00004 mV | ss_cold | met |
| Output with EN low (project row) | at most 50 mV | 0.0002 mV | ff_hot | met |
| VIN current with EN low (project row) | at most 1 uA | 0.062 uA | ff_hot | met |

The untrimmed row is met on this set of mismatch samples only. Each change that renumbers the devices draws a new set. At revision d7b545a the worst sample was 45.24 mV with a sigma of 19.7 mV at ss_cold, and the behavioural model predicts a sigma of 20.5 mV there, with 1.3% of parts outside the trim range. With 20 samples a corner the row can miss again, and doc/design_notes.md records the attempts to narrow the spread and what each cost in phase margin. Every row that is not met or not built stands in signoff/pending with its reason, and the sign-off prints it on every run. The FB resistance and capacitance exceed their budget at two of the crossings in doc/crossings.md, and both cases stand in signoff/pending. doc/design_budget.md sets the hand figures of the loop beside the schematic's bench figures at each load and corner.

## Model and logic

krias/model.py is the behavioural model of the regulator: the PI controller of the EAF loop with its poles, PSRR against frequency, the offset of each block with the divider mismatch and the trim quantisation, regulation, drift and the noise of each block. The model bench (benches/model_run.py) takes its parameters from block runs at each corner, predicts the untrimmed and trimmed output over 2000 drawn parts, and prints psrr10k_delta_db, the model's PSRR at 10 kHz and 10 mA less the whole regulator's. doc/datasheet.md sets its predictions beside the transistor figures.

The control logic is written in rtl/krias_ctrl.sv. `make rtl` maps it to kit cells of drive 2 in build/rtl/krias_ctrl.v, and `make ctrl-netlist` rewrites circuits/krias_ctrl.spice from that netlist. The logic bench (benches/logic_run.py) runs a self-checking function testbench and a reset testbench in Icarus on both the RTL and the mapped netlist, and prints `failures` and `unknown_outputs`. `make flow` places and routes the same netlist with the stock OpenROAD flow on sky130hd (about two minutes), times it at ss_100C_1v60 and ff_n40C_1v95 against a 10 ns virtual clock with a 5% derate, and leaves the layout in build/flow/results/sky130hd/krias_ctrl/base/6_final.gds. The flow bench prints the worst setup and hold slack over both corners and the count of routing DRC, antenna, KLayout DRC, max slew, fanout and capacitance violations, and of cells that differ from the mapped netlist.

`make curves` runs the datasheet's curve decks (curves/) at tt with the extracted core and the model bench, and curves/plot_curves.py draws doc/curve_*.png. It is not part of CI and took about 100 s.

## Layout

![krias_core](doc/krias_core.png)

layout/krias_core.py draws the core with klayout.db into build/gds/krias_core.gds (`make layout`, which CI runs before the sign-off). The error amplifier is the lower left block, with its signal path in one column: the input pair in common centroid (ABBA, each island in its own well on its source, dummies at both ends), the folding sinks and cascodes under it, and the cascoded mirror at the bottom. Stage 2 sits to its right. The EAF network is mirrored above them, with Ct over its resistor row on the left and Ck1 on the right, so that its FOLD, N1 and PG pins face theirs across a routing channel. FOLD and FOLDI end face to face in that channel as two pins of the core, and krias_ldo joins them. This lets the core bench break the inner loop there. The core measures 141.8 by 131.7 um (18,671 um2). The picture was made by `make picture`, which renders the GDS with KLayout in batch and the kit's layer colours.

`signoff run signoff/krias_core.toml` runs the kit's KLayout deck and Magic's full rules (no errors), Magic extraction with netgen LVS against circuits/krias_core.spice (a match), and the core bench, benches/core.sp. The planted fault tests/faults/sink_on_wrong_resistor.patch must fail LVS there.

## Running it

You need a machine with ngspice 45, Magic, netgen, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with its flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with its venv module, make, patch, and the sign-off tool `signoff`. The project's sign-off is `signoff`: only a last line of SIGNOFF PASS is signed off. In this revision both signoff/krias_core.toml and signoff/krias.toml end in SIGNOFF PASS. The planted faults of signoff/krias.toml are tests/faults/bias_startup_open.patch (caught by the bias start-up row), tests/faults/bias_resistor_doubled.patch (a bias resistor drawn twice as long, caught by the model's Ki row) and tests/faults/logic_sel_follows_disabled.patch (caught by the logic bench). The two crossing rows of signoff/pending belong to crossings/krias_crossings.toml, which only `make crossings` runs.

Run every bench once at the typical corner:

    make typical

Run the unit tests and then the whole sign-off, as CI does:

    make test

`make test` builds a venv under build/ for numpy, scipy, pytest, klayout and matplotlib, draws the core, runs the unit tests and then signs off signoff/krias_core.toml and signoff/krias.toml. While you work on one bench, `signoff sim signoff/krias.toml BENCH --corner tt` prints its figures, and each run leaves its deck and log under build/signoff/.

The sign-off corners pair the slow process with the cold end and the fast process with the hot end. To check the crossings that the specification's ranges also allow, run:

    make crossings

It runs biasstart, loop, passblock, trimsweep, func and dc once at each crossing of crossings/krias_crossings.toml, with `JOBS` cores (2 by default) for each `signoff sim`. The logs stay under build/crossings/, and crossings/write_crossings.py writes the figures to doc/crossings.md. It is not part of CI or of `make test`, and on the extracted core it took about 2 min with JOBS=6.

On 8 cores, the `.ci/run` of revision c5ccdd7 took 419 s in all. The spec check of `signoff run signoff/krias.toml` took 320 s, with the model bench at three corners and one run each of the logic bench and the OpenROAD flow (about 100 s) among about 200 ngspice runs, 120 of them in the 60 trim samples. Its three planted faults took 42 s.

## Project layout

| Folder | Contents |
| --- | --- |
| circuits/ | one SPICE file a block, and the top level |
| benches/ | ngspice decks, one a bench, and the trim bench command |
| layout/ | the klayout.db script of the core |
| rtl/, flow/ | krias_ctrl in SystemVerilog with its synthesis script, and its OpenROAD configuration |
| curves/ | the datasheet's curve decks, their configuration and the plot script |
| krias/ | the trim procedure, the behavioural model and the measurements that the benches call (Python) |
| tests/ | pytest, with tests/cases/ for inputs written here and tests/faults/ for planted bugs |
| signoff/ | krias.toml, the copied limits and the pending list |
| crossings/ | the crossings configuration and the script that writes doc/crossings.md |
| doc/ | design budget, design review, design notes, the crossings page and the picture of the core |
