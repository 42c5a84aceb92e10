Powtick start-up from EN at coarse codes 0 and 31
.include cells/powtick_core.spice
.include cells/powtick.spice
.include benches/clk_load.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
VEN en_src 0 pwl(0 0 20n 0 20.2n {vdd})
REN en_src en 1k

* CODE
* Coarse set per run with alter, fine at mid-range
* 1 kOhm stands for the logic's drivers
VC4 c4_src 0 0
VC3 c3_src 0 0
VC2 c2_src 0 0
VC1 c1_src 0 0
VC0 c0_src 0 0
VF3 f3_src 0 {vdd}
VF2 f2_src 0 0
VF1 f1_src 0 0
VF0 f0_src 0 0
RC4 c4_src c4 1k
RC3 c3_src c3 1k
RC2 c2_src c2 1k
RC1 c1_src c1 1k
RC0 c0_src c0 1k
RF3 f3_src f3 1k
RF2 f2_src f2 1k
RF1 f1_src f1 1k
RF0 f0_src f0 1k

* MACRO
XDUT vdd 0 iref en c4 c3 c2 c1 c0 f3 f2 f1 f0 0 clk divclk powtick
XLOAD clk vdd 0 clk_load

.control
save v(clk) v(vdd) v(xdut.hold)
echo "en_at = 20.1e-9"
* A ring that runs steadily by 0.85, 1.0 or 1.4 us ends there. Any other run goes on to
* 2.5 us, 0.5 us past the limit, so that a slow start is still measured and a ring
* that never settles reads as the run's length from EN.

* CODE 0
stop when time > 0.85u
tran 50p 2.5u 0 50p
source benches/startup_steady.ngs
wrdata startup_code0.dat v(clk) v(xdut.hold)

* CODE 31
alter vc4 dc = $&vsup
alter vc3 dc = $&vsup
alter vc2 dc = $&vsup
alter vc1 dc = $&vsup
alter vc0 dc = $&vsup
stop when time > 0.85u
tran 50p 2.5u 0 50p
source benches/startup_steady.ngs
wrdata startup_code31.dat v(clk) v(xdut.hold)
.endc
.end
