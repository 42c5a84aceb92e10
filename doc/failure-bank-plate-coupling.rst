Fine step falls over the fine range
===================================

Seen in ``make fine-sweep`` (runs/fine/fine_sweep.txt, the extracted core of
commit cb5a99c with the rest schematic, every fine code at coarse 6, 14 and
25): a single fine step is about 0.75% at FINE 0 and about 0.4% at FINE 15. At
tt the steps run from 0.33 to 0.82%, at ss from 0.41 to 1.36% and at ff from
0.27 to 0.80% (0.96% and -0.29% next to each other at ff, coarse 6, where the
floating plates drift). The fine_step row is a mean over the range (0.42 to
0.73% in these runs) and does not see this.

Cause. The drawn bank's bottom plates couple to each other. Magic puts 3.4 fF
between B2 and B3 of one bank, 1.9 fF between B1 and B3, 1.1 fF between B1 and
B2 and 0.9 fF between B0 and B2, against about 1 fF a unit from each plate to
ground and 2.4 fF for the unit itself. Where in the drawing these couplings
arise was not traced in full. A trial drawing with the four bit buses under
the switches three times as far apart (development extraction, not kept)
lowered B2 to B3 only from 3.4 to 2.9 fF and left B1 to B3 at 1.9 fF. The
pairs scale with the number of plates of the two bits that sit one above the
other in a column, where each column's second-metal lines pass under the
plates of the rows above their own. With a bit off, its plate
floats on those couplings, and every
other bit that is switched on grounds part of them. The off units therefore
keep more of their capacitance on the node as the code rises, and each further
step adds less. Two development runs at tt (not kept) separate the bank from
the ring:

- The same fine sweep on the schematic (``signoff sim runs/fine/fine.toml
  fine_sweep --corner tt --schematic``) gives steps of 0.55 to 0.89% with no
  trend, and f(0)/f(x) - 1 grows by 0.73 to 0.79% a unit from 1 to 15 units.
- The extracted ring at coarse 14, FINE 0, with an ideal capacitor of 0 to 33 fF
  added to each of the four ring nodes in 16 steps, gives f(0)/f - 1 of 0.540
  to 0.565% for each 2.2 fF. The ring itself is linear in its node capacitance.

Fix, not made yet. Find the couplings in the extracted netlist by drawing
trial banks, then route each bottom plate clear of the other bits' plates and
lines and keep VSS between the bits' buses, so that a plate couples to ground
rather than to another plate. An off plate then keeps a fixed share of
its unit whatever the code, and the steps fall only as 1/C, about 10% over the
range. Until then the finding stays on the pending list (fine_step_nonuniform).
The model follows the measured bend with its fine_bend parameter, so the model
row and the window row are not affected.
