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

The benches of the whole macro (trim, drift, startup, macro, range, sweep, window and the model
bench's transistor run) run on the extracted core (see Drawn core), with the bias, converter and kit
cells as schematic. The loopgain, lock-up, bias and cml2cmos benches run their blocks from the
schematic. The last column of each table says which. tt is 1.8 V and 27 C, ss is 1.62 V and -40 C with high
resistor and capacitor corners, ff is 1.98 V and 125 C with low ones. The figures below were printed
by `.ci/run` of commit 37926d2 on a clean clone with an empty HOME ("CI 37926d2"), which ended with
SIGNOFF OPEN for the macro (every failure on the pending list) and SIGNOFF PASS for the core. The
`.ci/run` of commit 4daf443 ("CI 4daf443"), which added the model, logic and flow benches, ended with
SIGNOFF PASS for both configurations and printed the same figures for every row of the first table
but the window row, which now counts against the error model (second table).

| Figure | tt | ss | ff | Limit | Run, netlist |
|---|---|---|---|---|---|
| Frequency error after trim, 5 mismatch samples (%) | 0.12 to 0.17 | 0.02 to 0.41 | 0.03 to 0.25 | 0.5 | CI 37926d2, extracted |
| Trimmed code (coarse), 5 samples | 13 to 15 | 1 to 5 | 22 to 23 | | CI 37926d2, extracted |
| Duty cycle at CLK at the trimmed code, 5 samples (%) | 48.9 to 50.7 | 48.2 to 50.7 | 49.2 to 50.7 | 47 to 53 (stretch 48.5 to 51.5) | CI 37926d2, extracted |
| Fine step at the trimmed coarse code, 5 samples (%) | 0.56 to 0.58 | 0.63 to 0.65 | 0.47 to 0.50 | 0.4 to 0.8 | CI 37926d2, extracted |
| Error of the 27 C, 1.8 V trim (%) | 0.04 | 0.26 | 0.16 | 0.5 | CI 37926d2, extracted |
| Drift after the 27 C trim, worst of 8 supply and temperature points (%) | 3.85 | 3.67 | 4.17 | 8 (stretch 4) | CI 37926d2, extracted |
| Supply current at code 16,8, logic idle (uA); with EN low | 556; 0.006 | | | 800 | CI 37926d2, extracted |
| Start-up from EN to 1% of final frequency, codes 0 and 31, -40 and 125 C (us) | 0.45 to 0.52 | 0.53 to 0.65 | 0.37 to 0.42 | 2 | CI 37926d2, extracted |
| Window count error against the core's own frequency at code 16,8 (counts) | 0.02 (94 counts) | 0.84 (76 counts) | 0.35 (114 counts) | 2 | CI 37926d2, extracted |
| gm_L R_L at coarse codes 0, 16 and 31 | 1.45, 1.79, 2.10 | 1.36, 1.67, 1.96 | 1.46, 1.80, 2.12 | 1.3 at code 0 (own row) | CI 37926d2, schematic |
| Frequency at code 0,0 and 31,15 at 27 C (MHz) | 334.4 and 157.6 | 273.8 and 127.3 | 417.8 and 201.4 | | CI 37926d2, extracted |
| Coarse range at 27 C; largest coarse step (%) | 2.12; 2.82 | 2.15; 2.91 | 2.07; 2.81 | 1.9; 4.5 (own rows) | CI 37926d2, extracted |
| Lock-up margin above code 31 in latch share, -40 and 125 C, 5 samples | at least 0.119 | at least 0.119 | at least 0.119 | 0.03 (own row) | CI 37926d2, schematic |
| Bias start-up (us); loop gain; bias current (uA) | 0.27 to 0.36; 0.35; 37 to 45 | 0.41 to 0.43; 0.35; 35 to 42 | 0.32 to 0.38; 0.35; 40 to 49 | 2; 0.8 | CI 37926d2, schematic |
| Converter alone: duty over 5 samples (%); current (uA); input offset (mV) | 49.9 to 50.3; 123 to 127; -7.8 to 3.6 | 49.3 to 50.0; 85 to 87; -7.9 to 3.6 | 50.1 to 50.4; 199 to 202; -7.6 to 3.9 | own rows | CI 37926d2, schematic |

| Figure | tt | ss | ff | Limit | Run, netlist |
|---|---|---|---|---|---|
| Model against transistors at the model's trimmed code (%) | 0.13 (code 12,7) | 0.11 (code 0,9) | 0.06 (code 22,4) | 1 | CI 4daf443, model and extracted |
| Period jitter, an estimate from .noise (ps) | 6.96 | 6.70 | 7.60 | printed only | CI 4daf443, model |
| Window count error against the model's count at code 16,8 (counts) | 0.07 | 0.85 | 0.32 | 2 | CI 4daf443, extracted, against the model |
| Search distance from the best code, logic bench (fine steps); failed checks; unknown outputs after reset | 0.76; 0; 0 | | | 1; 0; 0 | CI 4daf443, RTL |
| Stock flow on powtick_trim: setup slack, hold slack (ns); route violations | 1.84, 0.12; 0 | | | 0, 0; 0 | CI 4daf443, RTL |

What these numbers say about the plan:

- The beta-multiplier bias holds gm_L R_L at code 0 between 1.36 (ss, -40 C) and 1.46 (ff, 125 C),
  against 0.76 to 1.32 with the fixed tail of the first circuit, so the ring runs at every code and
  corner. The subtracted share went back to 2/17 and two units moved to the latch's fixed group,
  because 4/17 left 1.27 at ss (doc/attempts.rst).
- No static lock-up was found up to a latch share of 0.667 at tt and ff, so the share window runs
  from 0.375 to 0.560. The coarse range is 2.07 to 2.15 at 27 C, and 256 MHz falls at coarse 13 to
  15 at tt, in the lower half of the codes.
- The subtracted share moved the cold drift points only. The hot point is set mostly by the load
  resistors' tempco.
- The AC-coupled, self-biased converter holds its own duty within 0.8% of 50% with mismatch. At CLK
  the worst sample is 48.16% (ss, sample 3), which misses the stretch limit.
- The stretch limit of 4% on drift is missed at ff by 0.17.

## Using it

| Command | What it does |
|---|---|
| `make sim CORNER=tt TEMP=27 CODE=16,8` | Whole macro in ngspice at one corner, temperature and code (coarse,fine), logic idle. Prints frequency, duty cycle and supply current. A bad corner, temperature or code stops with an error before any simulation. |
| `make test` | Draws and extracts the core, runs `signoff run` whole on `signoff/powtick.toml` and, beside it, on `signoff/powtick_core.toml` and the project's tests (`pytest`); it fails when any of the three fails. This is the test command that CI runs. |
| `make sweep CORNER=tt` | Coarse sweep at FINE 0 and 15 at one corner. |
| `make layout` | Draws, extracts and folds the core, then runs its own sign-off configuration. |
| `make trim FREF=10e6` | Production trim: the search logic in d_cosim trims the whole macro on transistors at one corner (CORNER, tt by default) with 160-cycle windows (WIN_CYCLES), then prints the codes to fuse and the frequency that they give. Each run, failed or stopped runs too, leaves its record in runs/trim. Hours of CPU (see Production trim). |
| `make params`, `make population` | The model's parameter table from the model bench at tt, ss and ff, and the population of 2000 parts (see Error model). |
| `make fine-sweep` | Every fine code at coarse 6, 14 and 25 at tt, ss and ff, recorded in runs/fine/fine_sweep.txt. |
| `make crossings` | The blocks' shortest benches at the crossings of process, supply, temperature and passives, recorded in runs/crossings (doc/crossings.rst). |

The project needs these tools, which the machine image provides:

- `signoff`, the sign-off command. It judges every row of the specification from the project's benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list (`signoff/pending`).
- ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng.so`), and Icarus Verilog 13.
- Python 3 with numpy, and pytest for the tests (`.ci/run` installs pytest). The datasheet's plots use matplotlib, outside CI.

## Datasheet

doc/datasheet.md is the datasheet for a designer who integrates the macro: pins, operating
conditions, electrical figures with their minimum, typical and maximum over the corners, trim
procedure, supply current and area, each figure naming the run that printed it and whether it comes
from the extracted core or the schematic. Its tables in doc/data are written by
`python3 tools/collect_results.py --commit COMMIT build/signoff/powtick doc/data` from a finished
`signoff run`, and its plots in doc/plots by `python3 tools/plots.py doc/data doc/plots`. The figures
now come from CI 37926d2, and the datasheet lists what is not yet available.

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
| powtick_trim | rtl/*.sv | Trim logic: the SAR search (powtick_search) around the counting window, 12-bit counter, synchronisers and time-out (powtick_logic); START and MEASURE are sampled on REF with no synchroniser, so they must come from the REF domain |

The SPICE view of `powtick` holds the analog blocks and the kit cells of the clock path. Its ports are
VDD, VSS, IREF, EN, COARSE (C4 to C0), FINE (F3 to F0), GATE (the logic's busy, which opens the clock
gate), CLK and DIVCLK (the prescaler's output to the counter). With EN low the macro draws 0.006 uA at
tt and 27 C (macro bench, CI 37926d2).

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
| model | benches/model.py, equations in powtick/model.py | model, jitter (an estimate from .noise) |
| logic | benches/logic.py, benches/logic_tb.sv, benches/logic_reset_tb.sv | trim_search, logic_bench, logic_reset |
| flow | benches/flow.py, flow/ | flow_setup, flow_hold, flow_route |
| production_trim, outside CI (`make trim`) | benches/production_trim.py, benches/trim_cosim.sv, runs/trim/trim.toml | none, recorded in runs/trim |
| fine_sweep, outside CI (`make fine-sweep`) | benches/fine_sweep.sp, runs/fine/fine.toml | none, recorded in runs/fine |

Codes are changed with `alter` while one transient is stopped and resumed, so the ring keeps running
between trials. The trim, drift, range, sweep, macro and window benches start the ring from a held
imbalance at the operating point with EN high. The startup bench raises EN from a disabled macro and
goes through the start-up hold. It ends at 0.85, 1.0 or 1.4 us when CLK is already steady there (two
10-cycle windows 175 ns apart within 0.25%), and otherwise runs to 2.5 us, so that a ring that never
starts reads as the run's length. The lock-up ladder starts five copies of the ring at code 31 plus 0
to 20 of the 168 units moved to the latch, each from a latched state, and reports the largest share
up to which every ring still runs.

In the window bench, the counter, window and synchronisers run in ngspice through d_cosim with Icarus,
and the clock gate and prescaler run as transistors inside the macro. The model's count comes from the
error model's nominal part of the corner (powtick/params.csv) at the corner's temperature and supply
and the window's code 16,8. When ngspice rejects an analog step
after Icarus has already advanced, the shim prints "Error: time reversal (...) in Icarus Shim VPI!"
and the run goes on with the logic at most that step (a few ps) ahead. The bench counts these lines
and prints them as `shim_time_reversals`; any other error line still voids the run.

ngspice lowers its truncation-error tolerance trtol from 7 to 1 when a circuit holds XSPICE devices,
which the bridges and d_cosim are. The window and production trim decks set `xtrtol=7`, the value
that every other bench runs with, in powtick/macro.py. In development runs at tt (not kept) the
window took 329 s against 600 s and counted the same 94, with its divided clock 0.011% apart. Every
bench keeps a 50 ps step limit: a 600 ns run of the macro with the schematic core moved by 0.013%
at half that step and by -0.21% at four times it.

The logic bench runs powtick_trim in Icarus. Its testbench stands in for the analog side: for the
code that the logic presents, it drives the divided clock at f(code)/4 from a table of 512
frequencies per part taken from the error model (powtick.model), so the logic's own window,
synchronisers and counter count it. The cases are tt, ss and ff-like parts, a part with a 4.5% coarse
step and a 0.43% fine step, parts whose best code is 0 or 511, a stopped ring, the case where the last
fine trial is the best code, a part exactly on a code, a 20 MHz REF, a 16-cycle window, each
corner's nominal part of the model and eight parts drawn from the model's population. It prints
the failed checks, the search's distance from the best code in fine steps, and the unknown output
bits after RST_N (the reset test). A search at 10 MHz takes 9 or 10 windows of 16 us. The flow
bench runs the stock OpenROAD flow on powtick_trim with the kit's slow and fast libraries and a 5%
derate (flow/config.mk, flow/powtick.sdc), and prints the worst setup and hold slack and the
detailed route's violations.

Every bench loads CLK with the PWM counter's eight flip-flops. Their D inputs are tied low and their
outputs are unloaded, so the eight stay alike, and benches/clk_load.spice (written by
tools/clk_load.py from the kit's netlist) keeps one kit cell and folds the other seven into one copy
with m = mult = 7 on every device. tests/test_clk_load.py checks that the folded load gives the same
edges and current as eight kit cells.

`make sim` starts from the held imbalance and measures the EN-low current in a second, short run; it
answers in about one minute at one corner (56 s of CPU at tt on a circuit of this work, against 7.5
minutes when it started from EN low).

## CI time

`.ci/run` checks the tools, installs numpy and pytest where they are missing, and runs `make test`:
the drawn core is drawn, extracted and folded, then `signoff run` on both configurations and the
project's tests run side by side. The table gives the wall time of each run in two `.ci/run`s on a
clean clone, where signoff ran at most eight single-threaded runs at once on 8 cores, so each is
close to that run's CPU time. In CI 4daf443 nothing else ran on the machine. CI dc6866b, the first
with `xtrtol=7` in the window bench, ran beside one production trim (one more single-threaded
process).

| Bench | Runs | Minutes per run, CI 4daf443 | Minutes per run, CI dc6866b | Minutes in all, CI dc6866b |
|---|---|---|---|---|
| window | 3 | 10.6 to 15.3 | 13.3 to 14.6 | 42 |
| trim | 15 (3 corners, 5 samples) | 1.9 to 3.1 | 2.9 to 4.2 | 53 |
| startup | 6 (3 corners, 2 temperatures) | 4.2 to 5.4 | 7.7 to 9.2 | 52 |
| model | 3 | 5.0 to 6.0 | 8.0 to 9.3 | 26 |
| drift | 3 | 4.9 to 5.5 | 8.9 to 9.4 | 27 |
| cml2cmos | 18 | 0.7 to 1.1 | 0.8 to 1.3 | 20 |
| sweep (FINE 0) | 3 | 3.2 to 3.8 | 5.0 to 5.7 | 16 |
| lockup | 30 (3 corners, 2 temperatures, 5 samples) | 0.2 to 0.4 | 0.4 to 0.5 | 13 |
| flow (up to 4 cores) | 1 | 5.9 | 8.2 | 8 |
| bias, range, macro, loopgain, logic | 14 | under 0.8 | under 1.5 | 11 |

CI 4daf443 took 34 minutes: 26 for the rows and 8 for the faults, about 190 CPU-minutes for the
rows and 20 for the planted faults. CI dc6866b took 46 minutes: 34 for the rows and 12 for the
faults. Its benches that simulate the same as in 4daf443 (trim, drift, startup, model, sweep) ran
1.4 to 1.8 times as long, so the machine gave each run less in that run, beyond the one extra
process. The window bench ran 0.95 to 1.25 times as long, which is the share that `xtrtol=7` took
off it. Neither run is at or under the 30-minute aim. The benches that set the wall
time are the window bench, which signoff starts only after the trim, drift, startup, bias and macro
rows because it starts benches in the order of the locked rows, and then the planted fault
steer_bits_swapped, which redraws and extracts the core and reruns the model bench at the three
corners. The `.ci/run` of commit d7b3298 took 39 minutes and that of 872ec4c 38 minutes, with the
benches of 4daf443.

## Error model

powtick/model.py computes f = 1/(4 t_d) with t_d = R_L C_node g(alpha) for each stage, where alpha =
(63 + COARSE)/168 is the latch share, g(alpha) is an order-4 fit of the stage's normalised delay,
C_node holds the fixed MIM with the parasitics and the switched units with their measured bend,
R_L carries the kit's res_high_po tc1 and tc2, and a bias term and a supply term give the drift. The
model bench fits these at each corner from runs of the extracted core with its bias and converter
load (coarse 0, 6, 12, 18, 25 and 31 at FINE 0, FINE 0, 8 and 15 at coarse 6 and 25, fresh runs at
the other temperatures and supplies, a sampled run of 24 copies of each block for the mismatch
spread, and the stage's `.noise`), then runs the whole macro at the model's trimmed code and prints
the agreement. `make params` writes the same fits at tt, ss and ff into powtick/params.csv, which the
population and the window bench read. `python3 -m powtick.model population --parts 2000 --seed 7`
(`make population`) draws process between the corners and mismatch from the sampled spreads, runs
the search with window quantization and prints the post-trim yield. In CI 4daf443 the agreement was
0.13% at tt, 0.11% at ss and 0.06% at ff, and the jitter estimate 6.7 to 7.6 ps. In a development
run the population of 2000 parts took 2.8 s of CPU, with every part within 0.5% after trim (worst
0.45%) and within 8% of drift (worst 4.09%).

## Production trim

`make trim FREF=10e6` runs the production trim on transistors at one corner (CORNER, tt by default).
The whole macro runs with the extracted core, and powtick_trim runs in d_cosim with Icarus
(benches/trim_cosim.sv around the RTL). REF comes from a 10 MHz tester driver with 1 ns edges behind
50 Ohm, and START is one REF cycle at 550 ns, after the reset has passed both synchronisers. From
there the logic drives the code pins through 1 kOhm, opens the clock gate with BUSY and counts
windows of WIN_CYCLES REF cycles (160 by default, against a TARGET of 1024). When DONE rises, the
deck reads CLK over 64 periods from 100 ns later, at the code that the logic then presents. The bench
(benches/production_trim.py) prints every window's code and count, the codes to fuse, the frequency
that the kept window's count stands for and the one read at CLK, and fails when DONE names a code
that no window counted or one whose count is not the nearest to TARGET. tools/trim_record.py writes
the record into runs/trim with the command, the commit, the CPU time and the logic's lines, and
records failed and stopped runs too. FREF from 1 to 20 MHz and WIN_CYCLES from 1 to 255 are
accepted when TARGET = 64e6 x WIN_CYCLES / FREF is whole within 0.1%, and anything else stops with
the reason before any simulation. As in the window bench, the ring starts from a held imbalance with
EN high rather than through the start-up hold.

The run costs about 0.24 s of CPU for each ns of the macro. A search of 10 windows of 160 cycles
(about 17.2 us each with the settling and the synchronisers) is about 173 us, so about 11 hours of
CPU, which is longer than a working session on this machine. Two runs at the default settings were
stopped:

- runs/trim/tt_fref10MHz_win160_20261221T113253Z.txt: ended after 15 minutes, before its first
  window, to flush the logic's lines as they are printed (a stopped run had lost them).
- runs/trim/tt_fref10MHz_win160_20261221T114811Z.txt: ended after its first window (5427 s of CPU),
  when the CI run of the last commit had to start. That window counted 992 at code 256 (coarse 16,
  FINE 0) at 17.7 us, 248.0 MHz, against 990.6 (247.66 MHz) from the model's tt part.

Both were ended by stopping their ngspice process, so the records say "failed" with "ngspice exited
-15".

One whole run used 40-cycle windows (`make trim FREF=10e6 WIN_CYCLES=40`, TARGET 256,
runs/trim/tt_fref10MHz_win40_20261221T113122Z.txt, commit cb5a99c). It took 12659 s of CPU for
53.4 us of the macro. The logic counted 10 windows, at codes 256, 128, 192, 224, 240, 232, 228, 226,
225 and 223, and DONE rose at 53.0 us with code 224 (coarse 14, FINE 0), which counted 257. Code
225 counted 255, as far from TARGET, and the search keeps the first of two equal errors. CLK then
ran at 257.69 MHz, 0.66% above 256 MHz. With 40 cycles one count is 0.39% of the frequency, so this
window cannot resolve the 0.5% row. The 160-cycle default is there for that reason: there a count is
0.1%, and the model's tt part puts codes 224 and 225 at 1031 and 1023 counts, against 1024.


## Open findings

Every row, cell and planted fault of the specification is built. The pending list
(`signoff/pending`) holds three findings that are not mended yet:

- steer_bit4_switch: bit 4's switches are as small as bit 0's, so the 15 to 16 step is short and a
  bit 4 toggle disturbs the ring for about 15 ns.
- fine_step_nonuniform: single fine steps fall from about 0.75% at FINE 0 to about 0.4% at FINE 15
  on the extracted core (`make fine-sweep`, runs/fine/fine_sweep.txt), while the schematic's have no
  trend. The drawn bank's bottom plates couple to each other, so an off unit keeps more of its
  capacitance as other bits are switched on (doc/failure-bank-plate-coupling.rst). The fine_step row
  is a mean over the range and is met.
- bank_spread_ff: the off units' floating bottom plates spread the bank's steps by about 5% at ff
  and 125 C.

The planted circuit faults are the latch wired as diodes (tests/faults/stage_latch_diodes.patch,
caught by latch_start) and coarse bits 3 and 4 swapped in weight in the schematic and the drawing
(tests/faults/steer_bits_swapped.patch, caught by the model row). The planted layout fault fails the
core's LVS, and the planted logic fault (tests/faults/logic_search_comparison.patch) fails
logic_bench.
