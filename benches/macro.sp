Powtick whole macro at one code with the logic idle
.include cells/powtick_core.spice
.include cells/powtick.spice
.include benches/clk_load.spice

.param coarse=16 fine=8

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
VEN en_src 0 pwl(0 0 20n 0 20.2n {vdd})
REN en_src en 1k

* CODE
VC4 c4 0 {vdd*(floor(coarse/16) - 2*floor(coarse/32))}
VC3 c3 0 {vdd*(floor(coarse/8) - 2*floor(coarse/16))}
VC2 c2 0 {vdd*(floor(coarse/4) - 2*floor(coarse/8))}
VC1 c1 0 {vdd*(floor(coarse/2) - 2*floor(coarse/4))}
VC0 c0 0 {vdd*(coarse - 2*floor(coarse/2))}
VF3 f3 0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
VF2 f2 0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
VF1 f1 0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
VF0 f0 0 {vdd*(fine - 2*floor(fine/2))}

* MACRO
* Logic idle: the clock gate is closed
XDUT vdd 0 iref en c4 c3 c2 c1 c0 f3 f2 f1 f0 0 clk divclk powtick
XLOAD clk vdd 0 clk_load

.tran 50p 1.8u 0 50p

.control
save v(clk) v(vdd) i(vdd) v(xdut.outp) v(xdut.outn)
run
meas tran vsup find v(vdd) at=10n
let vth = vsup/2
meas tran idd_off avg i(vdd) from=5n to=15n
meas tran tfirst when v(clk)=vth rise=1 from=1.5u
meas tran tlast when v(clk)=vth rise=41 from=1.5u
meas tran idd avg i(vdd) from=tfirst to=tlast
let idd_ua = -idd*1e6
let idd_off_ua = -idd_off*1e6
let freq_mhz = 40/(tlast - tfirst)/1e6
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "freq_mhz = $&freq_mhz"
echo "clock_from = $&tfirst"
echo "clock_to = $&tlast"
wrdata clock.dat v(clk)
.endc
.end
