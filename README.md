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
nodes. The tail current comes from a weak-inversion beta multiplier on res_high_po, the loads' own
material, so that it scales as T/R and the latch's gm_L R_L holds over temperature and resistor corner.

```
 IREF 20uA ─► powtick_bias (beta multiplier T/R less a flat share, start-up hold)
 EN ────────►   │ VBN, VBC, HOLD
            ┌───┴──────── powtick_core ───────────────────────────┐
            │ steer x2 (5-bit, split pair/latch)                   │
            │ stage1 ──► stage2 ──┐ crossed back to stage1         │
            │ capbank on each of the four ring nodes (4-bit)       │
            └──────────────────────┬───────────────────────────────┘
                                   ▼ OUTP/OUTN (CML, 360 mV)
                              cml2cmos ──► CLK (to the PWM counter)
                                   │
                     ICG ─► prescaler /4 ─► counter ◄─ window ◄─ REF 10 MHz
```

## Results

The figures below are from transistor-level simulation of the schematic core, before the core was
drawn, with 60 fixed MIM units on each ring node and 8 fF of estimated wiring. The drawn core carries
about 65 fF of wiring on each ring node, so the fixed MIM went to 42 units, and every row of
`signoff/powtick.toml` now runs on the extracted core (see Drawn core); the sign-off run of the final
commit is reported in the work's closing note. tt is 1.8 V and 27 C, ss is 1.62 V and -40 C with high
resistor and capacitor corners, ff is 1.98 V and 125 C with low ones. Each row names its run:
"sign-off" is `signoff run signoff/powtick.toml` on a copy of the working tree with the schematic
core (60 fixed units, the converter before its tail went to 17 units), stopped after the trim,
drift and macro benches had finished (the trim bench runs 5 mismatch samples a corner);
"development" is `signoff sim signoff/powtick.toml BENCH` at one corner and one sample on the same
circuits, not kept.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Frequency error after trim, worst of 5 mismatch samples (%) | 0.31 | 0.18 | 0.14 (samples 1 to 3) | 0.5 | sign-off |
| Duty cycle at CLK at the trimmed code, 5 samples (%) | 49.5 to 51.2 | 49.3 to 51.2 | 51.1 (sample 2) | 47 to 53 (stretch 48.5 to 51.5) | sign-off |
| Fine step at the trimmed coarse code, 5 samples (%) | 0.62 to 0.64 | 0.68 to 0.70 | 0.55 (sample 2) | 0.4 to 0.8 | sign-off |
| Trimmed code (coarse, fine), one sample | 14,1 | 3,0 | 23,1 | | development |
| Error of the 27 C, 1.8 V trim, no mismatch (%) | 0.15 | 0.33 | 0.13 | 0.5 | sign-off |
| Drift after the 27 C trim, worst of 8 supply and temperature points (%) | 3.55 | 3.25 | 4.08 | 8 (stretch 4) | sign-off |
| Supply current at code 16,8, logic idle (uA); with EN low | 570; 0.006 | | | 800 | sign-off |
| Start-up from EN to 1% of final frequency, worst of codes 0 and 31 (us) | 0.50 at -40 C, 1.31 at 125 C | 0.68 at -40 C, 0.56 at 125 C | 0.43 at -40 C, 0.39 at 125 C | 2 | development |
| gm_L R_L at coarse codes 0, 16 and 31 | 1.40, 1.75, 2.06 | 1.32, 1.63, 1.93 | 1.41, 1.76, 2.08 | 1.3 at code 0 (own row) | development |
| Frequency at code 0,0 and 31,15 at 27 C (MHz) | 345.7 and 150.8 | 274.0 and 118.3 | 446.6 and 197.8 | | development |
| Coarse range at 27 C, code 0,0 over 31,15 | 2.29 | 2.32 | 2.26 | 1.9 (own row) | development |
| Lock-up margin above code 31 in latch share | at least 0.119 | | at least 0.119 (ff ladder of the 155-unit design at -40, 27 and 125 C) | 0.03 (own row) | development |
| Bias start-up (us), loop gain | 0.27 to 0.36, 0.35 | | | 2, 0.8 | development |
| Converter alone: duty and current at 256 MHz | 50.1%, 125 uA | 49.8%, 85 uA | 50.4%, 199 uA | own rows | development |

On the extracted core, the unfinished `.ci/run` of commit 21f977a (a clean clone, stopped by the end
of the work during its window bench) printed: trim error tt 0.15 to 0.42%, ss 0.22 to 0.38%, ff 0.08 to
0.30% over 5 mismatch samples; fine step 0.48 to 0.64%; duty 48.0 to 51.1%; 27 C trim error 0.04 to
0.13%; drift 3.30% at tt; start-up 0.42 to 0.68 us. 256 MHz falls at coarse 15 to 16 at tt on the
extracted core.

