Development notes
=================

These notes keep the history of the design's figures and of the CI time, which the README no longer
carries. Each figure names the run that made it.

The second circuit against the plan
-----------------------------------

The figures of CI 37926d2 and CI 4daf443 (the README of commit f4d4622 names both runs) said
this about the plan:

- The beta-multiplier bias holds gm_L R_L at code 0 between 1.36 (ss, -40 C) and 1.46 (ff, 125 C),
  against 0.76 to 1.32 with the fixed tail of the first circuit, so the ring runs at every code and
  corner. The subtracted share went back to 2/17 and two units moved to the latch's fixed group,
  because 4/17 left 1.27 at ss (doc/attempts.rst).
- No static lock-up was found up to a latch share of 0.667 at tt and ff, so the share window runs
  from 0.375 to 0.560. The coarse range is 2.07 to 2.15 at 27 C, and 256 MHz falls at coarse 13 to
  15 at tt, in the lower half of the codes.
- The subtracted share moved the cold drift points only. The hot point is set mostly by the load
  resistors' tempco.
- The AC-coupled, self-biased converter holds its own duty within 0.8% of 50% with mismatch. At CLK
  the worst sample is 48.16% (ss, sample 3), which misses the stretch limit.
- The stretch limit of 4% on drift is missed at ff by 0.17.

CI time before the bias was matched
-----------------------------------

``.ci/run`` checks the tools, installs numpy and pytest where they are missing, and runs ``make test``:
the drawn core is drawn, extracted and folded, then ``signoff run`` on both configurations and the
project's tests run side by side. The table gives the wall time of each run in two ``.ci/run``s on a
clean clone, where signoff ran at most eight single-threaded runs at once on 8 cores, so each is
close to that run's CPU time. In CI 4daf443 nothing else ran on the machine. CI dc6866b, the first
with ``xtrtol=7`` in the window bench, ran beside one production trim (one more single-threaded
process).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes per run, CI 4daf443
     - Minutes per run, CI dc6866b
     - Minutes in all, CI dc6866b
   * - window
     - 3
     - 10.6 to 15.3
     - 13.3 to 14.6
     - 42
   * - trim
     - 15 (3 corners, 5 samples)
     - 1.9 to 3.1
     - 2.9 to 4.2
     - 53
   * - startup
     - 6 (3 corners, 2 temperatures)
     - 4.2 to 5.4
     - 7.7 to 9.2
     - 52
   * - model
     - 3
     - 5.0 to 6.0
     - 8.0 to 9.3
     - 26
   * - drift
     - 3
     - 4.9 to 5.5
     - 8.9 to 9.4
     - 27
   * - cml2cmos
     - 18
     - 0.7 to 1.1
     - 0.8 to 1.3
     - 20
   * - sweep (FINE 0)
     - 3
     - 3.2 to 3.8
     - 5.0 to 5.7
     - 16
   * - lockup
     - 30 (3 corners, 2 temperatures, 5 samples)
     - 0.2 to 0.4
     - 0.4 to 0.5
     - 13
   * - flow (up to 4 cores)
     - 1
     - 5.9
     - 8.2
     - 8
   * - bias, range, macro, loopgain, logic
     - 14
     - under 0.8
     - under 1.5
     - 11

CI 4daf443 took 34 minutes: 26 for the rows and 8 for the faults, about 190 CPU-minutes for the
rows and 20 for the planted faults. CI dc6866b took 46 minutes: 34 for the rows and 12 for the
faults. Its benches that simulate the same as in 4daf443 (trim, drift, startup, model, sweep) ran
1.4 to 1.8 times as long, so the machine gave each run less in that run, beyond the one extra
process. The window bench ran 0.95 to 1.25 times as long, which is the share that ``xtrtol=7`` took
off it. Neither run is at or under the 30-minute aim. The benches that set the wall
time are the window bench, which signoff starts only after the trim, drift, startup, bias and macro
rows because it starts benches in the order of the locked rows, and then the planted fault
steer_bits_swapped, which redraws and extracts the core and reruns the model bench at the three
corners. The ``.ci/run`` of commit d7b3298 took 39 minutes and that of 872ec4c 38 minutes, with the
benches of 4daf443.

Co-simulation with Icarus
-------------------------

In the window bench, the counter, window and synchronisers run in ngspice through d_cosim with Icarus,
and the clock gate and prescaler run as transistors inside the macro. The model's count comes from the
error model's nominal part of the corner (powtick/params.csv) at the corner's temperature and supply
and the window's code 16,8. When ngspice rejects an analog step
after Icarus has already advanced, the shim prints "Error: time reversal (...) in Icarus Shim VPI!"
and the run goes on with the logic at most that step (a few ps) ahead. The bench counts these lines
and prints them as ``shim_time_reversals``; any other error line still voids the run.

ngspice lowers its truncation-error tolerance trtol from 7 to 1 when a circuit holds XSPICE devices,
which the bridges and d_cosim are. The window and production trim decks set ``xtrtol=7``, the value
that every other bench runs with, in powtick/macro.py. In development runs at tt (not kept) the
window took 329 s against 600 s and counted the same 94, with its divided clock 0.011% apart. Every
bench keeps a 50 ps step limit: a 600 ns run of the macro with the schematic core moved by 0.013%
at half that step and by -0.21% at four times it.

Production trim runs stopped at the default window
--------------------------------------------------

Two runs at the default settings were
stopped:

- runs/trim/tt_fref10MHz_win160_20261221T113253Z.txt: ended after 15 minutes, before its first
  window, to flush the logic's lines as they are printed (a stopped run had lost them).
- runs/trim/tt_fref10MHz_win160_20261221T114811Z.txt: ended after its first window (5427 s of CPU),
  when the CI run of the last commit had to start. That window counted 992 at code 256 (coarse 16,
  FINE 0) at 17.7 us, 248.0 MHz, against 990.6 (247.66 MHz) from the model's tt part.

Both were ended by stopping their ngspice process, so the records say "failed" with "ngspice exited
-15".
