Design review
=============

The plan was reviewed before any circuit was drawn, and again later by a second
reading of the plan and the specification. Each finding below names the failing
case, how much it matters, what was done about it and the run that covers it.
Runs are sign-off benches (``signoff sim signoff/krias.toml BENCH``) on the
schematic.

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
     - The loop is treated as a proportional-integral controller. The zero
       sits near 255 kHz against a crossover of 210 kHz at no load and 10.6 MHz
       at 10 mA, and the minimum pass current is the 40 uA divider current. A
       load-tracking zero was not taken because Mk1's DC current would then
       follow the load. PSRR at 10 kHz is 43.4 dB at tt and 34.1 dB at ss_cold,
       which stays pending.
     - ``loop`` at 0, 0.05, 0.5, 2 and 10 mA at all three corners; ``psrr`` at
       10 mA; doc/design_budget.md
   * - R2
     - The EAF bias puts a floor under Rk (1/gmk2 is about 39 kOhm at 2 uA), so
       Rk/N and with it Kp cannot be made small.
     - high
     - Rk is budgeted with 1/gmk2 included (Rk1 85 kOhm, Rk 124 kOhm, N = 4),
       which gives Kp = 0.25.
     - ``loop`` at 10 mA and ff_hot
   * - R3
     - The load step is set by the pass-gate slew through N Ck1 and by Kp. With
       a large N Ck1 and a small Kp the dip reaches volts.
     - high
     - Not yet met. N Ck1 is 20 pF and Kp 0.25, which the zero-load margin
       allows, and the step dips by about 490 mV at tt. The row stays pending.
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
       FB at tt, a pole near 70 MHz (60 MHz at ss_cold).
     - ``loop`` at 10 mA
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
     - Second review: a 20 MHz crossover at 10 mA with five poles at 60 MHz
       leaves no phase margin, and the pg pole needs more stage-2 current.
     - high
     - The spare current went to stage 2 (24 uA), and Kp was lowered so that
       the 10 mA crossover is 10.6 MHz. The margin is 48 degrees at tt. The
       cost is the undershoot row (R3).
     - ``loop`` at 10 mA; ``loadstep``
   * - S2
     - Second review: a configuration of kind models never judges the drawn
       core, so DRC, LVS and the extracted phase margin would go unchecked.
     - high
     - Not built yet. When the core is drawn it gets signoff/krias_core.toml of
       kind analog with the phase margin and PSRR rows on the extracted core.
     - signoff/pending (krias_core)
   * - S3
     - Second review: with gm1 near 16 uS every current-source mismatch is
       multiplied at the input, so the untrimmed offset can exceed the trim
       range.
     - high
     - The folding sinks carry 0.15 V on source resistors. The trim procedure
       rejects a part whose output it cannot bring within half a step. The
       mirror load and the EAF sink have no degeneration yet.
     - ``trim`` over 20 mismatch samples; tests/test_trim.py
