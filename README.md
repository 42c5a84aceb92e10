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

RESULTS_TABLE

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
| powtick_stage | cells/powtick_stage.spice | Input pair (W = 40 um), cross-coupled pair (W = 64 um), 2.0 kOhm res_high_po loads, start-up hold device |
| powtick_steer | cells/powtick_steer.spice | 240 unit sources of 0.625 uA: 109 fixed on the pair, 100 fixed on the latch, 1 to 16 units steered by COARSE |
| powtick_bias | cells/powtick_bias.spice | 20 uA reference diode, mirror gate filter, cascode gate, EN shut-down, start-up hold timer |
| powtick_capbank | cells/powtick_capbank.spice | 59 fixed and 15 switched 1 um MIM units with bottom-plate NMOS switches |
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

CI_TIME
