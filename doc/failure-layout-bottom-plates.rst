Drawn banks halved the fine step
================================

Seen in the first extracted trim run of the drawn core (trim bench at tt, no
mismatch, the core extracted by Magic and folded, everything else schematic;
a development run, not kept): the search ended at coarse 5, fine 1 with an
error of 0.10%, but the fine step was 0.35% against 0.65% on the schematic.

Cause. The first bank drawing put its switched units in the middle of a 7 x 11
array and routed each bottom plate on a second-metal track down its column,
then along first-metal buses to the four switches at the side of the array.
Every micrometre of such a line carries about 0.08 fF to the substrate and to
the fixed units' plates and tracks beside it, so Magic found 3.5 fF from B0 to
ground for its single 3.1 fF unit, and 2.0 to 2.5 fF a unit for B1 to B3. With
the switch off, that capacitance sits in series with the unit and keeps about
half of it on the node. The schematic counts only the switch's junction, about
0.4 fF.

Fix. The bank now has five rows. The switched block takes the middle three
rows of the five middle columns, and the four switches sit under the gaps
between those columns, right below the array. Each column of the block has one
line for its two outer rows and one for its middle row, and the fixed units
above the block connect upwards, so that no fixed unit's line runs under a
switched unit. Magic now finds 1.0, 1.0, 0.9 and 0.8 fF a unit from B0 to B3
to ground. An AC run of the extracted bank alone at 100 MHz gives 2.42 fF a
step between codes 0 and 15, against 2.77 fF for the schematic bank; the single
steps range from 1.7 to 3.3 fF because the bottom plates also couple to each
other, and every step is positive. The extracted trim run at tt (development
run, not kept) now ends at coarse 9, fine 1 with an error of 0.18% and a fine
step of 0.48%.

What remains. Each ring node also carries about 65 fF of drawn wiring that the
schematic's 8 fF estimate left out, so the extracted ring is slower at every
code. At tt the trim lands at coarse 9 where a schematic run of the same bench
lands at coarse 15, and the step stays below the schematic's 0.65%. The same
extracted trim at ff ends at coarse 19, fine 1 with a fine step of 0.42%, and
at ss no code reaches 256 MHz (239 MHz at code 0,0, an error of 6.5%). These
are development runs without mismatch, not kept.

Fewer fixed units bring the frequency and the step back, which is a change of
the schematic. With 42 fixed units in place of 60 (the schematic and the
drawing changed together in a trial, not kept), the extracted trims end at
coarse 16, 4 and 25 at tt, ss and ff, with errors of 0.15, 0.20 and 0.23% and
fine steps of 0.57, 0.62 and 0.49%.
