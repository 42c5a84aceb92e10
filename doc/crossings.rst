Crossings
=========

The sign-off corners lie on one diagonal. ss is slow, cold and at 1.62 V with
high resistors and capacitors, and ff is fast, hot and at 1.98 V with low ones.
Before the corners count as closed, the specification asks for each block's
shortest bench to be run once at the crossings that the ranges allow. Slow and
cold is the ss corner itself, so we added the points below and ran them once,
outside CI, on the schematic and without mismatch.

=========== ======= ====== =========== =================== ====================================
Point       Process Supply Temperature Resistor, capacitor Purpose
=========== ======= ====== =========== =================== ====================================
ff_hot_low  ff      1.62 V 125 C       low, low            fast and hot at low supply
ff_rc_high  ff      1.98 V 125 C       high, high          passives against the transistors
ss_rc_low   ss      1.62 V -40 C       low, low            passives against the transistors
ss at 125 C ss      1.62 V 125 C       high, high          slow and hot, the slowest frequency
ff at -40 C ff      1.98 V -40 C       low, low            fast and cold, the fastest frequency
=========== ======= ====== =========== =================== ====================================

The first three are corners of the crossings configuration, which includes the
sign-off configuration and adds nothing else. The last two are the sign-off
corners moved with ``--at temp=``. Rows that hold at both ends of temperature
(bias_start, bias_loop, startup) run at -40 and 125 C at every crossing, as the
row asks, so the hot crossings are also seen cold and ss_rc_low is also seen
hot. The lock-up row is left out of a run without samples, so its two
temperatures are given on the command line. The coarse_range row holds at
27 C, so the range bench runs the crossings at 27 C and again at their own
temperature.

Running
-------

``make crossings`` runs ``runs/crossings/run.sh``, which calls
``signoff sim runs/crossings/crossings.toml BENCH ... --samples 0 -j 2`` for
each point and each bench, the converter last. For every bench it writes
``runs/crossings/BENCH.txt`` with each command, the ``git hash-object`` of every
file under ``cells/`` taken just before that command, the figures that the
bench printed, the verdict of each row and the exit status. A missed row exits
with 1 and stays on the record, so the target fails while any row is missed.
It took about 1 h 40 min of wall time with two ngspice processes.

The converter and the ring core were being changed while the crossings ran, so
the runs saw these versions of the cells:

============================ ======================================== ====================================================
File                         git hash-object                          Runs
============================ ======================================== ====================================================
cells/powtick.spice          ca43f101d16fa866667eca9bf9d55c26c29bcf62 every run
cells/powtick_bias.spice     5047a093ffbe19abba38a7d5a5ff8b8990af3933 every run
cells/powtick_stage.spice    6f63580e3266e3eb51e21e4dd463f9839d2daa01 every run
cells/powtick_steer.spice    973b7ad264f3b636a484dee6a88986d16bef4e81 every run
cells/powtick_core.spice     659b8eab01d859fcca3d44c908bd59222684346e bias, loopgain, lockup, range, trim, startup
cells/powtick_capbank.spice  4157573728cd52e7ddd8c8cd9a1f388f4e2c5208 bias, loopgain, lockup, range, trim, startup
cells/powtick_cml2cmos.spice 37a5fbdc8fa27032a2d3156469a4e3b9ac2a5029 bias, loopgain, lockup, range at the three crossings
cells/powtick_cml2cmos.spice 8c3aaf707a66c0992eacb31939cb0daf76ff36e2 range at ss 125 C and ff -40 C, trim, startup
cells/powtick_cml2cmos.spice 1e01839b14694e644dada87ae777b6bca2aa842d cml2cmos
============================ ======================================== ====================================================

The converter bench does not use the core or the bank, which had changed to
3d21d866 and 0c300a42 during its runs. Every run simulated the schematic.

Bias
----

Bias bench. Start-up is the later of the supply ramp and EN, loop gain is the
largest magnitude of the beta multiplier's loop gain, and the unit current is
reported.

========== =========== ============= =========== ================= ======
Point      Temperature Start-up (us) Loop gain   Unit current (uA) Result
========== =========== ============= =========== ================= ======
Limit                  at most 2     at most 0.8
ff_hot_low -40 C       0.374         0.353       1.13              met
ff_hot_low 125 C       0.402         0.340       1.71              met
ff_rc_high -40 C       0.477         0.353       0.77              met
ff_rc_high 125 C       0.434         0.340       1.25              met
ss_rc_low  -40 C       0.370         0.355       1.18              met
ss_rc_low  125 C       0.453         0.342       1.71              met
ss         125 C       0.457         0.341       1.26              met
ff         -40 C       0.326         0.354       1.14              met
========== =========== ============= =========== ================= ======

