# Powtick

Powtick is a trimmed 256 MHz clock macro in SKY130 (sky130A) for the digital PWM counter of a buck
controller. A two-stage differential CML ring of delay-interpolating cells sets the frequency, a 5-bit
coarse and a 4-bit fine trim bring each part to 256 MHz at test, and a CML-to-CMOS converter drives the
counter's flip-flops. A counting window in the reference domain measures the frequency for the trim
search. It runs from 1.62 to 1.98 V and -40 to 125 C.

Each stage splits its tail current between an input pair and a cross-coupled NMOS pair on res_high_po
loads. Two single-pole stages cannot oscillate on their own, and the cross-coupled pair supplies the
negative conductance and phase that they lack, as in the reference thesis (W.-M. Kuo, "High-Speed SiGe
HBT BiCMOS Circuits for Communication and Radar Transceivers", Georgia Institute of Technology, 2006,
chapter V, sections 5.3 and 5.4). The coarse code moves current from the input pair to the latch, which
slows the ring at constant total current and swing. The fine code switches MIM units onto the four ring
nodes.

```
 IREF 20uA ─► bias ─► steer x2 (5-bit, split pair/latch) ─┐
 EN ────────►  │  (start-up hold on stage 1)               ▼
            ┌──┴──────── powtick_core ─────────────────────────────┐
            │ stage1 ──► stage2 ──┐ crossed back to stage1         │
            │ capbank on each of the four ring nodes (4-bit)       │
            └──────────────────────┬───────────────────────────────┘
                                   ▼ OUTP/OUTN (CML, 300 mV)
                              cml2cmos ──► CLK (to the PWM counter)
                                   │
                     ICG ─► prescaler /4 ─► counter ◄─ window ◄─ REF 10 MHz
```

## Results

All figures below are from transistor-level simulation of the schematic (no layout exists yet) in
the sign-off run of commit 5471889 (`signoff run signoff/powtick.toml` in a clean clone through
`.ci/run`), unless a row names another run. tt is 1.8 V and 27 C, ss is 1.62 V and -40 C with high
resistor and capacitor corners, ff is 1.98 V and 125 C with low ones. The full verdict of that run was
SIGNOFF OPEN: every failure stands on the pending list.

| Figure | tt | ss | ff | Limit | Status |
|---|---|---|---|---|---|
| Frequency error after trim, worst of 5 mismatch samples (%) | 0.32 | 0.37 | ring does not start | 0.5 | open at ff |
| Error of the 27 C, 1.8 V trim, no mismatch (%) | 0.05 | 0.12 | ring does not start | 0.5 | open at ff |
| Drift after the 27 C trim, worst of 8 supply and temperature points (%) | 12.6 | 11.4 | not measured | 8 | open |
| Duty cycle at CLK at the trimmed code, 5 samples (%) | 46.1 to 69.7 | 46.0 to 68.3 | not measured | 47 to 53 | open |
| Fine step, mean over the 15 steps at the trimmed coarse code (%) | 0.63 | 0.74 | not measured | 0.4 to 0.8 | open at ff |
| Start-up from EN to 1% of final frequency, worst of codes 0 and 31 (us) | 0.53 at -40 C, no start at 125 C | 0.57 at -40 C, 0.55 at 125 C | no start | 2 | open |
| Supply current at code 16,8, logic idle (uA) | 428 | | | 800 | met |
| Supply current with EN low (uA) | 0.064 | | | | reported |
| Window count against the model's count, code 16,8 (counts) | 0.81 (105 against 105.81) | 0.14 (87 against 87.14) | ring does not start | 2 | met at tt, open at ff |
| gm_L R_L at coarse codes 0, 16 and 31 | 1.03, 1.21, 1.38 | 1.32, 1.54, 1.74 | 0.76, 0.90, 1.03 | 1.3 at code 0 (own row) | open |
| Loop gain with the latch removed where its phase has turned 180 degrees | 0.058 | 0.064 | 0.047 | 1 (own row) | met |
| Frequency at code 0,0 and 31,15 (MHz) | 351.4 and 199.9 | 296.7 and 159.6 | dead and 248.0 | | |
| Coarse range, code 0,0 over code 31,15 | 1.76 | 1.86 | none | 1.7 (own row) | open at ff |
| Converter pair's least drain-to-tail voltage, +-80 mV input (mV) | 408 | 243 | 592 | 100 (own row) | met |

Frequency against coarse code at tt, from the sweep bench's log at tt in the sign-off run of commit
1377309, the same circuit, when that bench stepped FINE 15 at every code as `make sweep` does now
(plot made by `tools/plot_sweep.py` from that log):

![frequency against coarse code at tt](doc/sweep_tt.png)

At tt the coarse codes run from 351.4 MHz (code 0, FINE 0) to 199.9 MHz (code 31, FINE 15), 1.76:1.
The largest coarse step is 1.67% (code 30 to 31 at FINE 15). The fine range at code 0 is 8.4%, about
five coarse steps, and a coarse step is about 2.5 fine steps. 256 MHz falls at coarse 21 to 22 at FINE 0 and at coarse
15 at FINE 15. No code locks at tt.

What these numbers say about the plan:

