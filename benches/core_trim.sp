Powtick trim search on the drawn core, with the bias and converter as schematics
.include cells/powtick_bias.spice
.include cells/powtick_cml2cmos.spice
.include benches/clk_load.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
* Tester reference with 10 MOhm of output resistance
IREF 0 iref 20u
RIREF iref 0 10meg
* Enabled from the operating point; the ring starts from a held imbalance
VEN en_src 0 {vdd}
REN en_src en 1k
.ic v(xcore.s1p)={vdd} v(xcore.s1n)={vdd-0.3}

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

* CORE WITH ITS BIAS AND CONVERTER
XBIAS iref en vbn vbc hold vdd 0 powtick_bias
XCORE vbn vbc hold c4 c3 c2 c1 c0 f3 f2 f1 f0 outp outn vdd 0 powtick_core
XCONV outp outn vbn en clk vdd 0 powtick_cml2cmos
XLOAD clk vdd 0 clk_load

.tran 50p 1.5u 0 50p

.control
save v(clk) v(vdd)
let target = 256e6
let settle = 20n
let span = 40n

* START-UP
let tnow = 80n
stop when time > $&tnow
run
meas tran vsup find v(vdd) at=10n
let vth = vsup/2

source benches/trim_search.ngs

* THE SEARCH'S CHOICE, FUSED
* The search reads each code 20 ns after setting it on the running ring. Its choice
* is judged from its own operating point, as a fused part holds it; a kept code
* that does not run there reads as 0 Hz, an error of 100%.
let search_freq_mhz = freq[best]/1e6
echo "search_freq_mhz = $&search_freq_mhz"
let code_coarse = floor(best/16)
let code_fine = best%16
echo "code_coarse = $&code_coarse"
echo "code_fine = $&code_fine"
set supply = "$&vsup"
set fused_stop = 130n
set fused_edges = 9
let trial = best
source benches/code_fused.ngs
let freq_mhz = f/1e6
let error_pct = 100
if f > 0
  let error_pct = 100*abs(f - 256e6)/256e6
end
echo "freq_mhz = $&freq_mhz"
echo "error_pct = $&error_pct"
.endc
.end
