Powtick coarse range end: one end code on the whole macro, against 256 MHz
.include cells/powtick_core.spice
.include cells/powtick.spice
.include benches/clk_load.spice

* 0 for code 0,0 (the fast end) or 511 for code 31,15 (the slow end)
.param ending=0

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
* Enabled from the operating point; the ring starts from a held imbalance
* instead of the start-up hold, which the startup bench covers
VEN en_src 0 {vdd}
REN en_src en 1k
.ic v(xdut.xcore.s1p)={vdd} v(xdut.xcore.s1n)={vdd-0.3}

* CODE
* Every bit follows the end code; 1 kOhm stands for the logic's drivers
.param level={vdd*floor(ending/511)}
* The end code is read back in .control from this node
VEND end_code 0 {ending}
VC4 c4_src 0 {level}
VC3 c3_src 0 {level}
VC2 c2_src 0 {level}
VC1 c1_src 0 {level}
VC0 c0_src 0 {level}
VF3 f3_src 0 {level}
VF2 f2_src 0 {level}
VF1 f1_src 0 {level}
VF0 f0_src 0 {level}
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
save v(clk) v(vdd) v(end_code)

* From the held imbalance the period is steady within 50 ns; five rising edges from 60 ns
* are in by 120 ns down to 100 MHz
tran 50p 120n 0 50p
meas tran vsup find v(vdd) at=10n
let vth = vsup/2
let tfirst = -1
let tlast = -1
meas tran tfirst when v(clk)=vth rise=1 from=60n
meas tran tlast when v(clk)=vth rise=5 from=60n
let freq_mhz = 0
if tfirst > 0
  if tlast > tfirst
    let freq_mhz = 4/(tlast - tfirst)/1e6
  end
end
* Each margin counts toward its end's own side; a dead ring fails either end with -100%
let fast_margin_pct = -100
let slow_margin_pct = -100
if freq_mhz > 0
  let fast_margin_pct = 100*(freq_mhz/256 - 1)
  let slow_margin_pct = 100*(1 - freq_mhz/256)
end
let end_code = v(end_code)[0]
echo "freq_mhz = $&freq_mhz"
if end_code < 1
  echo "fast_margin_pct = $&fast_margin_pct"
else
  echo "slow_margin_pct = $&slow_margin_pct"
end
.endc
.end
