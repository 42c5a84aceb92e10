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

Review of the drawn circuit
---------------------------

The drawn core, its extraction, the benches and the records of the fine sweep
and the production trim were read again, and a fresh clone was tried as a new
user would. Rows 18, 19, 21, 22 and 23 are mended by the work on the bank, the
steering and the search that follows this circuit; until then they stand on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - An off unit's bottom plate floats at a leakage-set voltage, so at ff
       and 125 C its switch conducts on each trough and one fine step is
       negative (coarse 6, FINE 13 to 15: 341.10, 337.83 and 338.80 MHz).
     - serious
     - Each off plate is held at VDD by its own keeper, a short PMOS of about
       12 nA at tt on VBK (powtick_keeper), so the switch's junction stays
       reverse-biased over the whole swing (row 28).
     - fine_step row at tt, ss and ff with mismatch (CI 58fbaa1), and the
       trim bench's printed off_plate_v at each corner (ss at -40 C, ff at
       125 C). Every step is positive.
   * - 19
     - The drawing runs the plate lines of different bits side by side (3.4 fF
       from B2 to B3), so single steps fall from about 0.75% at FINE 0 to
       0.33% at FINE 15 on the extracted core.
     - serious
     - The bank is redrawn as one row of unit cells, each with its own plate
       line, switch and keeper and a VSS shield between every two lines; no
       bit buses remain on the plate side. The largest coupling between two
       plates of different bits is 0.092 fF
       (doc/failure-bank-plate-coupling.rst).
     - fine_step row on the extracted core (CI 58fbaa1) and ``make
       fine-sweep`` (runs/fine/fine_sweep.txt).
   * - 20
     - The fine_step row took the mean step over the range, which met 0.4 to
       0.8% while single steps ran from 0.27% to 1.36%.
     - serious
     - The trim bench reads every fine code at the trimmed coarse code and
       prints each of the fifteen single steps under ``fine_step_pct``, which
       the fine_step row reads value by value.
     - fine_step row at tt, ss and ff with 5 samples, in CI 58fbaa1.
   * - 21
     - The search was proven only on the model's smooth tables, and no
       production trim at 160-cycle windows had finished.
     - serious
     - The logic bench is to run parts built from the extracted core's own
       code tables with the window's quantisation, and the production trim is
       to be run to the end at its defaults.
     - table_trim_error row: the logic bench runs the RTL on 48 parts
       scaled from the extracted core's code tables at tt, ss and ff
       (``make code-tables``, runs/tables, tests/cases), with the window's
       count quantisation, in CI 58fbaa1. The production trim is later work.
   * - 22
     - The switches of coarse bits 3 and 4 are as small as bit 0's but carry
       8 and 16 units, so the bit-4 cascode sits near triode at ss, -40 C and
       1.62 V.
     - moderate
     - Switch widths are to scale with their units, with the bit-4 cascode's
       drain margin printed as its own row.
     - Switches scale with their units. The cascode_margin row
       (steer_margin bench) prints the bit-4 cascode's margin at ss, -40 C
       and 1.62 V; it stays pending, because VBC from the bias leaves the
       cascode at its vdsat there (pending rows cascode_margin and
       steer_bit4_switch). coarse_step row in CI 58fbaa1.
   * - 23
     - Nothing read duty after a 27 C trim over supply and temperature, and
       the converter bench was driven by an ideal sine larger than the ring's
       cold swing.
     - moderate
     - The drift bench is to print the duty at each of its eight points as
       its own row, and the converter bench is to be driven with the ring's
       swing at code 31 and -40 C.
     - drift_duty row (the duty at each of the drift bench's eight points,
       every corner) and the cml2cmos bench driven with 184 mV peak to peak
       on each side, the ring's least swing, in CI 58fbaa1. converter_idd
       stands pending at that swing.
   * - 24
     - ``make sim`` stopped at once on a fresh clone, because the extracted
       core exists only after ``make layout``, and it failed at ff for the
       800 uA row, which holds at tt only.
     - moderate
     - ``make sim`` and ``make sweep`` draw and extract the core when it is
       missing or older than its sources. ``make sim`` prints a summary and
       fails only when the simulation fails.
     - tests/test_make_targets.py (``make -n sim`` on a clean copy of the
       tree) and tests/test_spice_and_args.py (the summary). Run in CI.
   * - 25
     - The bias's mirrors were 1 um2 units in moderate inversion, so the
       ring's current had a sigma of 9.4% at tt (bias_op bench, 30 samples),
       a spread of several coarse codes.
     - serious
     - Every copy in the current path is sized from the kit's slopes: the
       multiplier's pair as four groups in series against four in parallel,
       the PMOS copies in strong inversion, the VBN diode and the flat share
       as stacks of four unit sources, R_B of twenty segments
       (doc/failure-bias-mirror-mismatch.rst).
     - bias_spread row (at most 1.5%, 30 samples at tt, ss and ff),
       range_fast_end and range_slow_end rows (3 sigma of 30 samples), and
       the 30-sample trim record of ``make montecarlo``. Run in CI; the
       record is in runs/montecarlo.
   * - 26
     - The model's population drew no shift common to every unit, so its
       yield left out the largest mismatch term.
     - moderate
     - The model bench samples 24 biases, each with its own steering block,
       and the population draws one current factor per part, carried into
       frequency by the fitted gain exponent. The population prints its
       untrimmed spread at code 16,0 beside the transistors' from the
       30-sample trim record.
     - tests/test_model.py; ``make params`` and ``make population``.
   * - 27
     - The standby current was read 30 to 60 ns into a run that starts from
       an operating point with EN low, while the converter's self-bias and
       the bias's timers settle on that scale or slower.
     - moderate
     - The standby bench lets EN fall on a running macro and reads the
       current once every node has settled.
     - standby row (at most 0.1 uA at tt, 30 samples), printed at ss and ff.
       Run in CI.

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A PMOS pull-up held on by its bit has an admittance of about 8 uS at
       256 MHz whatever its length, so an off bit-0 unit would keep about
       2.1 fF on the node.
     - serious
     - The keeper is to be set by two numbers: an admittance at 256 MHz of at
       most a tenth of omega C of the plate, and a DC current above the off
       switch's leakage at ff and 125 C.
     - Later work on the bank; fine_step row and the off plate's printed
       voltage.
   * - 29
     - In weak inversion the kit's voff mismatch adds to vth0's, so the
       multiplier's pair alone moved I_P by 3.7% at 27 C and 4.7% at -40 C.
     - serious
     - K = 16 from four groups in series against four in parallel, equal
       areas of 960 um2, budgeted with both slopes: 0.35 mV, about 0.5% of
       I_P at -40 C.
     - bias_spread, range_fast_end and range_slow_end rows. Run in CI.
   * - 30
     - Large gates on VP slow the multiplier's start, and boost copies that
       follow the matched unit would add several pF.
     - serious
     - Only the copies that set the ring's current are large. The boost and
       cascode-gate copies are l = 2 um devices of the unit's W/L, and the
       kicker was widened to charge the 16 pF on VA within about 0.2 us.
     - bias_start (0.58 to 1.10 us) and startup (0.45 to 1.05 us) rows at
       every corner and both temperatures, CI 0ee3c4c. Run in CI.
   * - 31
     - With the kit's MIM mismatch the 7-to-8 step spreads about 19% at
       3 sigma over four banks, so every step fits 0.4 to 0.8% only for a tt
       first step of 0.60 to 0.63%.
     - serious
     - The unit is to be built for the step's window (the tt step near
       0.61%, every added fF counted). Larger plates in series were dropped
       (35), and the 2.6% comes from the kit's per-device MIM model, while
       the models that the sign-off simulates draw 0.38% a unit (33).
     - Later work on the bank; fine_step row.
   * - 32
     - Thirty samples of the range, bias and standby benches with a trim
       bench that reads every fine code add 135 to 185 CPU-minutes.
     - moderate
     - The bias's spread comes from operating points, each range end is
       sampled only at the corner where it binds on a 120 ns bench, and the
       standby run lets the ring die and the timestep grow.
     - CI time in the README's table.

