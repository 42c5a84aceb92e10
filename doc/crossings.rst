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

The records now hold the run of commit cb5a99c, made after the latch and share
change (out_units 19, flat_units 2, 63 and 74 fixed units). It took 45 minutes
of wall time with two ngspice processes, beside other work. The range bench was
run again on its own afterwards (``sh runs/crossings/run.sh range``), with its
reading span raised from 40 to 60 ns. Every run saw the same cells:

============================ ========================================
File                         git hash-object
============================ ========================================
cells/powtick.spice          ca43f101d16fa866667eca9bf9d55c26c29bcf62
cells/powtick_bias.spice     0d2293fcad1900eec030d02536f2adab426adf5b
cells/powtick_stage.spice    6f63580e3266e3eb51e21e4dd463f9839d2daa01
cells/powtick_steer.spice    c442cc2a739a866c652592cb4927cb11c4c39a3a
cells/powtick_core.spice     3d21d866e25a025bb012dc5b95ab55b4319f0dd3
cells/powtick_capbank.spice  0c300a424d108fe8fef8dd9943b6b5e27fea627e
cells/powtick_cml2cmos.spice 1e01839b14694e644dada87ae777b6bca2aa842d
============================ ========================================

The range, trim and startup benches ran the drawn core extracted and folded
(drawing of commit 4daf443), with the bias, converter and kit cells as
schematic, as in CI. The bias, loop-gain, lock-up and converter benches ran
their blocks from the schematic.

Bias
----

Bias bench. Start-up is the later of the supply ramp and EN, loop gain is the
largest magnitude of the beta multiplier's loop gain, and the unit current is
reported.

========== =========== ============= =========== ================= ======
Point      Temperature Start-up (us) Loop gain   Unit current (uA) Result
========== =========== ============= =========== ================= ======
Limit                  at most 2     at most 0.8
ff_hot_low -40 C       0.276         0.353       1.14              met
ff_hot_low 125 C       0.379         0.340       1.66              met
ff_rc_high -40 C       0.455         0.353       0.81              met
ff_rc_high 125 C       0.415         0.340       1.24              met
ss_rc_low  -40 C       0.368         0.355       1.18              met
ss_rc_low  125 C       0.419         0.342       1.66              met
ss         125 C       0.434         0.341       1.25              met
ff         -40 C       0.318         0.354       1.14              met
========== =========== ============= =========== ================= ======

The bias starts and stays stable at every point. The unit current spans
0.81 uA (ff_rc_high at -40 C) to 1.66 uA (the low-resistor crossings at
125 C), 2.0:1.

Stage and steering
------------------

Loop-gain bench, at each point's own temperature. The row latch_start judges
gm_L R_L at code 0, and nolatch_stable the open ring's gain where its phase has
turned 180 degrees with the latch removed.

========== =========== ================ ======= ======= ============== ======
Point      Temperature gm_L R_L, code 0 Code 16 Code 31 Gain, no latch Result
========== =========== ================ ======= ======= ============== ======
Limit                  at least 1.3                     at most 1
ff_hot_low 125 C       1.425            1.764   2.074   0.097          met
ff_rc_high 125 C       1.460            1.814   2.139   0.077          met
ss_rc_low  -40 C       1.399            1.718   2.011   0.095          met
ss         125 C       1.445            1.782   2.098   0.072          met
ff         -40 C       1.406            1.733   2.032   0.099          met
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
ff_hot_low -40 C       0.119          200                 met
ff_hot_low 125 C       0.119          313                 met
ff_rc_high -40 C       0.119          190                 met
ff_rc_high 125 C       0.119          317                 met
ss_rc_low  -40 C       0.119          198                 met
ss_rc_low  125 C       0.119          313                 met
ss         125 C       0.119          314                 met
ff         -40 C       0.119          203                 met
========== =========== ============== =================== ======

Note that the converter bench drives its input with 340 mV at 27 C scaled by
absolute temperature, about 264 mV at -40 C, while the ring swings 190 to
203 mV at code 31 there.

Frequency range
---------------

Range bench on the whole macro: the frequency at code 0,0 and at code 31,15,
each counted over four periods after 20 ns of settling. The row coarse_range
holds at 27 C. The other temperatures are reported against the same limit.

========== =========== ============== ================ ============ ======
Point      Temperature Code 0,0 (MHz) Code 31,15 (MHz) Coarse range Result
========== =========== ============== ================ ============ ======
Limit                                                  at least 1.9
ff_hot_low 27 C        415.01         202.32           2.051        met
ff_rc_high 27 C        271.37         120.50           2.252        met
ss_rc_low  27 C        421.07         218.51           1.927        met
ff_hot_low 125 C       396.77         193.94           2.046        met
ff_rc_high 125 C       262.94         115.47           2.277        met
ss_rc_low  -40 C       422.66         227.61           1.857        missed
ss         125 C       263.44         121.86           2.162        met
ff         -40 C       415.42         203.63           2.040        met
========== =========== ============== ================ ============ ======

