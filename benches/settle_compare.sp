Powtick fine code read three ways: 20 ns and 5 us after setting it on a running ring, and from its own operating point
.include cells/powtick_core.spice
.include cells/powtick.spice
.include benches/clk_load.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
VEN en_src 0 {vdd}
REN en_src en 1k
.ic v(xdut.xcore.s1p)={vdd} v(xdut.xcore.s1n)={vdd-0.3}

* CODE INPUTS
* Coarse 14 throughout; the fine code steps 9, 10, 11, 12 as in the trim bench's scan
VC4 c4_src 0 0
VC3 c3_src 0 {vdd}
VC2 c2_src 0 {vdd}
VC1 c1_src 0 {vdd}
VC0 c0_src 0 0
VF3 f3_src 0 {vdd}
VF2 f2_src 0 0
VF1 f1_src 0 0
VF0 f0_src 0 {vdd}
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
XDUT vdd 0 iref en c4 c3 c2 c1 c0 f3 f2 f1 f0 vdd clk divclk powtick
XLOAD clk vdd 0 clk_load

.tran 50p 15.3u 0 50p

.control
* Bit 0 and bit 1 bottom plates of one bank, released by the step to FINE 12
save v(clk) v(vdd) v(xdut.xcore.xb1p_b0) v(xdut.xcore.xb1p_b1)
let span = 40n

* RUNNING RING AT FINE 9
let tnow = 80n
stop when time > $&tnow
run
meas tran vsup find v(vdd) at=10n
let vth = vsup/2

* EACH CODE 20 NS AND 5 US AFTER IT IS SET
* code_window.ngs sets the code, lets it run for settle and reads four periods, as
* the trim search does
let freq = vector(512)*0
let tried = vector(512)*0
let tstart = vector(512)*0 - 1
let tstop = vector(512)*0 - 1
let short = vector(3)
let long = vector(3)
let plate0 = vector(3)
let plate1 = vector(3)
let index = 0
while index < 3
  let trial = 14*16 + 10 + index
  let set_at = tnow
  let settle = 20n
  source benches/code_window.ngs
  let short[index] = f

  * Eight periods from 5 us after the code was set
  let tfrom = set_at + 5u
  let tnow = tfrom + 40n
  delete all
  stop when time > $&tnow
  resume
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(clk)=vth rise=1 from=$&tfrom
  meas tran tlast when v(clk)=vth rise=9 from=$&tfrom
  let long[index] = 0
  if tlast > tfirst
    let long[index] = 8/(tlast - tfirst)
  end
  meas tran plate_zero avg v(xdut.xcore.xb1p_b0) from=$&tfirst to=$&tlast
  meas tran plate_one avg v(xdut.xcore.xb1p_b1) from=$&tfirst to=$&tlast
  let plate0[index] = plate_zero
  let plate1[index] = plate_one
  let index = index + 1
end

* A new transient starts a new plot, so the readings cross into variables
let short0 = short[0]
let short1 = short[1]
let short2 = short[2]
let long0 = long[0]
let long1 = long[1]
let long2 = long[2]
let plate00 = plate0[0]
let plate01 = plate0[1]
let plate02 = plate0[2]
let plate10 = plate1[0]
let plate11 = plate1[1]
let plate12 = plate1[2]
set short_list = ( "$&short0" "$&short1" "$&short2" )
set long_list = ( "$&long0" "$&long1" "$&long2" )
set plate0_list = ( "$&plate00" "$&plate01" "$&plate02" )
set plate1_list = ( "$&plate10" "$&plate11" "$&plate12" )

* EACH CODE FROM ITS OWN OPERATING POINT
set supply = "$&vsup"
set fused_stop = 125n
set fused_edges = 9
foreach index 1 2 3
  let trial = 14*16 + 9 + $index
  source benches/code_fused.ngs
  meas tran plate_zero avg v(xdut.xcore.xb1p_b0) from=$&tfirst to=$&tlast
  meas tran plate_one avg v(xdut.xcore.xb1p_b1) from=$&tfirst to=$&tlast
  let code = 14*16 + 9 + $index
  let short_mhz = $short_list[$index]/1e6
  let long_mhz = $long_list[$index]/1e6
  let fused_mhz = f/1e6
  echo "code $&code 20ns_mhz $&short_mhz 5us_mhz $&long_mhz fused_mhz $&fused_mhz"
  echo "code $&code plate_b0_v 5us $plate0_list[$index] fused $&plate_zero plate_b1_v 5us $plate1_list[$index] fused $&plate_one"
end
.endc
.end
