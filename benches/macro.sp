Powtick whole macro at one code with the logic idle
.include cells/powtick_core.spice
.include cells/powtick.spice
.include benches/clk_load.spice

.param coarse=16 fine=8

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
* Enabled from the operating point; the ring starts from a held imbalance
* instead of the start-up hold, which the startup bench covers
VEN en_src 0 {vdd}
REN en_src en 1k
.param imbalance=0.3
.ic v(xdut.xcore.s1p)={vdd} v(xdut.xcore.s1n)={vdd-imbalance}

* CODE
* 1 kOhm stands for the logic's drivers
VC4 c4_src 0 {vdd*(floor(coarse/16) - 2*floor(coarse/32))}
VC3 c3_src 0 {vdd*(floor(coarse/8) - 2*floor(coarse/16))}
VC2 c2_src 0 {vdd*(floor(coarse/4) - 2*floor(coarse/8))}
VC1 c1_src 0 {vdd*(floor(coarse/2) - 2*floor(coarse/4))}
VC0 c0_src 0 {vdd*(coarse - 2*floor(coarse/2))}
VF3 f3_src 0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
VF2 f2_src 0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
VF1 f1_src 0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
VF0 f0_src 0 {vdd*(fine - 2*floor(fine/2))}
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
* Logic idle: the clock gate is closed
XDUT vdd 0 iref en c4 c3 c2 c1 c0 f3 f2 f1 f0 0 clk divclk powtick
XLOAD clk vdd 0 clk_load

.control
save v(clk) v(vdd) i(vdd)

* RUNNING
* From the held imbalance the ring ran within 0.1% of its final frequency by 40 ns at tt
tran 50p 200n 0 50p
meas tran vsup find v(vdd) at=10n
let vth = vsup/2
meas tran tfirst when v(clk)=vth rise=1 from=40n
meas tran tlast when v(clk)=vth rise=21 from=40n
meas tran idd avg i(vdd) from=tfirst to=tlast
let idd_ua = -idd*1e6
let freq_mhz = 20/(tlast - tfirst)/1e6
echo "idd_ua = $&idd_ua"
echo "freq_mhz = $&freq_mhz"
echo "clock_from = $&tfirst"
echo "clock_to = $&tlast"
wrdata clock.dat v(clk)
.endc
.end