The bias starts and stays stable at every point. The unit current spans
0.77 uA (ff_rc_high at -40 C) to 1.71 uA (the low-resistor crossings at
125 C), 2.2:1.

Stage and steering
------------------

Loop-gain bench, at each point's own temperature. The row latch_start judges
gm_L R_L at code 0, and nolatch_stable the open ring's gain where its phase has
turned 180 degrees with the latch removed.

========== =========== ================ ======= ======= ============== ======
Point      Temperature gm_L R_L, code 0 Code 16 Code 31 Gain, no latch Result
========== =========== ================ ======= ======= ============== ======
Limit                  at least 1.3                     at most 1
ff_hot_low 125 C       1.416            1.764   2.082   0.089          met
ff_rc_high 125 C       1.425            1.782   2.110   0.066          met
ss_rc_low  -40 C       1.358            1.678   1.972   0.085          met
ss         125 C       1.413            1.753   2.072   0.063          met
ff         -40 C       1.362            1.689   1.988   0.089          met
========== =========== ================ ======= ======= ============== ======

Lock-up bench. Its ladder moves 6, 10, 14 and 20 of the 168 unit sources from
the pairs to the latches above code 31 at FINE 15, and every rung of it ran at
every point. The margin is therefore at least the top rung, 20/168 = 0.119,
and the bench cannot show how much more there is. The single-ended swing at
code 31 is reported.

========== =========== ============== =================== ======
Point      Temperature Lock-up margin Swing, code 31 (mV) Result
========== =========== ============== =================== ======
Limit                  at least 0.03
ff_hot_low -40 C       0.119          194                 met
ff_hot_low 125 C       0.119          316                 met
ff_rc_high -40 C       0.119          174                 met
ff_rc_high 125 C       0.119          312                 met
ss_rc_low  -40 C       0.119          193                 met
ss_rc_low  125 C       0.119          317                 met
ss         125 C       0.119          310                 met
ff         -40 C       0.119          197                 met
========== =========== ============== =================== ======

Note that the converter bench drives its input with 340 mV at 27 C scaled by
absolute temperature, about 264 mV at -40 C, while the ring swings 174 to
197 mV at code 31 there.

Frequency range
---------------

Range bench on the whole macro: the frequency at code 0,0 and at code 31,15,
each counted over four periods in a 40 ns window after 20 ns of settling. The
row coarse_range holds at 27 C. The other temperatures are reported against the
same limit.

========== =========== ============== ================ ============ ==============
Point      Temperature Code 0,0 (MHz) Code 31,15 (MHz) Coarse range Result
========== =========== ============== ================ ============ ==============
Limit                                                  at least 1.9
ff_hot_low 27 C        446.18         198.69           2.246        met
ff_rc_high 27 C        270.31         113.82           2.375        met
ss_rc_low  27 C        455.02         211.01           2.156        met
ff_hot_low 125 C       427.09         190.74           2.239        met
ff_rc_high 125 C       262.62         0 (see below)    0            missed (bench)
ss_rc_low  -40 C       455.49         220.21           2.068        met
ss         125 C       264.35         0 (see below)    0            missed (bench)
ff         -40 C       442.79         202.33           2.189        met
========== =========== ============== ================ ============ ==============

Both misses come from the bench's window, not from the ring. The fifth rising
edge must fall inside the 40 ns window, so the bench reads 0 Hz somewhere
between 100 and 125 MHz, depending on where the first edge falls. We reran
both points once with the same deck and netlist and a 120 ns window, stepping
from code 0,0 to 31,15, then to 31,0 and back to 31,15. The ring ran at every
step:

========== =========== ================ =============== ============
Point      Temperature Code 31,15 (MHz) Code 31,0 (MHz) Coarse range
========== =========== ================ =============== ============
ff_rc_high 125 C       108.17, 108.16   121.64          2.43
ss         125 C       112.96, 112.98   126.88          2.34
========== =========== ================ =============== ============

These two reruns are not part of ``make crossings``, and their figures are not
in its record.

At the fast end, ff_rc_high reaches only 270.3 MHz at code 0,0 at 27 C and
262.6 MHz at 125 C, and ss reaches 264.4 MHz at 125 C. That is 5.6%, 2.6% and
3.3% above 256 MHz before mismatch.

Capacitor bank and search
-------------------------

Trim bench on the whole macro, the search at each point's own supply and
temperature, one run without mismatch. The rows trim_error, fine_step and duty
hold with five mismatch samples, which were not run here.

