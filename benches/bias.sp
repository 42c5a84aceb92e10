Powtick bias start-up from a supply ramp and from EN, and the loop gain of its beta multiplier
.include cells/powtick_steer.spice

* SUPPLY, REFERENCE AND ENABLE
* Held at the corner's supply for the EN run, then changed to a 100 us ramp from zero
VSUP vsup 0 pwl(0 {vdd} 1 {vdd})
VMETER vsup vddb 0
IREF 0 iref 20u
RIREF iref 0 10meg
VEN en_src 0 pwl(0 0 100n 0 102n {vdd} 1 {vdd})
REN en_src en 1k

* BIAS
XDUT iref en vbn vbc hold vddb 0 powtick_bias

* RING LOADS
* Both steering blocks load VBN and VBC, and their tails sink into a bench supply
VTAIL tail 0 {vdd-0.3}
XT1 0 0 0 0 0 vbn vbc tail tail vsup 0 powtick_steer
XT2 0 0 0 0 0 vbn vbc tail tail vsup 0 powtick_steer
XHL 0 hold 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REPLICA UNIT SOURCE
XRU ru vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRK rd vbc ru 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
VRU rd 0 0.9

* OPENED LOOP
* Opened at M2's gate by Middlebrook's double injection, which counts the loading on both sides of the break
VLSUP lsup 0 {vdd}
ILREF 0 liref 20u
RLREF liref 0 10meg
XLOOP liref lsup lvbn lvbc lhold lsup 0 lva lvg powtick_bias_core
VINJ lvg lva dc 0 ac 1
IINJ 0 lva dc 0 ac 0

* LOOP-GAIN CHECK
* 1 mS into 1 kOhm || 0.5 pF, returned into 2 kOhm || 1 pF, so T = 1 mS / (1.5 mS + s 1.5 pF)
GCHK 0 ca cg 0 1m
RCA ca 0 1k
CCA ca 0 0.5p
RCG cg 0 2k
CCG cg 0 1p
VCINJ cg ca dc 0 ac 1
ICINJ 0 ca dc 0 ac 0

* Trapezoidal integration rings on the large gate capacitance of VBN and corrupts the supply current
.option method=gear

.control
save v(vsup) v(vbn) v(hold) v(ru) i(vru) i(vmeter) v(lvbn) v(lva) v(lvg) i(vinj) v(ca) v(cg) i(vcinj)

* LOOP GAIN
op
let supply = v(vsup)
let loop_vbn = v(lvbn)
set supply_kept = $&supply
set loop_vbn_kept = $&loop_vbn
ac dec 20 1k 10g
alter vinj acmag=0
alter iinj acmag=1
alter vcinj acmag=0
alter icinj acmag=1
ac dec 20 1k 10g
* Tv from the voltage injection, Ti from the current injection, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(lva)/ac1.v(lvg)
let into_gate = -ac2.i(vinj)
let ti = (1 - into_gate)/into_gate
let loop_t = mag((tv*ti - 1)/(tv + ti + 2))
let check_tv = -ac1.v(ca)/ac1.v(cg)
let check_into = -ac2.i(vcinj)
let check_ti = (1 - check_into)/check_into
let check_t = mag((check_tv*check_ti - 1)/(check_tv + check_ti + 2))
let s = 2*pi*j(ac2.frequency)
let check_error = vecmax(abs(check_t/mag(1e-3/(1.5e-3 + s*1.5e-12)) - 1))
let loop_gain = vecmax(loop_t)
let loop_vbn = $loop_vbn_kept
echo "loop_check_error = $&check_error"
echo "loop_vbn = $&loop_vbn"
* A wrong formula, or an opened loop left in its zero-current state, gives a failing figure
if check_error > 0.01
  let loop_gain = 99
end
if loop_vbn < 0.3
  let loop_gain = 99
end
echo "loop_gain = $&loop_gain"

* START-UP FROM EN
tran 1n 3u
let en_edge = 101n
let unit = -i(vru)*1e6
let unit_ua = unit[length(unit)-1]
let unit_drain_v = v(ru)[length(unit)-1]
let bias_current = i(vmeter)*1e6
meas tran en_low_ua avg bias_current from=50n to=100n
let en_low_na = en_low_ua*1e3
meas tran bias_ua find bias_current at=2.9u
let bias_total_ua = bias_ua + 20
let hold_level = $supply_kept/2
let hold_fall = 3u
meas tran hold_fall when v(hold)=$&hold_level fall=1
let hold_us = (hold_fall - en_edge)*1e6
let running = unit_ua gt 0.1
let unit_op = running*unit_ua + (1 - running)
let out_of_band = time*(abs(unit/unit_op - 1) gt 0.01)
let en_settle = vecmax(out_of_band) - en_edge
* A bias that stays off reads as the run's length
if running < 0.5
  let en_settle = 3u
end
let en_settle_us = en_settle*1e6
echo "unit_ua = $&unit_ua"
echo "unit_drain_v = $&unit_drain_v"
echo "bias_ua = $&bias_ua"
echo "bias_total_ua = $&bias_total_ua"
echo "en_low_na = $&en_low_na"
echo "hold_us = $&hold_us"
echo "en_settle_us = $&en_settle_us"
set unit_op_kept = $&unit_op
set en_settle_kept = $&en_settle

* START-UP FROM THE SUPPLY RAMP
* Every node starts at zero, EN follows the supply and the reference runs from the start
let supply = $supply_kept
alter @vsup[pwl] = [ 0 0 100u $&supply 1 $&supply ]
alter @ven[pwl] = [ 0 0 100u $&supply 1 $&supply ]
tran 10n 104u uic
let unit = -i(vru)*1e6
let unit_op = $unit_op_kept
let en_settle = $en_settle_kept
let ramp_error = abs(unit/unit_op - 1)
let out_of_band = time*(ramp_error gt 0.01)
let ramp_settle = vecmax(out_of_band) - 100u
if ramp_settle < 0
  let ramp_settle = 0
end
* Out of band at the end of the run: the run's length
if ramp_error[length(ramp_error)-1] > 0.01
  let ramp_settle = 104u
end
let ramp_settle_us = ramp_settle*1e6
echo "ramp_settle_us = $&ramp_settle_us"
let startup_us = en_settle*1e6
if ramp_settle > en_settle
  let startup_us = ramp_settle*1e6
end
echo "startup_us = $&startup_us"
.endc
.end
