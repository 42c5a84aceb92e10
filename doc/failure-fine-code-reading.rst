A fine code read 20 ns after it is set
======================================

Seen in the 30-sample trim record (runs/montecarlo/20261221T192833Z.txt,
commit 396465b): sample 24 at tt gave single steps of 1.325% and -0.188% from
FINE 10 to 12 at coarse 14, and over the record the steps that release bits
(FINE 1, 3, 5 and 7 to the next code) ran above their neighbours. The macro
bench, which starts each code from its own operating point, read 242.891,
241.590 and 240.451 MHz at the same three codes of the same sample on commit
f825aa4, steps of 0.54% and 0.47%.

Cause. The trim bench let each code run for 20 ns on the running ring and then
read four periods, and its scan of every FINE code at the kept coarse code
stepped through the codes in order. A bottom plate that a code releases was
at VSS an instant before, and nothing but leakage and the swing's own
rectification moves it from there. On each trough it sits below VSS, and its
switch conducts in reverse below threshold, so the released unit reads partly
on until the plate has moved. That takes far longer than any bench runs: 5 us
after FINE 12 released bits 0 and 1 of the bank on S1P, their plates still sat
at -0.079 V and -0.073 V on average, against -0.101 V and -0.096 V when the
same code starts from its own operating point.

Three codes at coarse 14 were read three ways (``make settle-compare``,
runs/settle/settle.txt): 20 ns after the code is set on the running ring, as
the trim search does, 5 us after it is set, and from its own operating point.
The two later readings take eight periods.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - 20 ns (MHz)
     - 5 us (MHz)
     - Own operating point (MHz)
   * - no mismatch
     - 14,10
     - 243.736
     - 243.657
     - 243.659
   * - no mismatch
     - 14,11
     - 242.454
     - 242.351
     - 242.369
   * - no mismatch
     - 14,12
     - 241.400
     - 241.109
     - 241.175
   * - mismatch, seed 24
     - 14,10
     - 242.858
     - 242.814
     - 242.859
   * - mismatch, seed 24
     - 14,11
     - 241.546
     - 241.546
     - 241.504
   * - mismatch, seed 24
     - 14,12
     - 240.385
     - 240.457
     - 240.401

Without mismatch the 20 ns reading of the code that releases two bits
(14,12) is 0.12% above the 5 us one, and the own operating point agrees with
the 5 us reading within 0.03%. The mismatch run repeats the tt deck with the
header of sample 24 (seed 24) on commit 4c45aa4, whose draw need not be the
record's, because the netlist has changed since commit 396465b.
There the three readings agree within 0.03%, and the 20 ns reading gives steps
of 0.54% and 0.48% against 0.56% and 0.46% from the own operating points. The
20 ns error is therefore not a fixed property of a part: it depends on the
level at which the codes before it left each released plate, which the trim
bench's scan, following its search, had left far from this bench's.

Two further faults of the reading were found on the way (development runs of
the macro at code 14,2, 600 ns from the operating point, not kept). A single
period carries about 0.3% of the solver's own period jitter, so a reading of
four periods scatters by 0.04 to 0.05% sigma and a step between two such
readings by about 0.07%, against a window of 0.4 to 0.8%. Eight periods bring
that to 0.02%. At ss the cascode gate (VBC) is still moving after the
operating point, and the period creeps up by about 0.12% over the first 90 ns.

Note also that the held imbalance that starts every ring (S1P at VDD and S1N
0.3 V below it at the operating point) lifts stage 1's nodes away from their
running level, so the off plates of the banks on S1P and S1N start about
0.1 V below and above their DC level, while those of stage 2 start at it. A
bank with a keeper recovers from that in its own recharge time, which the
reading must then wait for.

Fix. The trim bench keeps its search on the running ring with short windows,
and then reads every FINE code at the kept coarse code from a run of its own:
the code sources are set, a new transient starts from the operating point with
EN high and the code in place, and eight periods are read from 80 ns
(benches/code_fused.ngs). The kept code's error, duty and supply current come
from its own such run. A code that does not run there reads as 0 Hz, which
fails the error, duty and fine_step rows. The drift bench judges its 27 C trim
by the same reading and drifts from it, the core's trim bench judges its
search's choice by it, and the fine sweep reads every code that way
(runs/fine/fine_sweep.txt). The trim bench took 3.4 minutes of CPU at tt
against 1.2 before (development runs).

With this reading the five samples of CI 61d2fec (a clean clone of commit 61d2fec) gave single steps
of 0.37 to 0.82% at tt, 0.44 to 0.89% at ss and 0.29 to 0.74% at ff, every one of them positive,
where the 30-sample record had read -0.19 to 1.32% at tt.
This is the reading that the redrawn bank, with a keeper on every off plate,
is to be judged by. The fine steps of the 30-sample record were read the old
way.

On the redrawn bank a step between two eight-period readings still scattered
by up to 0.18% at ff (development runs of the fine sweep at coarse 14), so the
trim bench and the fine sweep now read sixteen periods, in runs of 170 ns and
200 ns. A shorter run of 150 ns left FINE 14 and 15 unread at ss and ff, where
the sixteenth edge fell after the run's end, and those steps read as 0.