- The split window holds at tt and ss but not at ff and 125 C. gm_L R_L at code 0 is 1.03 at tt and
  0.76 at ff and 125 C, so at ff the ring only runs at the top codes, and the trim, window, drift and
  start-up rows fail there. The latch share cannot simply rise, because above about 0.52 a latched
  state holds against the pair (a development sweep at a share of 0.417 to 0.546, not kept, locked from code 25 at
  FINE 15 and from code 30 at FINE 0).
- The coarse range is 1.76:1 at tt and 1.86:1 at ss, close to the 1.7:1 that the plan needs at 27 C
  for ss and ff parts and short of the 2:1 budget.
- Drift is 12.6% at tt, against the 8% limit. The ring runs as a near-linear oscillator whose
  frequency follows the input pair's gm over the node capacitance, and gm falls when hot.
- Duty is set by the converter's offset under mismatch: one sample in five gives 69% at both tt and ss.

## Using it

| Command | What it does |
|---|---|
| `make sim CORNER=tt TEMP=27 CODE=16,8` | Whole macro in ngspice at one corner, temperature and code (coarse,fine), logic idle. Prints frequency, duty cycle and supply current. A bad corner, temperature or code stops with an error before any simulation. |
| `make test` | The project's tests (`pytest`) and `signoff run signoff/powtick.toml`, whole. This is the test command that CI runs. |
| `make sweep CORNER=tt` | Coarse sweep at FINE 0 and 15 at one corner. |

The project needs these tools, which the machine image provides:

- `signoff`, the sign-off command. It judges every row of the specification from the project's benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list (`signoff/pending`).
- ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng.so`), and Icarus Verilog 13.
- Python 3 with numpy, and pytest for the tests (`.ci/run` installs pytest).

## Blocks

| Block | File | Contents |
|---|---|---|
| powtick_stage | cells/powtick_stage.spice | Input pair (W = 40 um), cross-coupled pair (W = 96 um), 2.0 kOhm res_high_po loads, start-up hold device |
| powtick_steer | cells/powtick_steer.spice | 240 unit sources of 0.625 uA: 123 fixed on the pair, 86 fixed on the latch, 1 to 16 units steered by each COARSE bit |
| powtick_bias | cells/powtick_bias.spice | 20 uA reference diode, mirror gate filter, cascode gate, EN shut-down, start-up hold timer |
| powtick_capbank | cells/powtick_capbank.spice | 50 fixed and 15 switched MIM units of 1.1 um with bottom-plate NMOS switches |
| powtick_core | cells/powtick_core.spice | Bias, two stages with crossed feedback, two steering blocks, four banks, estimated wire loads |
| powtick_cml2cmos | cells/powtick_cml2cmos.spice | NMOS pair into LVT PMOS diode loads, mirrors, weak and full-swing latches, CLK buffer |
| powtick | cells/powtick.spice | Core, converter, clock gate (sky130_fd_sc_hd__dlclkp_1) and the two prescaler flip-flops (sky130_fd_sc_hd__dfxbp_1) |
| powtick_logic | rtl/*.sv | Counting window, 12-bit counter, synchronisers, time-out (the search is not built yet) |

The SPICE view of `powtick` holds the analog blocks and the kit cells of the clock path. Its ports are
VDD, VSS, IREF, EN, COARSE (C4 to C0), FINE (F3 to F0), GATE (the logic's busy, which opens the clock
gate), CLK and DIVCLK (the prescaler's output to the counter).

## Benches

| Bench | Deck | Rows |
|---|---|---|
| trim | benches/trim.sp, search in benches/trim_search.ngs | trim_error, duty, fine_step |
| drift | benches/drift.sp | trim27_error, drift |
| startup | benches/startup.sp | startup |
| macro | benches/macro.sp | idd, and `make sim` |
| window | benches/window.py | window_tt, window |
| loopgain | benches/loopgain.sp | latch_start, nolatch_stable (own rows) |
| sweep | benches/sweep.sp | coarse_range, coarse_step (own rows) |
| cml2cmos | benches/cml2cmos.sp | converter_headroom (own row) |

Codes are changed with `alter` while one transient is stopped and resumed, so the ring keeps running
between trials. The trim, drift, sweep and window benches start the ring from a held imbalance at the
operating point with EN high. The startup and macro benches raise EN from a disabled macro and go
through the start-up hold.

In the window bench, the counter, window and synchronisers run in ngspice through d_cosim with Icarus,
and the clock gate and prescaler run as transistors inside the macro. Until the error model is built,
the model's count is taken from the core's own frequency at the same code and corner, from a short run
in the same command (its ring output, loaded by the converter).

## CI time

`.ci/run` installs pytest where it is missing, then runs `signoff run`, whole, and the project's tests.
On this 8-core machine the run of commit 6f0e9b9 took 31 min 25 s of wall time (192 CPU-minutes),
1.4 min over the 30-minute aim. Sign-off's spec check took 1880 s of it. The window bench dominates:
each corner simulates 2.55 us of the whole macro with its prescaler running, about 16 CPU-minutes at
tt in a development run. One trim run at tt (a single sample, 12 to
15 windows of 60 ns after a 150 ns start) takes about 4 CPU-minutes, and the 15 trim runs of the three
corners take about 60 CPU-minutes together. The earlier run of commit 5471889, with a 3 us window and
a sign-off sweep at FINE 0 and 15, took 38 min 51 s.

## Not built yet

The error model, the search logic with its bench and flow, `make trim`, the drawn core and the four
planted faults are not built yet. Each stands on the pending list (`signoff/pending`) with its reason,
together with every row that is not met.