Each reading now goes on until the fifth rising edge is in, for at most 60 ns,
so the slow ends at 125 C (115 to 122 MHz) are counted from any phase. The
first run's fixed 40 ns window read 0 there. The miss at ss_rc_low and -40 C is
at a temperature that the row does not hold. The trim is made at 27 C, where
the same point has 1.927.

At the fast end, ff_rc_high reaches only 271.4 MHz at code 0,0 at 27 C and
262.9 MHz at 125 C, and ss reaches 263.4 MHz at 125 C. That is 6.0%, 2.7% and
2.9% above 256 MHz before mismatch.

Capacitor bank and search
-------------------------

Trim bench on the whole macro, the search at each point's own supply and
temperature, one run without mismatch. The rows trim_error, fine_step and duty
hold with five mismatch samples, which were not run here.

========== =========== ========= ====== =========== ============= ======== ======
Point      Temperature Kept code MHz    Error (%)   Fine step (%) Duty (%) Result
========== =========== ========= ====== =========== ============= ======== ======
Limit                                   at most 0.5 0.4 to 0.8    47 to 53
ff_hot_low 125 C       22,3      255.51 0.190       0.469         50.27    met
ff_rc_high 125 C       1,1       255.92 0.032       0.658         50.38    met
ss_rc_low  -40 C       28,1      256.94 0.365       0.499         49.64    met
ss         125 C       1,1       256.60 0.234       0.630         50.38    met
ff         -40 C       25,0      255.75 0.096       0.489         50.13    met
========== =========== ========= ====== =========== ============= ======== ======

The frequency column is the kept code's search window and the error is taken
from it. At ff_rc_high and at ss 125 C the search ends at coarse 1, next to
the fast end of the range, and at ss_rc_low at coarse 28, near the slow end.

Start-up
--------

Startup bench on the whole macro, from EN at coarse codes 0 and 31 with FINE 8.
The figure is the later of the two codes, and the hold's release is counted
from EN.

========== =========== ============= ================= ======
Point      Temperature Start-up (us) Hold release (ns) Result
========== =========== ============= ================= ======
Limit                  at most 2
ff_hot_low -40 C       0.445         430               met
ff_hot_low 125 C       0.363         343               met
ff_rc_high -40 C       0.626         602               met
ff_rc_high 125 C       0.531         498               met
ss_rc_low  -40 C       0.457         442               met
ss_rc_low  125 C       0.396         375               met
ss         125 C       0.531         500               met
ff         -40 C       0.420         401               met
========== =========== ============= ================= ======

The ring's first edge follows the hold's release within 17 ns at every point.

Converter
---------

Converter bench, the converter alone with its clock load, driven by a
differential 256 MHz source.

========== =========== ================== ============ =========== ============ =========== ======
Point      Temperature Drain to tail (mV) Duty (%)     Offset (mV) Current (uA) EN low (uA) Result
========== =========== ================== ============ =========== ============ =========== ======
Limit                  at least 100       48.5 to 51.5             at most 130  at most 0.1
ff_hot_low 125 C       194                50.41        0.020       136.7        1.72        met
ff_rc_high 125 C       232                50.32        0.020       203.4        3.45        met
ss_rc_low  -40 C       484                49.71        0.012       91.3         0.0014      met
ss         125 C       209                50.40        0.020       112.8        0.066       met
ff         -40 C       525                50.05        0.012       157.8        0.0030      met
========== =========== ================== ============ =========== ============ =========== ======

The result judges the headroom row, the only converter row that holds at every
corner, and it is met at every point. The duty and offset rows hold with
mismatch, so these nominal figures only show that the chain is balanced. The
current rows hold at tt alone, and their figures here are reported against
their limits, which the record counts as misses (exit 1). The current exceeds
the tt limit of 130 uA at ff_hot_low (136.7 uA), ff_rc_high (203.4 uA) and ff
at -40 C (157.8 uA), and the current with EN low exceeds 0.1 uA at both ff
crossings at 125 C (1.72 and 3.45 uA).

What was not run
----------------

- Mismatch. Every run is one nominal sample, so trim_error, fine_step, duty,
  lockup_margin, converter_duty and converter_offset are not judged as their
  rows define them.
- The drift, window, model, macro, sweep and core_trim benches. They are not a
  block's shortest bench, so coarse_step, trim27_error, drift, window, model and
  idd have no figures at the crossings.
- The ss corner itself (slow and cold), which CI runs. The points ss at 125 C
  and ff at -40 C of bias, lockup and startup repeat points that CI also runs.
