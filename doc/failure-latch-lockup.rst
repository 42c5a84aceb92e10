Ring locked at the top coarse codes
===================================

Seen in the sweep bench at tt with a latch share of 0.417 at code 0 and 0.546
at code 31 (latch W = 64 um, development run, not kept): the ring stopped at
code 25 with FINE 15 (share 0.521) and from code 30 with FINE 0 (share 0.542),
and stayed stopped at later codes until the share fell again. Ideal-tail runs
started from a large imbalance had kept oscillating up to a share of 0.56, so
the lock came from the code steps themselves.

Cause. Once the latch carries more than half of the tail, a fully latched
state can hold against the input pair. The near-linear oscillation and the
latched state then both exist, and a disturbance such as a code step or the
charge of the switched bank moves the ring into the latched one.

Fix. The fixed shares went to 86 units on the latch and 123 on the pair, so the
latch share runs from 0.358 at code 0 to 0.488 at code 31, and the latch went
to W = 96 um to keep code 0 running at tt. The sweep at tt then ran every code
at FINE 0 and 15 with no lock (sign-off run of commit 1377309).
