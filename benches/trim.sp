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

* Room for the search and the fine scan, up to 28 windows of at most 60 ns
.tran 50p 2u 0 50p

.control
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

* EVERY FINE CODE AT THE KEPT COARSE CODE
* Codes that the search already counted keep their own window
let coarse = floor(best/16)
let fine = 0
while fine < 16
  let trial = coarse*16 + fine
  if tried[trial] = 0
    source benches/code_window.ngs
  end
  let fine = fine + 1
end

* DUTY AT THE KEPT CODE
* Read from the kept code's own search window, four periods of CLK
let clock_from = tstart[best]
let clock_to = tstop[best]

* SUPPLY CURRENT AT THE KEPT CODE
* Over the same four periods, with the clock gate and the prescaler running as in a trim
let idd_ua = 0
if clock_to > clock_from
  meas tran idd_kept avg i(vdd) from=$&clock_from to=$&clock_to
  let idd_ua = -idd_kept*1e6
end

let error_pct = 100*besterr/target
let freq_mhz = freq[best]/1e6
let code_coarse = coarse
let code_fine = best%16
echo "code_coarse = $&code_coarse"
echo "code_fine = $&code_fine"
echo "freq_mhz = $&freq_mhz"
echo "error_pct = $&error_pct"
echo "idd_ua = $&idd_ua"

* SINGLE FINE STEPS
* Each step is taken against the mean of its two frequencies. A step beside a
* code that does not run is printed as 0, which fails the row.
let fine = 0
while fine < 15
  let index = coarse*16 + fine
  let fast = freq[index]
  let slow = freq[index + 1]
  let fine_step_pct = 0
  if fast > 0
    if slow > 0
      let fine_step_pct = 100*(fast - slow)/((fast + slow)/2)
    end
  end
  echo "fine_step_pct = $&fine_step_pct"
  let fine = fine + 1
end

echo "clock_from = $&clock_from"
echo "clock_to = $&clock_to"
wrdata clock.dat v(clk)
.endc
.end
