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

Fix. The bank was redrawn so that no plate line passes another bit's plate.
Every switched unit has its own bottom plate, its own switch and its own
keeper, and all fifteen sit in one row at the bottom of the bank (bits 3, 2, 3,
1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3 from left to right). Each plate's line drops
straight from the plate through its keeper's drain to its switch's drain, with
a VSS shield on second metal between every two lines, so every unit sees the
same wiring. There are no bit buses on the plate side any more: the bits meet
only at the switches' gates (F0 to F3). The fixed units share one sheet of
third metal above the switched row, tied to VSS down both sides of the bank,
clear of the switched plates.

From the extraction of the redrawn core (``make layout-netlist``,
build/extracted/powtick_core.folded.spice), each switched plate carries 1.330
to 1.336 fF of wiring, and the largest capacitance between two plates of
different bits is 0.092 fF, between neighbours in the row. Summed over one
bank, bit 3's plates couple to bit 2's by 0.73 fF, to bit 1's by 0.37 fF and to
bit 0's by 0.18 fF, against 3.4, 1.9 and 0.9 fF (B0 to B2) before. A
neighbour's coupling acts as part of a plate's capacitance to ground whenever
one of the two is on and the other off, so it moves a step by at most about
2% of a unit.

With the redrawn bank (and its keepers, fixed MIM of 27 units) the fine sweep
of coarse 14, each code from its own operating point (development runs on
the bank's changes uncommitted on 61d2fec, not kept) fell from about 0.60 to
0.52% at tt, 0.75 to 0.65% at ss and 0.48 to 0.42% at ff, where 1/C alone takes
about 8% off. Neighbouring steps scatter by up to 0.18% at ff (0.544% next to
0.367%), the size of the reading's own scatter of about 0.05% a reading with
eight periods at 50 ps steps; the two were not separated.
