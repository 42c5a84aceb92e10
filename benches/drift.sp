Powtick drift after a trim at 27 C and 1.8 V
.include cells/powtick_core.spice
.include cells/powtick.spice
.include benches/clk_load.spice

* SUPPLY AND REFERENCE
* The trim runs at 1.8 V whatever the corner's supply; the points below move it
VDD vdd 0 1.8
IREF 0 iref 20u
RIREF iref 0 10meg
* Enabled from the operating point; the ring starts from a held imbalance
VEN en_src vdd 0
REN en_src en 1k
.ic v(xdut.xcore.s1p)=1.8 v(xdut.xcore.s1n)=1.5

* CODE INPUTS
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
XDUT vdd 0 iref en c4 c3 c2 c1 c0 f3 f2 f1 f0 vdd clk divclk powtick
XLOAD clk vdd 0 clk_load

.control
save v(clk) v(vdd)
let target = 256e6
let settle = 20n
let span = 40n
let vsup = 1.8
let vth = 0.9

* TRIM AT 27 C AND 1.8 V
option temp=27
let tnow = 80n
stop when time > $&tnow
tran 50p 1.2u 0 50p
source benches/trim_search.ngs
let ftrim = freq[best]
let trim_error_pct = 100*besterr/target
let trim_code = best
echo "trim_code = $&trim_code"
echo "trim_error_pct = $&trim_error_pct"

* SUPPLY AND TEMPERATURE POINTS
* Each point restarts the ring at the kept code from the same held imbalance. At
* 125 C and 1.62 V the period was steady from 50 ns on (development run at tt), so
* eight periods are read from 60 ns.
* A new transient starts a new plot, so what crosses points is kept in variables.
set best_code = "$&best"
set trim_freq = "$&ftrim"
set worst = 0
set temps = ( -40 -40 -40 27 27 125 125 125 )
set supplies = ( 1.62 1.8 1.98 1.62 1.98 1.62 1.8 1.98 )
foreach point 1 2 3 4 5 6 7 8
  set temp_now = $temps[$point]
  set vdd_now = $supplies[$point]
  let trial = $best_code
  let vsup = $vdd_now
  let vth = vsup/2
  source benches/code_set.ngs
  alter vdd dc = $vdd_now
  option temp=$temp_now
  delete all
  tran 50p 105n 0 50p
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(clk)=vth rise=1 from=60n
  meas tran tlast when v(clk)=vth rise=9 from=60n
  let f = 0
  if tfirst > 0
    if tlast > tfirst
      let f = 8/(tlast - tfirst)
    end
  end
  * A trim that found no running code counts as a whole change
  let change = 100
  if $trim_freq > 0
    let change = 100*abs(f - $trim_freq)/$trim_freq
  end
  echo "point temp $temp_now vdd $vdd_now freq_mhz $&f drift_pct $&change"
  if change > $worst
    set worst = "$&change"
  end
end
echo "drift_pct = $worst"
.endc
.end
