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
* The search reads each code 20 ns after setting it on the running ring. Its choice
* is then read as a fused part holds it, from its own operating point, and that
* reading gives the trim's error and the frequency that the points drift from.
option temp=27
let tnow = 80n
stop when time > $&tnow
tran 50p 1.2u 0 50p
source benches/trim_search.ngs
let search_freq_mhz = freq[best]/1e6
echo "search_freq_mhz = $&search_freq_mhz"
let trim_code = best
echo "trim_code = $&trim_code"

* SUPPLY AND TEMPERATURE POINTS
* Each point restarts the ring at the kept code from its own operating point and the
* same held imbalance. At 125 C and 1.62 V the period was steady from 50 ns on
* (development run at tt), and eight periods are read from 80 ns. The first point is
* the trim itself at 27 C and 1.8 V.
* A new transient starts a new plot, so what crosses points is kept in variables.
set best_code = "$&best"
set fused_stop = 130n
set fused_edges = 9
set trim_freq = 0
set worst = 0
set temps = ( 27 -40 -40 -40 27 27 125 125 125 )
set supplies = ( 1.8 1.62 1.8 1.98 1.62 1.98 1.62 1.8 1.98 )
foreach point 1 2 3 4 5 6 7 8 9
  set temp_now = $temps[$point]
  set supply = $supplies[$point]
  let trial = $best_code
  alter vdd dc = $supply
  option temp=$temp_now
  source benches/code_fused.ngs
  if $point = 1
    * A trim that found no running code counts as an error of 100%
    set trim_freq = "$&f"
    let trim_error_pct = 100
    if f > 0
      let trim_error_pct = 100*abs(f - 256e6)/256e6
    end
    let trim_mhz = f/1e6
    echo "trim_freq_mhz = $&trim_mhz"
    echo "trim_error_pct = $&trim_error_pct"
  else
    * A trim that found no running code counts as a whole change
    let change = 100
    if $trim_freq > 0
      let change = 100*abs(f - $trim_freq)/$trim_freq
    end
    echo "point temp $temp_now vdd $supply freq_mhz $&f drift_pct $&change"
    if change > $worst
      set worst = "$&change"
    end

    * CLOCK FOR THE DUTY
    * Each point writes its own CLK file and read interval for the post script. A
    * point whose ring did not run prints -1 for both ends, and the post script then
    * reads its duty as the last level of CLK (0 or 100%), which fails the row.
    let clock_from = -1
    let clock_to = -1
    if f > 0
      let clock_from = tfirst
      let clock_to = tlast
    end
    wrdata drift_clock_{$point}.dat v(clk)
    echo "clock_temp_$point = $temp_now"
    echo "clock_vdd_$point = $supply"
    echo "clock_from_$point = $&clock_from"
    echo "clock_to_$point = $&clock_to"
  end
end
echo "drift_pct = $worst"
.endc
.end
