Latch start margin missed at ss with the larger subtracted share
================================================================

Seen in the unfinished ``.ci/run`` of commit 21f977a and again in a
development run of the loopgain bench: gm_L R_L at coarse code 0 was 1.27 at
ss and -40 C against the 1.3 of the latch_start row, with 1.41 at tt and 1.45
at ff.

Cause. The bias subtracts a flat share of the reference from a current that
scales as T/R. With a share of 4/17 the subtraction takes a larger part of the
smaller cold current, so at -40 C the tail, the swing and gm_L all fall below
their T/R values, and code 0 (the weakest latch share, 0.363) loses its margin.

Fix. The share went back to 2/17 (out_units 19, flat_units 2, the same
1.18 uA unit at tt), and two unit sources moved from the pair's fixed group to
the latch's (63 and 74, so code 0 sits at a share of 0.375 and code 31 at
0.560). gm_L R_L at code 0 is now 1.45 at tt, 1.36 at ss and 1.46 at ff
(.ci/run of 4daf443, schematic stage and steering). The share moves only the
cold drift points, and the drift stays within 3.67 to 4.17%. doc/attempts.rst
keeps the attempts.
