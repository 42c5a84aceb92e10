Powtick trim search on the whole macro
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
* Stepped with alter while the ring runs; 1 kOhm stands for the logic's drivers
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
* The clock gate is open as during a production trim
XDUT vdd 0 iref en c4 c3 c2 c1 c0 f3 f2 f1 f0 vdd clk divclk powtick
XLOAD clk vdd 0 clk_load

* Room for the search, up to 12 windows of at most 60 ns
.tran 50p 2u 0 50p

.control
save v(clk) v(vdd) i(vdd) v(xdut.xcore.xb1p_p0a)
let target = 256e6
let settle = 20n
let span = 40n

* START-UP
* From the held imbalance the period is steady within 50 ns (development runs)
let tnow = 80n
stop when time > $&tnow
run
meas tran vsup find v(vdd) at=10n
let vth = vsup/2

source benches/trim_search.ngs

* THE SEARCH'S CHOICE
* The search reads each code 20 ns after setting it on the running ring, where a
* released bottom plate has not reached the level that it holds in a fused part.
* Its choice is judged below from the fused reading.
let search_freq_mhz = freq[best]/1e6
echo "search_freq_mhz = $&search_freq_mhz"
let coarse = floor(best/16)
let code_coarse = coarse
let code_fine = best%16
echo "code_coarse = $&code_coarse"
echo "code_fine = $&code_fine"
set kept_coarse = "$&code_coarse"
set kept_fine = "$&code_fine"
set supply = "$&vsup"
set fused_stop = 170n
set fused_edges = 17

* EVERY FINE CODE AT THE KEPT COARSE CODE, FUSED
* Each code runs from its own operating point. The kept code's run also gives the
* duty, read from clock.dat by the post script, and the supply current, both over
* its sixteen periods with the clock gate and the prescaler running as in a trim. A
* step beside a code that does not run is printed as 0, which fails the row.
set previous = 0
set kept_freq = 0
set kept_from = -1
set kept_to = -1
set kept_idd = 0
foreach fine 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let trial = $kept_coarse*16 + $fine
  source benches/code_fused.ngs
  let code = $kept_coarse*16 + $fine
  let fmhz = f/1e6
  echo "fused $&code freq_mhz $&fmhz"
  if $fine > 0
    let fast = $previous
    let fine_step_pct = 0
    if fast > 0
      if f > 0
        let fine_step_pct = 100*(fast - f)/((fast + f)/2)
      end
    end
    echo "fine_step_pct = $&fine_step_pct"
  end
  set previous = "$&f"

  * OFF PLATE
  * Bit 0's bottom plate in the bank on S1P, with every unit off
  if $fine = 0
    let off_plate_v = -1
    if f > 0
      meas tran plate_avg avg v(xdut.xcore.xb1p_p0a) from=$&tfirst to=$&tlast
      let off_plate_v = plate_avg
    end
    echo "off_plate_v = $&off_plate_v"
  end
  if $fine = $kept_fine
    set kept_freq = "$&f"
    set kept_from = "$&tfirst"
    set kept_to = "$&tlast"
    if f > 0
      meas tran idd_kept avg i(vdd) from=$&tfirst to=$&tlast
      let idd_ua = -idd_kept*1e6
      set kept_idd = "$&idd_ua"
    end
    wrdata clock.dat v(clk)
  end
end

* KEPT CODE
* A kept code that does not run reads as 0 Hz, an error of 100%
let freq_mhz = $kept_freq/1e6
let error_pct = 100
if $kept_freq > 0
  let error_pct = 100*abs($kept_freq - 256e6)/256e6
end
let idd_ua = $kept_idd
let clock_from = $kept_from
let clock_to = $kept_to
echo "freq_mhz = $&freq_mhz"
echo "error_pct = $&error_pct"
echo "idd_ua = $&idd_ua"
echo "clock_from = $&clock_from"
echo "clock_to = $&clock_to"
.endc
.end
