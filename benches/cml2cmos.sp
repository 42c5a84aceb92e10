Powtick CML-to-CMOS converter with a ring-like input: duty, offset, headroom and current
.include benches/clk_load.spice

* SUPPLY
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VEN en_src 0 pwl(0 {vdd} 1 {vdd})
REN en_src en 1k

* BIAS
* The macro's own bias, fed by the tester's reference. It has its own supply so
* that load_ua holds the clock load alone.
VDDB vddb 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
XBIAS iref en vbn vbc hold vddb 0 powtick_bias

* RING OUTPUT
* 256 MHz sines behind 2.2 kOhm with the ring's least swing at every corner and
* temperature. At coarse 31 and -40 C the extracted core's OUTP and OUTN swing 184 mV
* peak to peak at ss, 189 mV at tt and 191 mV at ff (the macro bench's deck at code
* 31,0 with both outputs read from 100 to 200 ns, a development run on 61d2fec).
* The tops stay at VDD, about 45 mV above the ring's, which leaves the pair the least
* headroom. VDIFF adds a differential DC input for the offset sweep.
.param swing = 0.184
BSP sp 0 V = v(vdd) - {swing}/2*(1 - sin(6.283185307*256e6*time))
BSN sn 0 V = v(vdd) - {swing}/2*(1 + sin(6.283185307*256e6*time))
VDIFF sp spd 0
RSP spd inp 2.2k
RSN sn inn 2.2k

* CONVERTER AND ITS LOAD
XC inp inn vbn en clk vddc 0 powtick_cml2cmos
XICG clk vdd 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
XLOAD clk vdd 0 clk_load
CWCLK clk 0 10f

.control
save v(clk) v(vdd) i(vdd) i(vddc) v(xc.dp) v(xc.dn) v(xc.tail)

* DUTY, HEADROOM AND CURRENT
* The coupling settles within about 60 ns from the operating point; eight periods
* are then measured. With a 10 ps step the duty repeats within 0.01% from period
* to period, where a 50 ps step scattered it by 0.3%.
tran 5p 110n 0 10p
meas tran vsup find v(vdd) at=1n
let vth = vsup/2
meas tran tfirst when v(clk)=vth rise=1 from=60n
meas tran tlast when v(clk)=vth rise=9 from=60n
let high = 0
let edge = 1
while edge <= 8
  meas tran trise when v(clk)=vth rise=$&edge from=60n
  meas tran tfall when v(clk)=vth fall=1 from=$&trise
  let high = high + tfall - trise
  let edge = edge + 1
end
let duty_pct = 100*high/(tlast - tfirst)
let duty_error_pct = abs(duty_pct - 50)
let clk_freq_mhz = 8/(tlast - tfirst)/1e6
let headp = v(xc.dp) - v(xc.tail)
let headn = v(xc.dn) - v(xc.tail)
meas tran minp min headp from=tfirst to=tlast
meas tran minn min headn from=tfirst to=tlast
meas tran iconv avg i(vddc) from=tfirst to=tlast
meas tran iload avg i(vdd) from=tfirst to=tlast
let drain_tail_mv = 1000*minp
if minn < minp
  let drain_tail_mv = 1000*minn
end
let idd_ua = -iconv*1e6
let load_ua = -iload*1e6
echo "duty_pct = $&duty_pct"
echo "duty_error_pct = $&duty_error_pct"
echo "clk_freq_mhz = $&clk_freq_mhz"
echo "drain_tail_mv = $&drain_tail_mv"
echo "idd_ua = $&idd_ua"
echo "load_ua = $&load_ua"

* OFFSET
* Input-referred offset of the pair, the only DC-coupled stage: the differential
* input at which its drains balance, from a DC sweep in 1 mV steps. Each point
* of the sweep needs gmin stepping at ss, where the cross-coupled stage sits at
* its balance point.
dc VDIFF -30m 30m 1m
let drains = v(xc.dp) - v(xc.dn)
meas dc vbalance when drains=0 cross=1
let offset_mv = 1000*vbalance
echo "offset_mv = $&offset_mv"

* DISABLED
* EN low from the operating point; the current is averaged over a transient
alter @ven[pwl] = [ 0 0 1 0 ]
tran 100p 20n
meas tran ioff avg i(vddc) from=10n to=20n
let idd_off_ua = -ioff*1e6
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
