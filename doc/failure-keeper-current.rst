Keeper current set by the narrow keeper
=======================================

Seen in the first draft of the redrawn bank, with the keepers' bias as one
ring unit source (w = 0.42 um, l = 4 um) into a PMOS diode of six 8.4 um
fingers, 120 keeper widths. At ff and 125 C the fine sweep's FINE 0 read
302.71 MHz at 80 ns and 304.06 MHz at 250 ns, so its first step read -0.04%,
while FINE 1 and 2 had settled by 80 ns (development runs of the fine sweep at
coarse 14, not kept).

Cause. The keeper carried 63 nA at tt rather than the 10 nA that the ratio
gives, because the narrow keeper runs several times its W/L share of the
diode's current in weak inversion. At the rail a keeper is in triode with a
conductance of I/U_T, here 1.5 uS at tt and 1.8 uS at ff, against omega C of
5.0 uS for the unit at 256 MHz. With every unit off, fifteen of them load each
ring node, the ring's amplitude settles more slowly, and FINE 0 was still
moving 80 ns after the operating point. The keeper currents come from
operating points of one keeper and the diode at each corner's source current
(development runs, not kept).

Fix. The keepers' bias is its own cell (powtick_keeper): a unit source four
times as long as the ring's (l = 16 um, about 0.3 uA at tt) into ten 8.4 um
fingers. The keeper then carries 14.7 nA at tt, 25 nA at ff and 10 nA at ss,
with 0.46, 0.61 and 0.38 uS at the rail. FINE 0 at ff read 303.65 MHz at 80 ns
and 303.52 MHz at 250 ns. At ss the lower current recharges a released plate
more slowly: 800 ns after FINE 12 released bits 0 and 1 the plate sat at
1.50 V against 1.60 V in a fused part, and that code read 0.097% high there
against 0.014% at tt (the settle comparison's deck with 800 ns in place of
5 us, on the extracted core, development runs, not kept). The search counts a
16 us window after its 8 REF cycles, and the plate reaches the rail within
about the first microsecond of it.
