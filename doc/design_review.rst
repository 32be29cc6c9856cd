Design review
=============

The plan was reviewed before any circuit was drawn (R1 to R10), read a second
time against the specification (S1 to S3), and reviewed again after the first
cut had been simulated (R11 to R16). A third review ran the built regulator on
cases that its benches did not cover, after every row of the specification was
met (R17 to R24). Later runs of the extracted macro found R25 and R26. Each
finding below names the failing case, how much it matters, what was done about
it and the run that covers it. Runs are sign-off benches (``signoff sim
signoff/krias.toml BENCH``). The figures of R1 to R16 are from the schematic.
Those of R17, R20 and R22 are from the CI run named in the README, with every
analog block simulated from its extracted layout (Magic, capacitance only).
The figure of R26 is from the restart bench on the same extracted blocks at
revision 38c1277, before the fix. R18, R19, R23 (the trim yield) and R21, R24
(the pixel output) are not answered yet; their rows stand in signoff/pending
where a row of the specification covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - One fixed EAF zero cannot serve both ends of the load range. The crossover
       grows with gmp by about 90 times from no load to 10 mA, so a zero low
       enough for the no-load margin leaves little loop gain at 10 kHz.
     - high
     - The loop is treated as a proportional-integral controller, and the
       minimum pass current is the 40 uA divider current. Kp now falls with
       load through a shunt across Rk1 that carries no DC current (R11), so
       the crossover runs from 0.84 MHz at no load to 11.2 MHz at 10 mA at tt
       and Z1 moves from 350 kHz to 1.9 MHz. A Mk2 bias from a replica of the
       pass device was not taken, because Mk1's DC current would then follow
       the load. PSRR at 10 kHz and 10 mA is 45.5 dB at tt and 42.4 dB at
       ss_cold.
     - ``loop`` at 0, 0.05, 0.5, 2 and 10 mA at all three corners; ``psrr`` at
       10 mA; doc/design_budget.md; ``model`` (model_psrr)
   * - R2
     - The EAF bias puts a floor under Rk (1/gmk2 is about 39 kOhm at 2 uA), so
       Rk/N and with it Kp cannot be made small.
     - high
     - Rk is budgeted with 1/gmk2 included. Mk2 now runs at 4.1 uA (1/gmk2
       17.6 kOhm at tt), Rk1 is 110 kOhm and N = 2, so Rk falls from 128 kOhm
       at no load to 24 kOhm at 10 mA. Kp on the loop bench is 0.21 at 10 mA
       and ff_hot, where the margin is 52.2 degrees.
     - ``loop`` at 10 mA and ff_hot
   * - R3
     - The load step is set by the pass-gate slew through N Ck1 and by Kp. With
       a large N Ck1 and a small Kp the dip reaches volts.
     - high
     - The first cut degenerated the pair to gm1 of 16 uS for the linear range,
       and that was not the fix for slew that this review took it for. Ki =
       beta gm1 / (N Ck1) fell by the same factor as the linear range grew, so
       SR / Ki stayed the same and the step dipped 490 mV at tt. The fix is
       in R11 and R15: a Ki of 3 per us, a slew of I_tail / (N Ck1) = 1.75 V/us
       at tt (1.01 at ss_cold) and a Kp that falls with load. The step now
       dips 194 mV at tt and 238 mV at ss_cold.
     - ``loadstep`` at three corners
   * - R4
     - The EAF inner loop can ring while the outer loop at INN shows a good
       margin.
     - high
     - This happened in the first cut (see the design notes). The damping leg
       is Rt = 28 kOhm with Ct = 6.4 pF, and the inner loop is measured at FOLD
       with the outer loop closed at DC only.
     - ``loop`` prints inner_pm_deg (project row, at least 45 degrees);
       ``loadstep`` prints ring_mv (project row)
   * - R5
     - Mk1's DC current unbalances the folded cascode, and its output
       conductance moves the offset with VIN.
     - high
     - A matched sink returns Mk1's current at FOLD, and lvt cascodes hold Mk1
       and Mk2 at the same drain voltage. The bias of Mk2 is cascoded so that
       it matches the return sink.
     - ``func`` vout_v at tt (regulation_typical); ``trim``
   * - R6
     - The FB node pole sat too close to the crossover.
     - high
     - Divider 30 kOhm and lvt tree switches give Rth 8.7 kOhm and 0.24 pF at
       FB at tt, a pole near 76 MHz (66 MHz at ss_cold). At two crossings the
       FB figures exceed the budget (10.9 kOhm at ss, 85 C, and 259 fF at ff,
       85 C, 1.95 V with high-resistance passives), with the FB pole near
       57 MHz, while the loop margin there is at least 54.7 degrees. Both stay
       in signoff/pending.
     - ``loop`` at 10 mA; ``passblock`` at the crossings (doc/crossings.md)
   * - R7
     - Start-up or EN rise drives pg to VSS and slams VOUT to VIN.
     - high
     - Soft start of VREF (100 kOhm, 10 pF) held at VSS until the bias runs.
       A second cause was found and removed: a pull-up that held Mk2's node at
       VIN while disabled kicked pg through Ck1 at enable.
     - ``startup`` at 0 and 10 mA and three ramps; ``func``
   * - R8
     - EN low leaves n1 floating high, so stage 2 draws current against its
       pull-up.
     - high
     - n1 is clamped to VSS and stage 2 has an EN footswitch. Mk2's node is no
       longer pulled to VIN (see R7); with NB at VSS it carries no current.
     - ``func``: off_mv at most 50 mV and off_ua at most 1 uA (project rows)
   * - R9
     - A transient that starts from the operating point hides a dead start-up.
     - medium
     - ``iq`` and ``biasstart`` ramp VIN from zero. Every bench that
       linearises first checks the PB drive and VOUT and prints no figure when
       they are wrong.
     - planted fault bias_startup_open must fail ``biasstart``
   * - R10
     - The trim bench as first planned was about 780 runs.
     - medium
     - One ngspice process a sample runs the measurement, then the twelve
       conditions as checked operating points.
     - CI time in README.md
   * - S1
     - Second reading: a 20 MHz crossover at 10 mA with five poles at 60 MHz
       leaves no phase margin, and the pg pole needs more stage-2 current.
     - high
     - The spare current went to stage 2 (12 PB units, 17.8 uA at tt). With
       the load-tracking shunt the 10 mA crossover is 11.2 MHz at tt and 15 MHz
       at ff_hot, with margins of 59.4 and 52.2 degrees.
     - ``loop`` at 10 mA; ``loadstep``
   * - S2
     - Second reading: a configuration of kind models never judges the drawn
       core, so DRC, LVS and the extracted phase margin would go unchecked.
     - high
     - The core is drawn by layout/krias_core.py. signoff/krias_core.toml, of
       kind analog, runs DRC, LVS and extraction on it and holds the core's
       inner margin on its extracted netlist. Every bench of
       signoff/krias.toml, the phase margin and PSRR rows among them,
       simulates that extracted netlist.
     - ``signoff run signoff/krias_core.toml``; planted fault
       sink_on_wrong_resistor must fail ``lvs``
   * - S3
     - Second reading: with gm1 near 16 uS every current-source mismatch is
       multiplied at the input, so the untrimmed offset can exceed the trim
       range.
     - high
     - gm1 is now 45 uS (R15). The folding sinks, the Mk2 bias sink and the
       return sinks carry 0.15 V on source resistors. The trim procedure rejects
       a part whose output it cannot bring within half a step. The mirror load
       is not degenerated and is the second term of the spread (8.8 mV at one
       sigma by hand, doc/design_budget.md).
     - ``trim`` over 20 mismatch samples; tests/test_trim.py
   * - R11
     - A fixed PI cannot meet the load step. The first cut dipped 490 mV at
       tt with Ki = 0.4 per us, the most that a fixed Kp of 0.25 allowed at no
       load.
     - high
     - An nfet of W/L 1.25 in triode across all of Rk1, gated from a 1/108
       sense copy of the pass device through 600 kOhm, carries no DC current.
       The loop bench reads Kp from 1.34 at no load to 0.16 at 10 mA and Ki
       3.04 to 3.07 per us at tt (2.32 at ss_cold, 3.94 at ff_hot). The step
       dips 194, 238 and 146 mV at tt, ss_cold and ff_hot.
     - ``loadstep`` at three corners; ``loop`` prints kp and ki_per_us at each
       load; ``model`` (model_ki, a project row)
   * - R12
     - At 10 mA the outer and inner margins fall together, and a faster inner
       loop passes the mirror load's pole.
     - high
     - The margin is one sum of lags at each load (doc/design_budget.md). The
       mirror load was not shortened. The shunt stops at 5 to 12 kOhm across
       Rk1 at 10 mA and Rt fell from 28 to 20 kOhm, so the inner loop crosses
       near 22 MHz with at least 54.5 degrees at every load and corner. The
       outer margin at 10 mA is 59.4 degrees at tt and 52.2 at ff_hot.
     - ``loop`` at five loads and three corners (pm_deg, inner_pm_deg)
   * - R13
     - At 0.5 mA the margin collapses if the shunt is still off there.
     - high
     - The shunt is off at 50 uA and has made most of its travel by 0.5 mA at
       tt (Kp 0.31). Its source at pg and its body at VSS make
       the turn-on follow the corner: Kp at 0.5 mA is 0.17 at ss_cold and
       0.78 at ff_hot. The margins at 0.5 mA are 59.3, 50.4 and 59.4 degrees,
       and 48.7 degrees at ss, -40 C, 1.65 V with low-resistance passives.
     - ``loop`` at 0.5 and 2 mA at three corners and at the crossings;
       ``loadstep``
   * - R14
     - The Mk size cannot serve the spread and the node X at once.
     - high
     - N = 2 and Mk devices of 10 um2 at about 4 uA. The untrimmed error is
       -31.7 to +17.2 mV over 20 samples at each corner (3 sigma 48 to 53 mV),
       every sample inside the 45 mV trim range. A loop run with 140 fF added
       at X moved the inner margin by 2 degrees at 10 mA.
     - ``trim`` (untrimmed_in_range, a project row); ``model`` (untrimmed_3sigma_model_mv)
   * - R15
     - The plan's input-pair figures could not be reached with the first cut's
       pair.
     - low
     - pfet_01v8_lvt, W = 50 um, L = 0.5 um a side at about 6 uA, degenerated
       by a 24.5 kOhm bridge to gm1 = 45 uS at tt (38 at ss_cold, 53 at
       ff_hot). The FB capacitance stays at 241 fF at tt.
     - ``loop`` (ki_per_us); ``passblock`` (fb_c_ff); ``loadstep``
   * - R16
     - After the 27 C trim a typical sample drifted by 13 mV from -40 to
       85 C.
     - medium
     - Drift is a budget line of at most 8 mV. Without mismatch the output
       moves 4.4 mV from -40 to 85 C at tt. Over the trim bench's samples the
       drift averages 6.1 mV at tt and 7.3 mV at ss_cold, with a worst sample
       of 12.0 mV, and every trimmed error stays within 10.6 mV.
     - ``trim`` (trimmed_err_mv at -40 and 85 C); ``func`` at tt with
       temp=-40,27,85; ``model`` (trimmed_999_model_mv)
   * - R17
     - EN rising with 120 Ohm on VOUT took VOUT to 1.63 V at ff_hot, on the
       first enable and again 4 us after EN fell, and to 1.45 V at tt on the
       re-enable. Stage 2 and the n1 clamp let go on EN alone, while the bias
       was still starting.
     - high
     - The bias gives BIAS_OK, the NOR of its start-up hold and its own
       disable, and krias_ctrl gates each channel's enable lines and tap
       selects with it, so each output stage and its n1 clamp are held until
       the bias runs as well as by its own enable. The worst VOUT peak is
       1.2062 V at ff_hot.
     - ``enable`` at every corner (enable_peak: VOUT on each enable, first and
       4 us after EN fell, with 120 Ohm and with no load, at most 1.26 V)
   * - R20
     - With EN low the macro drew 5.4 uA from VREF: the soft start's 100 kOhm
       ran into a REFSS that the disable clamp holds at VSS, and VREF inside
       the macro sat 9% low.
     - high
     - Each soft start enters through an nfet switch (W = 1 um, L = 0.5 um)
       from VREF, driven by its channel's EN_A or ENP_A, so it is open while
       the channel is disabled or the bias is not up; the clamp stays at REFSS
       behind it. The worst VREF current is 0.163 nA at
       ss_hot.
     - ``enable`` at every corner (vref_current: both outputs off, each on,
       both on, at most 10 nA). The func bench keeps its rows.
   * - R22
     - With ss_hot a sign-off corner the FB resistance read 10.88 kOhm there
       against its project limit of 10 kOhm. The tree had four levels of
       transmission gates in series.
     - medium
     - The code is decoded into two levels of lvt nfets: sixteen tap switches
       (W = 3.6 um) join each tap to one of four group nodes, and four group
       switches (W = 7.2 um) join a group to FB. The FB resistance is
       9.68 kOhm at ss_hot (9.24 kOhm for VPIX). The drawn blocks put 611 fF
       on FB (664 fF for VPIX) against the 250 fF budget, from the wiring of
       the tap lines, and both capacitance rows stand in signoff/pending.
     - ``passblock`` and ``pixpassblock`` at every corner (fb_resistance,
       fb_capacitance, pix_fb_resistance, pix_fb_capacitance), and the
       passblock bench of signoff/krias_pass.toml on the pass blocks alone
   * - R25
     - Each enable draws a pulse from VREF while its soft start charges, and
       a constant-current load moves the running output further than 234 mV.
     - low
     - The pin tables and notes now say so.
     - ``enable`` (vref_current, steady state)
   * - R26
     - After 20 us with VIN at 0 V, VOUT took 45.4 us to restart at ss_cold,
       because charge left on NBC stopped the start-up.
     - high
     - While the bias current is absent, a sense of it pulls PB, holds
       BIAS_OK low and clamps both soft starts.
     - ``restart`` at every corner (restart)
