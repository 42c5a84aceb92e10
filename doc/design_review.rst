Design review of the Powtick plan
=================================

The plan was reviewed before design work by reviewers who had no part in it,
and again later by a second reading of the plan and the specification. Each
finding below held when we checked it. The table keeps the failing case, its
severity, the fix and the test or run that covers it. A test that a later part
of the work brings is marked as not yet run. Figures are from the schematic in
the sign-off run of commit 6f0e9b9 unless a row says otherwise; rows 10, 11 and the third review
give the second circuit's figures.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two single-pole stages only grow if gm_L R_L > 1. A latch share near
       0.23 gives gm_L R_L of at most 0.85, so code 16 would not oscillate and
       the search would clear every bit.
     - serious
     - Weak-inversion latch (W = 96 um, L = 0.15 um), 2.0 kOhm loads, latch
       share 0.358 at code 0 to 0.488 at code 31, below the share where a
       latched state holds.
     - loopgain bench, rows latch_start (code 0) and nolatch_stable; startup
       bench at codes 0 and 31; trim bench mismatch samples. Run in CI.
       gm_L R_L at code 0 is 1.03 at tt, 1.32 at ss and 0.76 at ff, so
       latch_start is open and the ring does not start at low codes at ff.
   * - 2
     - A coarse pass at FINE = 8 leaves only 7 fine steps on the side of the
       residual; the neighbour of (c, 15) overflows the fine field.
     - serious
     - The search runs from the MSB of the 9-bit code, so the coarse bits are
       set at FINE = 0, and the neighbours are taken on the 9-bit code with
       carry and saturation.
     - trim bench (benches/trim_search.ngs), and the logic bench's case with a
       4.5% coarse step and a 0.43% fine step (benches/logic.py). Run in CI.
   * - 3
     - The MIM's edge growth moves a small unit twice as much as a large plate,
       and the off switch's junction takes more, so the step falls below 0.4%
       at ff.
     - serious
     - The node's fixed MIM is 50 plates of the bank's own 1.1 um unit cell;
       the step is 0.63% at tt and 0.74% at ss with the switch included.
     - fine_step row at every corner with mismatch. Run in CI.
   * - 4
     - An NMOS pair wired onto rail-to-rail latch nodes conducts backwards
       once a node falls below its tail, so current and switching point follow
       device ratios.
     - serious
     - NMOS pair into low-threshold PMOS diode loads, mirrored into a weak
       latch and a full-swing latch, then a buffer.
     - cml2cmos bench, row converter_headroom (least drain-to-tail voltage),
       and the duty and idd rows. Run in CI.
   * - 5
     - A held imbalance decays through R_L C in about 1 ns while the bias takes
       hundreds of ns to rise, so a symmetric ring starts from round-off or
       never.
     - serious
     - Stage 1 has a hold device that takes its pair's tail while HOLD is high.
       A timer of one unit source on 206 fF releases HOLD about 500 ns after
       EN, once the mirrors conduct.
     - startup bench at every corner and both temperature ends, with the delay
       from release to the first edge. Run in CI. The planted fault
       stage_latch_diodes (latch wired as diodes) fails latch_start.
   * - 6
     - alterparam with reset reloads the deck and restarts the ring at every
       code step, about 130 core-minutes for the trim bench.
     - serious for the 30-minute aim
     - Codes are voltage sources changed with alter while one transient is
       stopped and resumed; the ring starts from a held imbalance at the
       operating point.
     - CI time in the README; each run's time is in its log.
   * - 7
     - One window counts 102.4; gating adds up to one count and a model within
       its own 1% row adds another, so window can fail while model passes.
     - moderate
     - The gate opens and closes on divided-clock edges, and the bench compares
       the count with the model's unquantized count.
     - window bench, rows window_tt and window, against the error model's
       count; model row (within 1% at every corner). Run in CI.
   * - 8
     - With EN low or a stopped ring the divided domain never clocks, the stop
       never returns and the search hangs.
     - moderate
     - A REF-domain time-out of WIN_CYCLES + 16 cycles records a count of 0.
     - tests/test_window_logic.py (the logic in d_cosim with the divided clock
       held), and the logic bench's stopped-ring case, where every window
       times out. Run in CI.
   * - 9
     - res_high_po's tc2 and its head without a temperature coefficient leave
       under 1 point of the 6% drift design figure.
     - moderate
     - The drift bench trims at 27 C and 1.8 V and measures the eight supply
       and temperature points on transistors, so no budget stands in.
     - drift row at every process corner. Run in CI.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The latch window moves with corner, so a code range that starts the
       ring at ff and 125 C and does not lock at ss and -40 C leaves too little
       coarse range for ss and ff parts.
     - serious
     - The tail current now scales as T/R from a beta multiplier on the loads'
       own material (finding 13), and the latch went to W = 64 um, L = 0.25 um
       with 360 mV of swing. With a subtracted share of 2/17 and the latch's
       fixed group at 63 units, gm_L R_L at code 0 is 1.45 at tt, 1.36 at ss
       and 1.46 at ff (development runs; 1.27 at ss with the share of 4/17
       tried before, doc/attempts.rst). The share window is 0.375 to 0.560.
     - Own rows latch_start, lockup_margin, coarse_range (at least 1.9 at
       27 C) and coarse_step (at most 4.5%) at every corner. Run in CI.
   * - 11
     - Drift of the drawn core is required but no bench measures it; the trim
       absorbs the added delay at 27 C.
     - serious
     - The core's cell entry in signoff/powtick.toml has its layout and its
       folded extraction, so every row there, drift included, runs on the
       extracted core at every corner; the core's own configuration keeps the
       core_trim row.
     - drift row on the extracted core. Run in CI.
   * - 12
     - The search's extra window can measure an already-counted neighbour and
       keep a code 0.55% off while a counted code was within 0.05%.
     - serious
     - The trim bench keeps the code with the least error over every window
       and counts only the neighbours not yet counted (code 0 is the only end
       code that can be uncounted). The search logic must do the same.
     - trim bench, and the search logic (rtl/powtick_search.sv) with the logic
       bench's case where the last fine trial is the best code. Run in CI.

