Powtick loop gain and latch strength at coarse codes 0, 16 and 31

* SUPPLY AND BIAS
* Enabled at the operating point, where the start-up hold has already released
VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
XBIAS iref vdd vbn vbc hold vdd 0 powtick_bias
XKB vbn vbk vdd 0 powtick_keeper
* Inputs held near the ring's output common mode
VCM cm 0 {vdd-0.15}
* Fine code 8 on every bank
VFINE fh 0 {vdd}

* LATCH STRENGTH
* Each stage has its inputs at the common mode and a differential test current
* into its outputs. The same stage with its latch unfed gives R_L, so
* gm_L R_L = 1 - Z(no latch)/Z(latch) at low frequency.
XT0 0 0 0 0 0 vbn vbc tp0 tl0 vdd 0 powtick_steer
XS0 cm cm op0 on0 tp0 tl0 0 vdd 0 powtick_stage
XBP0 op0 fh 0 0 0 vbk vdd 0 powtick_capbank
XBN0 on0 fh 0 0 0 vbk vdd 0 powtick_capbank
IP0 0 op0 dc 0 ac 0.5
IN0 0 on0 dc 0 ac 0.5 180

XT16 vdd 0 0 0 0 vbn vbc tp16 tl16 vdd 0 powtick_steer
XS16 cm cm op16 on16 tp16 tl16 0 vdd 0 powtick_stage
XBP16 op16 fh 0 0 0 vbk vdd 0 powtick_capbank
XBN16 on16 fh 0 0 0 vbk vdd 0 powtick_capbank
IP16 0 op16 dc 0 ac 0.5
IN16 0 on16 dc 0 ac 0.5 180

XT31 vdd vdd vdd vdd vdd vbn vbc tp31 tl31 vdd 0 powtick_steer
XS31 cm cm op31 on31 tp31 tl31 0 vdd 0 powtick_stage
XBP31 op31 fh 0 0 0 vbk vdd 0 powtick_capbank
XBN31 on31 fh 0 0 0 vbk vdd 0 powtick_capbank
IP31 0 op31 dc 0 ac 0.5
IN31 0 on31 dc 0 ac 0.5 180

* LATCH REMOVED
* The steer's latch share is dumped to VDD and the latch tail is left unfed
XTX vdd 0 0 0 0 vbn vbc tpx vdd vdd 0 powtick_steer
XSX cm cm opx onx tpx tlx 0 vdd 0 powtick_stage
RTLX tlx 0 1g
XBPX opx fh 0 0 0 vbk vdd 0 powtick_capbank
XBNX onx fh 0 0 0 vbk vdd 0 powtick_capbank
IPX 0 opx dc 0 ac 0.5
INX 0 onx dc 0 ac 0.5 180

* OPEN RING WITHOUT LATCH
* Two stages at code 16 with their latches unfed, opened at stage 1's inputs;
* a third stage's input pair loads stage 2 as stage 1 does in the ring
VINP ina cm dc 0 ac 0.5
VINN inb cm dc 0 ac 0.5 180
XTA1 vdd 0 0 0 0 vbn vbc tpa1 vdd vdd 0 powtick_steer
XSA1 ina inb a1p a1n tpa1 tla1 0 vdd 0 powtick_stage
RTLA1 tla1 0 1g
XTA2 vdd 0 0 0 0 vbn vbc tpa2 vdd vdd 0 powtick_steer
XSA2 a1p a1n a2p a2n tpa2 tla2 0 vdd 0 powtick_stage
RTLA2 tla2 0 1g
XTA3 vdd 0 0 0 0 vbn vbc tpa3 vdd vdd 0 powtick_steer
XSA3 a2n a2p a3p a3n tpa3 tla3 0 vdd 0 powtick_stage
RTLA3 tla3 0 1g
XBA1P a1p fh 0 0 0 vbk vdd 0 powtick_capbank
XBA1N a1n fh 0 0 0 vbk vdd 0 powtick_capbank
XBA2P a2p fh 0 0 0 vbk vdd 0 powtick_capbank
XBA2N a2n fh 0 0 0 vbk vdd 0 powtick_capbank

.control
ac dec 40 1meg 100g
let znolatch = v(opx) - v(onx)
let z0 = v(op0) - v(on0)
let ratio0 = real(znolatch[0]/z0[0])
let gml_rl_code0 = 1 - ratio0
echo "gml_rl_code0 = $&gml_rl_code0"
let z16 = v(op16) - v(on16)
let ratio16 = real(znolatch[0]/z16[0])
let gml_rl_code16 = 1 - ratio16
echo "gml_rl_code16 = $&gml_rl_code16"
let z31 = v(op31) - v(on31)
let ratio31 = real(znolatch[0]/z31[0])
let gml_rl_code31 = 1 - ratio31
echo "gml_rl_code31 = $&gml_rl_code31"

* Returned through the crossing, so the loop inverts at low frequency
let loop = (v(a2n) - v(a2p))/(v(ina) - v(inb))
let loopmag = mag(loop)
let shift = (cph(loop) - cph(loop)[0])*180/pi
let nolatch_gain_dc = loopmag[0]
echo "nolatch_gain_dc = $&nolatch_gain_dc"
* Where the phase never turns 180 degrees in the sweep, the gain at its top bounds it
let f180 = -1
meas ac f180 when shift=-180
let top = length(loopmag) - 1
let nolatch_gain180 = loopmag[top]
if f180 > 0
  meas ac g180 find loopmag at=f180
  let nolatch_gain180 = g180
end
echo "nolatch_f180_hz = $&f180"
echo "nolatch_gain180 = $&nolatch_gain180"
.endc
.end
