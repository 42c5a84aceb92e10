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
VC4 c4 0 0
VC3 c3 0 0
VC2 c2 0 0
VC1 c1 0 0
VC0 c0 0 0
VF3 f3 0 {vdd}
VF2 f2 0 0
VF1 f1 0 0
VF0 f0 0 0

* MACRO
XDUT vdd 0 iref en c4 c3 c2 c1 c0 f3 f2 f1 f0 0 clk divclk powtick
XLOAD clk vdd 0 clk_load

.control
save v(clk) v(vdd) v(xdut.xcore.hold)
echo "en_at = 20.1e-9"

* CODE 0
tran 50p 1.4u 0 50p
wrdata startup_code0.dat v(clk) v(xdut.xcore.hold)

* CODE 31
meas tran vsup find v(vdd) at=10n
alter vc4 dc = $&vsup
alter vc3 dc = $&vsup
alter vc2 dc = $&vsup
alter vc1 dc = $&vsup
alter vc0 dc = $&vsup
tran 50p 1.4u 0 50p
wrdata startup_code31.dat v(clk) v(xdut.xcore.hold)
.endc
.end
