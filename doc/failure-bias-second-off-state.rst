Bias stayed off after a slow supply ramp at ss and -40 C
=========================================================

Seen in the supply-ramp run of the bias bench on a development version of the
beta-multiplier bias (not kept), at ss, 1.62 V and -40 C. The supply reached
its value after 100 us with every node starting at zero, and the unit current
stayed at zero to the end of the run, so startup_us read 104 us. The start from
EN was normal at the same corner, and the other corners started during the
ramp.

Cause. The gate of the PMOS cascodes (VPC) came from a copy of M1 on VA into a
low-threshold PMOS diode. On the slow ramp VP stayed low while VA stayed at
zero, so the VPC diode carried no current and VPC rose with the supply. The
cascodes were off and no current reached either branch of the loop. The
start-up sense device, an uncascoded PMOS on VP, saw VP low and took the loop
for running, so SD rose and the kicker turned off before the loop had started.
This is a second off state, and the kicker only detects the usual one with VP
high and VA low.

Fix. VPC now comes from the reference (an NMOS unit on IREF into the same
diode), as VNC already did, so both cascode gates are valid as soon as the
reference flows. Once EN has been low long enough for VP to reach VDD, the
only off state left is the one with VP high, which the kicker detects. A short
EN-low pulse on a running bias pulls VA down while XPOFF lifts VP only part of
the way, and the kicker does not detect that state. The Powtick datasheet
gives the least EN-low time under Operating conditions. The supply-ramp run
now settles before the end of the ramp at every corner and at both ends of
temperature (bias_start row).
