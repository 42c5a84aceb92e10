Powtick bias operating point with both steering blocks as its load
.include cells/powtick_steer.spice

* SUPPLY, REFERENCE AND ENABLE
VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
VEN en 0 {vdd}

* BIAS
XDUT iref en vbn vbc hold vdd 0 powtick_bias

* RING LOADS
* Each stage's tail sinks into its own bench supply, so its current reads as the ring's
VTAIL1 tail1 0 {vdd-0.3}
VTAIL2 tail2 0 {vdd-0.3}
XT1 0 0 0 0 0 vbn vbc tail1 tail1 vdd 0 powtick_steer
XT2 0 0 0 0 0 vbn vbc tail2 tail2 vdd 0 powtick_steer

* The multiplier has a zero-current state, so Newton starts near the running one: without
* these guesses one sample in 90 found its operating point only by ngspice's transient fallback
.nodeset v(xdut.va)=0.55 v(xdut.xcore.vp)={vdd-1.3} v(vbn)=0.88

.control
op
* 168 unit sources a stage
let stage1_ua = -i(vtail1)*1e6
let stage2_ua = -i(vtail2)*1e6
let unit_ua = (stage1_ua + stage2_ua)/336
let vbn_v = v(vbn)
echo "unit_ua = $&unit_ua"
echo "stage1_ua = $&stage1_ua"
echo "stage2_ua = $&stage2_ua"
echo "vbn_v = $&vbn_v"
.endc
.end
