Powtick CML-to-CMOS converter at the ring's smallest swing
.include benches/clk_load.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
XBIAS iref vdd vbn vbc hold vdd 0 powtick_bias

* RING OUTPUT
* 256 MHz sines of +-80 mV differential behind the ring's 2 kOhm loads
VSP sp 0 dc {vdd-0.125} sin({vdd-0.125} 40m 256meg 0 0 0)
VSN sn 0 dc {vdd-0.125} sin({vdd-0.125} 40m 256meg 0 0 180)
RSP sp inp 2k
RSN sn inn 2k

* CONVERTER AND ITS LOAD
XC inp inn vbn vdd clk vddc 0 powtick_cml2cmos
XICG clk vdd 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
XLOAD clk vdd 0 clk_load

.tran 10p 60n 0 10p

.control
save v(clk) v(vdd) v(xc.dp) v(xc.dn) v(xc.tail) i(vddc)
run
meas tran vsup find v(vdd) at=1n
let vth = vsup/2
meas tran tfirst when v(clk)=vth rise=1 from=30n
meas tran tlast when v(clk)=vth rise=7 from=30n
let headp = v(xc.dp) - v(xc.tail)
let headn = v(xc.dn) - v(xc.tail)
meas tran minp min headp from=tfirst to=tlast
meas tran minn min headn from=tfirst to=tlast
meas tran iconv avg i(vddc) from=tfirst to=tlast
let drain_tail_mv = 1000*minp
if minn < minp
  let drain_tail_mv = 1000*minn
end
let idd_ua = -iconv*1e6
echo "drain_tail_mv = $&drain_tail_mv"
echo "idd_ua = $&idd_ua"
echo "clock_from = $&tfirst"
echo "clock_to = $&tlast"
wrdata clock.dat v(clk)
.endc
.end
