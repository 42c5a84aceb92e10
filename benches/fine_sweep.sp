Powtick fine sweep at three coarse codes on the whole macro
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
* Set with alter before each run; 1 kOhm stands for the logic's drivers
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
XDUT vdd 0 iref en c4 c3 c2 c1 c0 f3 f2 f1 f0 0 clk divclk powtick
XLOAD clk vdd 0 clk_load

.control
save v(clk) v(vdd)
* Every fine code at coarse 6, 14 and 25, each read as a fused part holds it: a run of
* its own from the operating point with the code in place, sixteen periods from 80 ns
* (down to about 170 MHz, which coarse 25 nears at ss)
op
let supply_now = v(vdd)
set supply = "$&supply_now"
set fused_stop = 200n
set fused_edges = 17
foreach coarse 6 14 25
  foreach fine 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let trial = $coarse*16 + $fine
    source benches/code_fused.ngs
    let fmhz = f/1e6
    let code = $coarse*16 + $fine
    echo "freq_mhz_code$&code = $&fmhz"
  end
end
.endc
.end
