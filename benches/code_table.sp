Powtick code table: every code stepped with alter on the running macro
.include cells/powtick_core.spice
.include cells/powtick.spice
.include benches/clk_load.spice

* CODE BLOCK
* Codes 128*block to 128*block + 127. A block after the first starts at the code
* before it, so that each code follows its predecessor as in one ascending sweep.
.param block=0
.param lead={max(128*block - 1, 0)}
.csparam block_index={block}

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
* The operating point holds the block's lead code; 1 kOhm stands for the logic's drivers
VC4 c4_src 0 {vdd*(floor(lead/256) - 2*floor(lead/512))}
VC3 c3_src 0 {vdd*(floor(lead/128) - 2*floor(lead/256))}
VC2 c2_src 0 {vdd*(floor(lead/64) - 2*floor(lead/128))}
VC1 c1_src 0 {vdd*(floor(lead/32) - 2*floor(lead/64))}
VC0 c0_src 0 {vdd*(floor(lead/16) - 2*floor(lead/32))}
VF3 f3_src 0 {vdd*(floor(lead/8) - 2*floor(lead/16))}
VF2 f2_src 0 {vdd*(floor(lead/4) - 2*floor(lead/8))}
VF1 f1_src 0 {vdd*(floor(lead/2) - 2*floor(lead/4))}
VF0 f0_src 0 {vdd*(lead - 2*floor(lead/2))}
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

* Room for 129 codes and four held ones; the run stops where the last code ends
.tran 50p 25u 0 50p

.control
save v(clk) v(vdd)

* SETTLE AND READ
* Each code is read over eight periods from 30 ns after it is set. Over four periods
* the solver's own jitter moves a reading by up to 0.09%, and 20 ns after the step to
* 14,0, which releases every fine bit, the reading was still 0.07% below the one taken
* 800 ns after the step (development runs at tt, ss and ff). The bit-4 toggle (255 to
* 256) moves the ring for about 15 ns more, so that code gets 45 ns. The block's first
* code waits 60 ns, because the held imbalance needs 50 ns and the cascode gate creeps
* for 90 ns after the operating point at ss.
let settle_step = 30n
let settle_bit4 = 45n
let settle_first = 60n
let periods = 8
let edges = periods + 1

* HELD CODES
* These codes are held for the search's 8 REF cycles and read again at a ladder of
* settles: 14,0 releases every fine bit, 14,9 none, 14,12 two, and 16,0 toggles bit 4
let held = vector(512)*0
let held[224] = 1
let held[233] = 1
let held[236] = 1
let held[256] = 1
let settle_search = 800n
compose held_settle values 10n 20n 30n 45n 60n 100n 200n 400n 800n
compose held_periods values 4 8 16

* START-UP
let tnow = 80n
stop when time > $&tnow
run
meas tran vsup find v(vdd) at=10n
let vth = vsup/2
let first = 128*block_index
let trial = first - 1
if trial < 0
  let trial = 0
end
let settle = settle_first
let period = 4n

* EVERY CODE OF THE BLOCK
* The run stops at the estimated ninth rising edge and then one period at a time
let codes_read = 0
let stepping = 1
while stepping > 0
  source benches/code_set.ngs
  let set_at = tnow
  let tfrom = set_at + settle
  let tnow = tfrom + (periods + 1.25)*period
  let tlimit = tfrom + 20*period + 40n
  let looking = 1
  while looking > 0
    delete all
    stop when time > $&tnow
    resume
    * A failed meas keeps its old value, so both are cleared first
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when v(clk)=vth rise=1 from=$&tfrom
    meas tran tlast when v(clk)=vth rise=$&edges from=$&tfrom
    if tlast > tfirst
      let looking = 0
    end
    if tnow > tlimit
      let looking = 0
    end
    if looking > 0
      let tnow = tnow + period
    end
  end
  let f = 0
  if tfirst > 0
    if tlast > tfirst
      let f = periods/(tlast - tfirst)
      let period = 1/f
    end
  end

  if trial < first
    echo "lead code $&trial freq_hz $&f"
  else
    let codes_read = codes_read + 1
    echo "code $&trial freq_hz $&f"
  end

  * HELD CODE
  if held[trial] > 0
    let tnow = set_at + settle_search + 17.25*period
    delete all
    stop when time > $&tnow
    resume
    let settled = 0
    foreach settle_index 0 1 2 3 4 5 6 7 8
      foreach count_index 0 1 2
        let tfrom = set_at + held_settle[$settle_index]
        let count = held_periods[$count_index]
        let count_edges = count + 1
        let tfirst = -1
        let tlast = -1
        meas tran tfirst when v(clk)=vth rise=1 from=$&tfrom
        meas tran tlast when v(clk)=vth rise=$&count_edges from=$&tfrom
        let reading = 0
        if tfirst > 0
          if tlast > tfirst
            let reading = count/(tlast - tfirst)
          end
        end
        let settle_ns = held_settle[$settle_index]*1e9
        echo "held code $&trial settle_ns $&settle_ns periods $&count freq_hz $&reading"
        if held_settle[$settle_index] = settle_search
          if count = periods
            let settled = reading
          end
        end
      end
    end
    let settle_change_pct = 0
    if settled > 0
      if f > 0
        let settle_change_pct = 100*(settled - f)/f
      end
    end
    echo "settle_change_pct = $&settle_change_pct"
  end

  let trial = trial + 1
  let settle = settle_step
  if trial = 256
    let settle = settle_bit4
  end
  if trial > first + 127
    let stepping = 0
  end
end

echo "codes_read = $&codes_read"
rusage time
.endc
.end