Review of the matched bias
--------------------------

The cells, benches and records as they stood after the bias was matched, and
the plan for the bank, were read against the kit's model files. The matched
bias itself held on reading.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Read from the kit's per-device model files, cap_mim_m3_1 divides its
       mismatch by mf and never reads mult, so a group of eight MIM units
       written m=8 mult=8 would draw one unit's 2.6% for its whole value.
     - serious in those files; does not hold for the models that the
       sign-off simulates
     - No change of key. signoff supplies the kit's combined continuous
       models, in which cap_mim_m3_1 declares mult and divides its draw of
       0.47% um by sqrt(wc lc mult), 0.38% for the 1.1 um unit. Written with
       mf, a group would keep one unit's draw there. The fold keeps m and
       mult on every group, refuses a line with mf, and states beside the
       fold which key each model reads. doc/failure-mim-group-mismatch.rst
       has both model sets.
     - tests/test_fold.py (groups of MIM and MOS units fold to m and mult;
       mf fails). ``make mim-group``: a unit 0.430% and a group of eight
       0.135% sigma over mean, 30 samples at tt (runs/mim/mim_group.txt).
   * - 34
     - The trim bench read each fine code 20 ns after setting it on the
       running ring, before a released plate settles, so steps that release
       bits read high and a negative step followed a large one (sample 24 at
       tt: 1.325% and -0.188% at coarse 14, FINE 10 to 12).
     - serious
     - The trim bench reads every FINE code at the kept coarse code, and with
       it the kept code's error, duty and current, each from a run of its own
       from the operating point with the code in place, eight periods from
       80 ns. The drift bench's 27 C trim and the core's trim are judged by
       the same reading, and the fine sweep uses it for every code. The
       search keeps its short windows.
     - trim_error, duty, fine_step and trim27_error rows, core_trim_error,
       in CI 61d2fec. The three readings of three codes are in
       doc/failure-fine-code-reading.rst (``make settle-compare``).
   * - 35
     - A unit of two plates in series keeps its value but loses about a
       quarter of the step to the midpoint's parasitic and the larger
       switched plate, and its midpoint has no DC path.
     - serious
     - No unit is built in series. With the combined models' MIM mismatch
       of 0.38% a unit (33), the 7-to-8 step spreads about 3% of a step at
       3 sigma over four banks, so the unit needs no larger plate for its
       mismatch.
     - Later work on the bank; fine_step row.
   * - 36
     - With the distribution's Python first on the path, ``.ci/run`` stopped
       at once, because pip refuses to install into an externally managed
       environment.
     - moderate
     - ``.ci/run`` installs numpy and pytest for whichever python3 comes
       first: with pip, or with apt-get as the distribution's packages when
       that Python is externally managed. The README's set-up says which
       Python each command uses.
     - CI 61d2fec, a ``.ci/run`` of a clean clone with /usr/bin first on
       the path and an empty HOME, 1610 s (the README's CI time).
   * - 37
     - EN low for 20 ns on a running macro leaves VA low and VP part way
       up, unseen by the kicker. CLK returns after over 6 us (development
       runs, extracted core).
     - moderate
     - The datasheet states the least EN-low time.
     - No bench.
