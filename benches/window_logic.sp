Powtick window logic in d_cosim with ideal clocks

* Runs from the folder that holds window_cosim.vvp, which Icarus opens
* relative to the working directory of ngspice.

* LEVELS
vhigh high 0 1.8
vlow low 0 0

* CLOCKS
vref ref 0 pulse(0 1.8 50n 0.2n 0.2n 49.8n 100n)
* 192 periods at 64 MHz, then held low for the time-out case
vclkdiv clk_div 0 pulse(0 1.8 3n 0.2n 0.2n 7.6125n 15.625n 192)

* CONTROLS
vrst rst_n 0 pwl(0 0 325n 0 325.2n 1.8)
* requests on the REF edges at 750 ns and 3.55 us
vmeasure measure 0 pwl(0 0 725n 0 725.2n 1.8 800n 1.8 800.2n 0
+ 3525n 0 3525.2n 1.8 3600n 1.8 3600.2n 0)

* LOGIC
* win_cycles = 16
atodigital [rst_n ref clk_div measure low low low high low low low low]
+ [d_rst_n d_ref d_clk_div d_measure d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+ todigital
.model todigital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

alogic [d_rst_n d_ref d_clk_div d_measure d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+ [d_busy d_done d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ windowlogic
.model windowlogic d_cosim simulation="ivlng" sim_args=["window_cosim.vvp"] delay=10p

atoanalog [d_busy d_done d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [busy done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ toanalog
.model toanalog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

.control
save busy done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 1n 7.5u 0 5n

* Unknown bits sit at 0.9 V. They are counted and turn the count into -1.
let unknown_bits = 0
let phase = 0
while phase < 2
  if phase = 0
    let sample = 3u
  else
    let sample = 7.4u
  end
  let value = 0
  let phase_unknown = 0
  let weight = 1
  let index = 0
  while index < 13
    if index < 12
      set node = c$&index
    else
      set node = done
    end
    let level = -1
    meas tran level find v($node) at=$&sample
    if level > 1.2
      if index < 12
        let value = value + weight
      else
        let done_bit = 1
      end
    else
      if level < 0.6 and level > -0.5
        if index = 12
          let done_bit = 0
        end
      else
        let phase_unknown = phase_unknown + 1
        let done_bit = 0
      end
    end
    let weight = 2 * weight
    let index = index + 1
  end
  let unknown_bits = unknown_bits + phase_unknown
  if phase_unknown > 0
    let value = -1
  end
  if phase = 0
    echo "count = $&value"
    echo "done = $&done_bit"
  else
    echo "stalled_count = $&value"
    echo "stalled_done = $&done_bit"
  end
  let phase = phase + 1
end

* the stalled window must have cleared done and raised busy before its time-out
meas tran stalled_busy find v(busy) at=3.7u
meas tran stalled_done_low find v(done) at=3.7u
meas tran stalled_done_time when v(done)=0.9 rise=2
echo "unknown_bits = $&unknown_bits"
.endc

.end
