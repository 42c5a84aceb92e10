Ring current set by the bias's mismatch
=======================================

Seen in the bias_op bench (the bias with both steering blocks as its load,
30 mismatch samples at the operating point): the unit current that sets the
ring's frequency had a sigma over mean of 9.4% at tt, on the bias of commit
f4d4622. That is a spread of several coarse codes, and at ss, where 256 MHz
fell at coarse 1 to 5, little of the range was left for a slow sample.

Cause. Every copy between the beta multiplier and the unit sources was small.
The PMOS mirrors were 1 um2 units in moderate inversion (P1 and P2 of four, the
output copy of 19), the NMOS diode that sets VBN was nine unit sources
(15 um2) against the 564 um2 of the ring's units, and R_B was fourteen
segments. The multiplier's own pair (10 and 80 um2) sits in weak inversion,
where the kit's voff mismatch (7 mV um) acts as a threshold shift beside
vth0's, and moved I_P by about 3.7% at 27 C on its own.

Fix. Each copy in the current path was sized from the kit's slopes, with the
arithmetic beside the devices in the bias cell:

- M1 as four groups in series and M2 as four in parallel, so K = 16 with
  equal areas (960 um2 each), and I_P raised to 8.9 uA so that both stay weak.
- P1, P2 and the output copy in strong inversion (w = 2.8 um, l = 6.8 um
  units, 152 and 190 um2).
- The VBN diode and the flat share as stacks of four unit sources in series,
  which gives sixteen times the area for the same current.
- R_B as twenty segments, ten in series of two.

The first cut of this fix left 1.39% at ss: the PMOS copies and R_B (then
five segments, which the kit draws 0.85% on) were the largest terms, found
by enlarging one group at a time with the same seeds. The larger gates also
slowed the bias's start from 0.4 to 2.9 us, because the kicker (w = 0.42 um,
l = 2 um) took a microsecond to charge the 16 pF on VA. A kicker of
w = 2 um, l = 0.5 um and boost copies of l = 2 um brought it to 0.60 to
1.09 us.

A kicker three times wider again released HOLD about 0.1 us earlier at ss and
-40 C, but its overshoot made the unit current settle later at ff (1.00 us
against 0.73 us at -40 C), so it was not kept.

With the fix the spread was 0.77% at tt, 0.95% at ss and 0.62% at ff in
development runs (bias_op bench, 30 samples each). The devices that hold the
bias's nodes with EN low (doc/failure-standby-floating-nodes.rst) move every
later draw of the same seeds, and CI 0ee3c4c gave 0.99%, 1.17% and 0.83%,
against the bias_spread row's 1.5%. The unit current moved by less than 3% at
each corner.