========== =========== ========= ====== =========== ============= ======== ======
Point      Temperature Kept code MHz    Error (%)   Fine step (%) Duty (%) Result
========== =========== ========= ====== =========== ============= ======== ======
Limit                                   at most 0.5 0.4 to 0.8    47 to 53
ff_hot_low 125 C       23,1      256.20 0.087       0.551         50.30    met
ff_rc_high 125 C       1,0       256.87 0.275       0.709         50.15    met
ss_rc_low  -40 C       28,2      256.17 0.078       0.568         49.53    met
ss         125 C       1,2       255.23 0.302       0.690         50.39    met
ff         -40 C       25,2      255.18 0.239       0.561         50.09    met
========== =========== ========= ====== =========== ============= ======== ======

The frequency column is the kept code's last window, counted again for the
duty. The error is taken from the search's own window of that code, so the two
can differ by the window's repeatability (0.06% at ff_rc_high, 0.08% at ff at
-40 C). At ff_rc_high and at ss 125 C the search ends at coarse 1, next to the
fast end of the range.

Start-up
--------

Startup bench on the whole macro, from EN at coarse codes 0 and 31 with FINE 8.
The figure is the later of the two codes, and the hold's release is counted
from EN.

========== =========== ============= ================= ======
Point      Temperature Start-up (us) Hold release (ns) Result
========== =========== ============= ================= ======
Limit                  at most 2
ff_hot_low -40 C       0.461         440               met
ff_hot_low 125 C       0.379         354               met
ff_rc_high -40 C       0.661         628               met
ff_rc_high 125 C       0.562         518               met
ss_rc_low  -40 C       0.470         452               met
ss_rc_low  125 C       0.411         388               met
ss         125 C       0.562         521               met
ff         -40 C       0.421         406               met
========== =========== ============= ================= ======

The ring's first edge follows the hold's release within 17 ns at every point.

Converter
---------

The converter bench could not run through the sign-off configuration. Its
entry there still runs the clock post-script, while the present deck measures
duty and frequency itself and no longer prints the interval that the
post-script reads. Every converter run of ``make crossings`` therefore ends
with "expected one 'clock_from = number' line, found 0", and that failure is
what its record holds.

We ran the same deck at the same points once more with a copy of the
configuration in which the converter bench has no post-script. That record is
``runs/crossings/cml2cmos.no_post.txt``, and its commands name the copy, which
is not in the repository. The converter file was
1e01839b14694e644dada87ae777b6bca2aa842d and the deck
7a37348c1c0925e5cf1b5dc25a70c4ff8e9dbe73.

========== =========== ================== ============ =========== ============ =========== ======
Point      Temperature Drain to tail (mV) Duty (%)     Offset (mV) Current (uA) EN low (uA) Result
========== =========== ================== ============ =========== ============ =========== ======
Limit                  at least 100       48.5 to 51.5             at most 130  at most 0.1
ff_hot_low 125 C       182                50.41        0.020       137.0        1.72        met
ff_rc_high 125 C       229                50.32        0.020       203.1        3.45        met
ss_rc_low  -40 C       484                49.71        0.012       91.4         0.0015      met
ss         125 C       204                50.40        0.020       113.0        0.067       met
ff         -40 C       526                50.05        0.012       157.8        0.0032      met
========== =========== ================== ============ =========== ============ =========== ======

The result judges the headroom row, the only converter row that holds at every
corner, and it is met at every point. The duty and offset rows hold with
mismatch, so these nominal figures only show that the chain is balanced. The
current rows hold at tt alone, and their figures here are reported rather than
judged. The current exceeds the tt limit of 130 uA at ff_hot_low (137.0 uA),
ff_rc_high (203.1 uA) and ff at -40 C (157.8 uA), and the current with EN low
exceeds 0.1 uA at both ff crossings at 125 C (1.72 and 3.45 uA).

What was not run
----------------

- Mismatch. Every run is one nominal sample, so trim_error, fine_step, duty,
  lockup_margin, converter_duty and converter_offset are not judged as their
  rows define them.
- The drift, window, model, macro, sweep and core_trim benches. They are not a
  block's shortest bench, so coarse_step, trim27_error, drift, window, model and
  idd have no figures at the crossings.
- The extracted core. Every run simulated the schematic.
- The ss corner itself (slow and cold), which CI runs. The points ss at 125 C
  and ff at -40 C of bias, lockup and startup repeat points that CI also runs.
- The converter through the sign-off configuration, which fails as described
  above.
