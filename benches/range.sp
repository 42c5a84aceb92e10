Powtick coarse range: code 0,0 against code 31,15 on the whole macro
.include cells/powtick_core.spice
.include cells/powtick.spice
.include benches/clk_load.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
* Tester reference with 10 MOhm of output resistance
IREF 0 iref 20u
RIREF iref 0 10meg
* Enabled from the operating point; the ring starts from a held imbalance
* instead of the start-up hold, which the startup bench covers
VEN en_src 0 {vdd}
REN en_src en 1k
.ic v(xdut.xcore.s1p)={vdd} v(xdut.xcore.s1n)={vdd-0.3}

* CODE INPUTS
* Stepped with alter while the ring runs; 1 kOhm stands for the logic's drivers
VC4 c4_src 0 0
VC3 c3_src 0 0
VC2 c2_src 0 0
VC1 c1_src 0 0
VC0 c0_src 0 0
VF3 f3_src 0 0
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
* Logic idle: the clock gate is closed
XDUT vdd 0 iref en c4 c3 c2 c1 c0 f3 f2 f1 f0 0 clk divclk powtick
XLOAD clk vdd 0 clk_load

.tran 50p 450n 0 50p

.control
let settle = 20n
* Five rising edges at 100 MHz from any phase; a fast ring stops reading at its fifth
let span = 60n
let freq = vector(512)*0
let tried = vector(512)*0
let tstart = vector(512)*0 - 1
let tstop = vector(512)*0 - 1

* START-UP AT CODE 0,0
let tnow = 80n
stop when time > $&tnow
run
meas tran vsup find v(vdd) at=10n
let vth = vsup/2

* BOTH ENDS
let trial = 0
source benches/code_window.ngs
let trial = 511
source benches/code_window.ngs

* A dead end code gives no range at all
let freq_code0_mhz = freq[0]/1e6
let freq_code511_mhz = freq[511]/1e6
let coarse_range = 0
if freq[511] > 0
  let coarse_range = freq[0]/freq[511]
end
echo "freq_code0_mhz = $&freq_code0_mhz"
echo "freq_code511_mhz = $&freq_code511_mhz"
echo "coarse_range = $&coarse_range"
.endc
.end
