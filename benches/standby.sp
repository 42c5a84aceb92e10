Powtick supply current after EN falls on the running macro
.include cells/powtick_core.spice
.include cells/powtick.spice
.include benches/clk_load.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg

* ENABLE
* The ring starts from a held imbalance with EN high, and EN falls at 30 ns
* through the logic's 1 kOhm with a 1 ns edge
VEN en_src 0 pwl(0 {vdd} 30n {vdd} 31n 0)
REN en_src en 1k
.ic v(xdut.xcore.s1p)={vdd} v(xdut.xcore.s1n)={vdd-0.3}

* STEP PACING
* The transient's own step limit is 2 us, so that the step can grow once the
* ring has stopped. This source is tied to nothing else. Its corners every
* 50 ps hold the bench's usual 50 ps step while the ring runs and dies out
* (within 20 ns of EN's fall), up to 60 ns.
VPACE pace 0 pulse(0 1 0 50p 50p 50p 200p 300)
RPACE pace 0 1k

* CODE
.param coarse=16 fine=8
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

* Gear, because over steps of tens of us the trapezoidal rule leaves a
* point-to-point ringing of about 25% peak to peak in i(vdd) at tt
option method=gear
tran 50p 40u 0 2u

* RUNNING BEFORE EN FALLS
meas tran vsup find v(vdd) at=10n
let vth = vsup/2
meas tran tfirst when v(clk)=vth rise=1 from=10n
meas tran tlast when v(clk)=vth rise=2 from=10n
let running_mhz = 1/(tlast - tfirst)/1e6
echo "running_mhz = $&running_mhz"

* STANDBY CURRENT
* With EN low the bias pulls VBN and VBC to VSS, and the current settles within
* about 28 us at tt, 25 us at ss and 2 us at ff, so the reading is taken from 30
* to 40 us. A run that settles later prints no reading.
meas tran standby avg i(vdd) from=30u to=40u
let standby_current = -standby
let band = 1n
if abs(standby_current)*0.01 > band
  let band = abs(standby_current)*0.01
end

* SETTLING
* Settled means within 1% of the reading or 1 nA, whichever is larger. The
* last crossing of that band in either direction counts, so a current still
* drifting in the window reads as unsettled and is not printed.
let deviation = abs(-i(vdd) - standby_current)
meas tran settled when deviation=$&band cross=last from=30n
let standby_settle_us = (settled - 30n)*1e6
echo "standby_settle_us = $&standby_settle_us"
if settled < 30u
  let standby_ua = standby_current*1e6
  echo "standby_ua = $&standby_ua"
else
  echo "the supply current was still outside its band when the averaging window began"
end
.endc
.end