Third review
------------

A third reading covered the revised plan together with the first circuit's
measured figures. Figures in this table are from development runs of the
second circuit (``signoff sim`` at one corner, one sample, not kept) unless a
row names a sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A flat reference share added to a T/R tail makes the hot corner slower
       and lowers gm_L R_L at ff and 125 C.
     - serious
     - The unit current now comes from a weak-inversion beta multiplier on
       res_high_po (I_P = n U_T ln 8 / R_B), scaled up and less a flat share
       of the reference (flat_units / 17 of the unit current at tt). With the
       new stage the frequency follows 1 / (R_L C) more than gm_P / C, so the
       share mostly moves the cold points. Drift at tt was 3.55% (125 C) with a
       share of 0.12 and 3.55% with 0.235, while the -40 C, 1.62 V point went
       from +1.58% to +1.12%. 0.235 was kept first, and then 0.12, because
       0.235 left gm_L R_L at code 0 at 1.27 at ss and -40 C (finding 14).
       doc/attempts.rst keeps the runs.
     - drift row at every corner, bias bench (bias_start, bias_loop). Run in
       CI.
   * - 14
     - At ff and 27 C coarse 16 (share 0.425) stopped after a code step, so a
       window from 0.33 leaves too little coarse range for ss and ff parts.
     - serious
     - The latch went to W = 64 um with L = 0.25 um and the loads to 360 mV
       of swing. A ladder of rings started from a latched state
       (benches/lockup.sp) found no static lock up to a share of 0.667 at tt
       and at ff at -40, 27 and 125 C, so the top of the window could rise:
       with 63 units fixed on the latch and 74 on the pair the codes run from
       0.375 to 0.560, gm_L R_L at code 0 is 1.45 at tt, 1.36 at ss and 1.46
       at ff with the subtracted share of 2/17, 256 MHz at tt falls at coarse
       14 on the extracted core, and the range at tt is 2.12 (development
       runs). The stop at 0.425 was not reproduced on the
       new latch; with the old latch and a T/R reference at ff and 27 C the
       ring also ran at codes 8 to 20 from the same start, so it was not a
       latched state of the ring. No range bit was needed.
     - lockup_margin row (at least 0.03 above code 31, every corner at both
       temperature ends, 5 samples), coarse_range at 27 C, trim27_error. Run
       in CI.
   * - 15
     - The extracted core has one MOS per drawn gate, about 1,100, which
       slows the window run and the trims several times.
     - serious
     - Grouped cascodes are single wide devices in the schematic, and the
       drawing keeps the simulated device count near the schematic's.
     - CI time and the per-bench CPU table in the README.
   * - 16
     - With the latch wired as diodes the startup bench stopped with an
       error, and its 1.4 us run could not show a legal 1.5 us start-up.
     - moderate
     - The planted fault (tests/faults/stage_latch_diodes.patch) is aimed at
       the loopgain bench's latch_start row. The startup deck ends at 0.85,
       1.0 or 1.4 us only when CLK is already steady there, and otherwise runs to
       2.5 us; a ring that never starts prints the run's length as a failing
       figure.
     - Fault stage_latch_diodes; tests/test_startup.py (stopped and late
       rings) and tests/test_startup_steady.py (the early end). Run in CI.
   * - 17
     - Grouped unit sources written with m and no mult share one mismatch
       draw, so the share's spread was about ten times too wide.
     - moderate
     - Every group of matched units carries mult equal to m (steering, bank,
       bias, converter, lock-up ladder).
     - trim, duty and lockup_margin rows with 5 samples. Run in CI.
