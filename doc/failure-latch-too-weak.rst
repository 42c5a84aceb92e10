Ring did not oscillate below a latch share of 0.45
==================================================

Seen in the first sizing runs of the stage at tt with ideal tail currents
(not kept): a 2 x 150 uA ring with a W = 8 um, L = 0.18 um latch and 1.8 kOhm
loads only rang down for latch shares of 0.2 to 0.45, and at 125 C it needed
0.5 or more.

Cause. The latch ran in moderate inversion (gm/I_D near 12 per volt at 30 uA),
so gm_L R_L stayed below 1 and the two single-pole stages had no negative
conductance to grow from. With 270 mV of swing the pair's gain was also under
1, so the ring is a near-linear oscillator whose frequency follows gm_P / C
rather than the R_L C of a switching ring.

Fix. The latch went to W = 64 um, L = 0.15 um (gm/I_D near 18 per volt), the
loads to 2.0 kOhm (300 mV swing) and the pair to W = 40 um, which started the
ring from a latch share of about 0.38 at tt. The latch later went to W = 96 um
when the top of the code range had to come down (see the note on lock-up).
gm_L R_L at code 0 is now 1.03 at tt, 1.32 at ss and 0.76 at ff and 125 C
(loopgain bench, sign-off run of commit 5471889), so the row latch_start stays
open and the ring does not start at the low codes at ff.