The start-up at tt and 125 C in the table was measured before the startup deck's early end was
tightened, on the 100 ps step that made CLK's per-cycle frequency jitter by about 1%; the runs at
ss and ff used the present deck (50 ps, ends at the first steady pause).

What these numbers say about the plan:

- The beta-multiplier bias holds gm_L R_L at code 0 between 1.32 (ss, -40 C) and 1.41 (ff, 125 C)
  with a subtracted share of 2/17, against 0.76 to 1.32 with the fixed tail of the first circuit, so
  the ring runs at every code and corner. With the 4/17 kept for drift, the extracted core gives 1.27
  at ss (latch_start is pending again) and 1.41 and 1.45 at tt and ff.
- No static lock-up was found up to a latch share of 0.667 at tt and ff, so the share window could
  grow to 0.363 to 0.548, and the coarse range is 2.26 to 2.32 at 27 C. 256 MHz falls at coarse 14 to
  15 at tt, in the lower half of the codes.
- The subtracted share of the bias moved the cold drift points only (doc/attempts.rst). The hot point
  at tt is -3.55%, set mostly by the load resistors' tempco.
- The AC-coupled, self-biased converter holds the duty within 1.5% of 50% with mismatch.

## Using it

| Command | What it does |
|---|---|
| `make sim CORNER=tt TEMP=27 CODE=16,8` | Whole macro in ngspice at one corner, temperature and code (coarse,fine), logic idle. Prints frequency, duty cycle and supply current. A bad corner, temperature or code stops with an error before any simulation. |
| `make test` | Draws and extracts the core, runs `signoff run` whole on `signoff/powtick.toml` and `signoff/powtick_core.toml`, then the project's tests (`pytest`). This is the test command that CI runs. |
| `make sweep CORNER=tt` | Coarse sweep at FINE 0 and 15 at one corner. |
| `make layout` | Draws, extracts and folds the core, then runs its own sign-off configuration. |

The project needs these tools, which the machine image provides:

