Powtick bit 4 cascode drain margin at the ring's crossing

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
* Tester reference with 10 MOhm of output resistance
IREF 0 iref 20u
RIREF iref 0 10meg
VEN en 0 {vdd}
XBIAS iref en vbn vbc hold vdd 0 powtick_bias

* RINGS
* The core's two stages and their steering, released, without the banks, which carry no DC
* current. Their operating point is the crossing, where both outputs of each stage are equal
* and the tails sit lowest (a running ring at ss came within 2 mV of it in a development run).
.subckt ring c4 c3 c2 c1 c0 vbn vbc vdd vss
XS1 outn outp s1p s1n tp1 tl1 vss vdd vss powtick_stage
XS2 s1p s1n outp outn tp2 tl2 vss vdd vss powtick_stage
XT1 c4 c3 c2 c1 c0 vbn vbc tp1 tl1 vdd vss powtick_steer
XT2 c4 c3 c2 c1 c0 vbn vbc tp2 tl2 vdd vss powtick_steer
.ends ring

* Bit 4 on the pair's tail at code 0 and on the latch's at code 31, where each tail carries
* the most current and sits lowest
XR0 0 0 0 0 0 vbn vbc vdd 0 ring
XR31 vdd vdd vdd vdd vdd vbn vbc vdd 0 ring

* Newton starts near the running bias, as in the bias_op bench, and at the crossing
.nodeset v(xbias.va)=0.55 v(xbias.xcore.vp)={vdd-1.3} v(vbn)=0.88
.nodeset v(xr0.outp)={vdd-0.18} v(xr0.outn)={vdd-0.18} v(xr0.s1p)={vdd-0.18} v(xr0.s1n)={vdd-0.18}
.nodeset v(xr31.outp)={vdd-0.18} v(xr31.outn)={vdd-0.18} v(xr31.s1p)={vdd-0.18} v(xr31.s1n)={vdd-0.18}

.control
op
let pair_vds = @m.xr0.xt1.xk4.msky130_fd_pr__nfet_01v8[vds]
let pair_vdsat = @m.xr0.xt1.xk4.msky130_fd_pr__nfet_01v8[vdsat]
let latch_vds = @m.xr31.xt1.xk4.msky130_fd_pr__nfet_01v8[vds]
let latch_vdsat = @m.xr31.xt1.xk4.msky130_fd_pr__nfet_01v8[vdsat]
let bit4_pair_margin_mv = 1000*(pair_vds - pair_vdsat)
let bit4_latch_margin_mv = 1000*(latch_vds - latch_vdsat)
let bit4_margin_mv = bit4_pair_margin_mv
if bit4_latch_margin_mv < bit4_margin_mv
  let bit4_margin_mv = bit4_latch_margin_mv
end
* A latched solution would leave a stage's outputs apart and its tails higher, so it fails the row
let crossing_mv = 1000*abs(v(xr0.outp) - v(xr0.outn))
if 1000*abs(v(xr31.outp) - v(xr31.outn)) > crossing_mv
  let crossing_mv = 1000*abs(v(xr31.outp) - v(xr31.outn))
end
if crossing_mv > 1
  echo "operating point off the crossing by $&crossing_mv mV"
  let bit4_margin_mv = -1000
end
echo "bit4_pair_margin_mv = $&bit4_pair_margin_mv"
echo "bit4_latch_margin_mv = $&bit4_latch_margin_mv"
echo "bit4_margin_mv = $&bit4_margin_mv"
.endc
.end