- `signoff`, the sign-off command. It judges every row of the specification from the project's benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list (`signoff/pending`).
- ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng.so`), and Icarus Verilog 13.
- Python 3 with numpy, and pytest for the tests (`.ci/run` installs pytest).

## Blocks

| Block | File | Contents |
|---|---|---|
| powtick_stage | cells/powtick_stage.spice | Input pair (W = 30 um, L = 0.25 um), cross-coupled pair (W = 64 um, L = 0.25 um), 1.82 kOhm res_high_po loads, start-up hold device |
| powtick_steer | cells/powtick_steer.spice | 168 unit sources of 1.18 uA: 74 fixed on the pair, 63 fixed on the latch, 1 to 16 units steered by each COARSE bit; latch share 0.375 at code 0 to 0.560 at code 31 |
| powtick_bias | cells/powtick_bias.spice | Beta multiplier (I_P = n U_T ln 8 / R_B), output scaled up and less 2/17 of the reference, cascode gate, start-up kicker, settling boost, EN shut-down, start-up hold timer |
| powtick_capbank | cells/powtick_capbank.spice | 42 fixed and 15 switched MIM units of 1.1 um with bottom-plate NMOS switches |
| powtick_core | cells/powtick_core.spice, drawn by layout/powtick_core.py | Two stages with crossed feedback, two steering blocks, four banks; VBN, VBC and HOLD come from the bias |
| powtick_cml2cmos | cells/powtick_cml2cmos.spice | NMOS pair with resistor loads, AC coupling into self-biased inverters, latch, CLK buffer, EN park |
| powtick | cells/powtick.spice | Bias, core, converter, clock gate (sky130_fd_sc_hd__dlclkp_1) and the two prescaler flip-flops (sky130_fd_sc_hd__dfxbp_1) |
| powtick_logic | rtl/*.sv | Counting window, 12-bit counter, synchronisers, time-out (the search is not built yet) |

The SPICE view of `powtick` holds the analog blocks and the kit cells of the clock path. Its ports are
VDD, VSS, IREF, EN, COARSE (C4 to C0), FINE (F3 to F0), GATE (the logic's busy, which opens the clock
gate), CLK and DIVCLK (the prescaler's output to the counter). With EN low the macro draws 0.064 uA at
tt and 27 C (macro bench).

## Drawn core

`make layout` draws the core with one klayout.db script (layout/powtick_core.py) from the kit's
layers, extracts it with signoff, folds the parallel copies of each unit back into one device with
`m` and `mult` (powtick/fold.py), and runs `signoff run signoff/powtick_core.toml`: DRC in KLayout and
Magic, LVS, capacitance extraction and the core_trim row (the extracted core with the bias and
converter as schematic, trimmed at tt). `make layout-png` renders the picture below.

![drawn core](doc/layout_core.png)

The core is 111.0 x 131.9 um (14,634 um2, signoff's bounding-box area in `signoff run signoff/powtick_core.toml --only drc,lvs,pex` on a working copy of this design). From the bottom: the port bundle on metal 2, the two
steering peripheries (cascodes, switch pairs, bit inverters), one shared array of 4 x 84 unit sources
with a shorted dummy column at each end, block 1 on the outer rows and block 2 on the inner rows, each
group point-symmetric about the array centre, then two rows with a stage between its two banks. Input
pair and latch are interdigitated with shorted dummy fingers at both ends. Each bank is one array of
its fixed and switched units, the switched units in a centred block with their switches below it.
The four ring nodes run on mirrored metal-3 lines, so P and N see the same wiring.

Magic extracts one device per drawn gate (734 devices); folding gives 125, against the schematic's
164 with each `m` group counted once, and a trim run on the extracted core took 361 to 371 s of CPU
against 329 s on the schematic (development runs at tt). The planted layout fault
(tests/faults/layout_bank_switch.patch) leaves one bank unit's switch unconnected, and LVS must fail.

## Benches

| Bench | Deck | Rows |
|---|---|---|
| trim | benches/trim.sp, search in benches/trim_search.ngs | trim_error, duty, fine_step |
| drift | benches/drift.sp | trim27_error, drift |
| startup | benches/startup.sp, early end in benches/startup_steady.ngs | startup |
| macro | benches/macro.sp | idd, and `make sim` |
| window | benches/window.py | window_tt, window |
| bias | benches/bias.sp | bias_start, bias_loop |
| loopgain | benches/loopgain.sp | latch_start, nolatch_stable (own rows) |
| lockup | benches/lockup.sp | lockup_margin (own row) |
| range | benches/range.sp | coarse_range at 27 C (own row) |
| sweep | benches/sweep.sp | coarse_step (own row) |
| cml2cmos | benches/cml2cmos.sp | converter_headroom, converter_duty, converter_offset, converter_idd, converter_disabled (own rows) |

Codes are changed with `alter` while one transient is stopped and resumed, so the ring keeps running
between trials. The trim, drift, range, sweep, macro and window benches start the ring from a held
imbalance at the operating point with EN high. The startup bench raises EN from a disabled macro and
goes through the start-up hold. It ends at 0.85, 1.0 or 1.4 us when CLK is already steady there (two
10-cycle windows 175 ns apart within 0.25%), and otherwise runs to 2.5 us, so that a ring that never
starts reads as the run's length. The lock-up ladder starts five copies of the ring at code 31 plus 0
to 20 of the 168 units moved to the latch, each from a latched state, and reports the largest share
up to which every ring still runs.

In the window bench, the counter, window and synchronisers run in ngspice through d_cosim with Icarus,
and the clock gate and prescaler run as transistors inside the macro. Until the error model is built,
the model's count is taken from the core's own frequency at the same code and corner, from a short run
in the same command (its ring output, loaded by the converter).

`make sim` starts from the held imbalance and measures the EN-low current in a second, short run; it
answers in about one minute at one corner (56 s of CPU at tt on a circuit of this work, against 7.5
minutes when it started from EN low).

## CI time

`.ci/run` installs pytest where it is missing, then runs `signoff run`, whole, and the project's tests.
The run of the final commit of this work is recorded in the closing note of the work. Measured CPU per
run of each bench, from development runs on a loaded machine:

| Bench | Runs in CI | CPU per run (min) | CPU in all (min) |
|---|---|---|---|
| trim | 15 (3 corners, 5 samples) | 5.6 | 84 |
| window | 3 | 16 | 48 |
| startup | 6 (3 corners, 2 temperatures) | 8 to 11 | 55 |
| drift | 3 | 12 | 36 |
| sweep (FINE 0) | 3 | 7 | 21 |
| lockup | 30 (3 corners, 2 temperatures, 5 samples) | 0.3 | 9 |
| cml2cmos | 15 | 1 | 15 |
| bias | 6 | 1 | 6 |
| range, loopgain, macro | 7 | under 1 | 5 |

That is about 280 CPU-minutes, over the 240 that a 30-minute run on 8 cores allows. The trim bench's
15 mismatch runs and the startup bench dominate. The window bench is the longest single run (about
27 CPU-minutes on the extracted core at tt), so it bounds the wall time; its time limit is 60 minutes.

## Not built yet

The error model, the search logic with its bench and flow, `make trim`, and two of the four planted
faults are not built yet. Each stands on the
pending list (`signoff/pending`) with its reason. The planted circuit fault (the latch wired as diodes,
tests/faults/stage_latch_diodes.patch) is aimed at the loopgain bench's latch_start row, and the
planted layout fault at the core's LVS.
