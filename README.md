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

The benches of the whole macro (trim, drift, startup, macro, range, range_end, standby, sweep,
window and the model bench's transistor run) run on the extracted core (see Drawn core), with the
bias, converter and kit cells as schematic. The loopgain, lock-up, bias, bias_op and cml2cmos benches
run their blocks from the schematic. tt is 1.8 V and 27 C, ss is 1.62 V and -40 C with high resistor
and capacitor corners, and ff is 1.98 V and 125 C with low ones. Every figure below was printed by `.ci/run` of commit 58fbaa1 on a clean
clone with an empty HOME and /usr/bin first on the path ("CI 58fbaa1", 2409 s), the first with the
redrawn bank, its keepers and the scaled steering switches. It ended with SIGNOFF FAIL for the macro:
trim_error missed at ss and ff (the trim bench's search reads too early for the keepers, see Open
findings), and the lock-up ladder still wrote the bank with its former ports, so lockup_margin gave no
value. Both are mended or listed in commit 57d3faa, whose `.ci/run` ("CI 57d3faa") is named in CI
time. The drawn core signed off (SIGNOFF PASS). Every code that a row judges is read as a fused part
holds it, from a run of its own that starts at the operating point with the code in place.

| Figure | tt | ss | ff | Limit | Netlist |
|---|---|---|---|---|---|
| Frequency error after trim, 5 mismatch samples (%) | 0.05 to 0.21 | 0.05 to 0.71 | 0.20 to 0.53 | 0.5, pending | extracted |
| Trimmed code (coarse), 5 samples | 21 | 12 to 13 | 28 | | extracted |
| Duty cycle at CLK at the trimmed code, 5 samples (%) | 49.5 to 50.4 | 48.8 to 50.0 | 49.8 to 50.7 | 47 to 53 (stretch 48.5 to 51.5) | extracted |
| Single fine steps at the trimmed coarse code, 5 samples (%) | 0.54 to 0.66 | 0.61 to 0.75 | 0.43 to 0.55 | 0.4 to 0.8 | extracted |
| Off plate's DC voltage at FINE 0, 5 samples (V) | 1.78 | 1.60 | 1.95 | printed | extracted |
| Error of the 27 C, 1.8 V trim (%) | 0.39 | 0.25 | 0.23 | 0.5 | extracted |
| Drift after the 27 C trim, worst of 8 supply and temperature points (%) | 3.24 | 2.56 | 3.85 | 8 (stretch 4) | extracted |
| Duty at the drift bench's 8 points after the 27 C trim (%) | 49.8 to 50.4 | 49.7 to 50.4 | 49.8 to 50.3 | 47 to 53 (own row) | extracted |
| Supply current at code 16,8, logic idle (uA) | 594 | | | 800 | extracted |
| Supply current with EN low, settled, 30 samples at tt and 5 at ss and ff (uA) | 0.0083 to 0.0095 | 0.0046 to 0.0049 | 3.8 to 4.0 | 0.1 at tt (own row) | extracted |
| Start-up from EN to 1% of final frequency, codes 0 and 31, -40 and 125 C (us) | 0.67 to 0.87 | 0.79 to 1.07 | 0.60 to 0.73 | 2 | extracted |
| Window count error against the model's count at code 16,8 (counts) | 0.27 | 0.46 | 1.28 | 2 | extracted, logic in Icarus |
| Model against transistors at the model's trimmed code (%) | 0.48 | 0.003 | 0.12 | 1 | model and extracted |
| Period jitter, an estimate from .noise (ps) | 7.41 | 5.75 | 8.18 | printed only | model |
| Coarse range at 27 C; largest coarse step (%) | 2.05; 2.64 | 2.10; 2.32 | 2.00; 2.63 | 1.9; 4.5 (own rows) | extracted |
| Range end against 256 MHz at 27 C, mean less 3 sigma of 30 samples (%) | | 24.09 above (code 0,0) | 7.74 below (code 31,15) | 3 (own rows) | extracted |
| Ring current's sigma over mean, 30 samples (%) | 0.99 | 1.18 | 0.83 | 1.5 (own row) | schematic |
| gm_L R_L at coarse code 0 | 1.48 | 1.38 | 1.49 | 1.3 (own row) | schematic |
| Bias start-up (us); loop gain | 0.76 to 0.92; 0.29 | 0.88 to 1.10; 0.29 | 0.58 to 0.73; 0.29 | 2; 0.8 | schematic |
| Bit 4 cascode above its vdsat at the crossing (mV) | | -24 | | 50 (own row), pending | schematic |
| Converter alone: duty over 5 samples (%); current (uA) | 49.8 to 50.4; 130.1 | 49.5 to 50.5 | 50.1 to 50.5 | 48.5 to 51.5; 130 at tt (own rows), pending | schematic |
| Search on the extracted core's code tables, 48 parts, error against 256 MHz (%) | 0.001 to 0.41 | | | 0.5 (own row) | RTL on tables |
| Search distance from the best code, logic bench (fine steps); failed checks; unknown outputs after reset | 0.64; 0; 0 | | | 1; 0; 0 | RTL |
| Stock flow on powtick_trim: setup slack, hold slack (ns); route violations | 1.84, 0.12; 0 | | | 0, 0; 0 | RTL |

The lock-up margin was 0.119 at tt in a development run of the mended ladder (commit 57d3faa's
deck, not kept); CI 57d3faa runs it at every corner.

The 30-sample trim run of `make montecarlo` (runs/montecarlo/20261221T192833Z.txt, commit 396465b,
12522 s of CPU) met the trim error and duty limits in every sample: error 0.03 to 0.39% at tt, 0.02
to 0.41% at ss and 0.001 to 0.39% at ff, duty 48.58 to 51.27%, 48.06 to 51.61% and 48.77 to
51.14%. That record was taken before the reading was mended, and its figures are not comparable
with CI's. Every code was read 20 ns after it was set on the running ring, so a released bottom
plate had not settled (doc/failure-fine-code-reading.rst), and its single fine steps
of -0.21 to 1.32% carry that error. It has not been run again since. The fine sweep of `make fine-sweep`
(runs/fine/fine_sweep.txt) was taken again with each code read from its own operating point
(commit d274990): over coarse 6, 14 and 25 at tt, ss and ff its first steps run 0.54 to 0.94% and its
last 0.22 to 0.57%, every one positive. The record that commit 1b3f128 replaced read each code
on the running ring.


## Setting up

On a fresh machine of the chip image, from the project's root:

```
bash .ci/run                              # installs what is missing, then passes the tests (make test)
make sim CORNER=tt TEMP=27 CODE=16,8      # the whole macro at one corner, temperature and code
```

`make sim` draws and extracts the core first when build/ does not hold it yet. Drawing needs
`PYTHON_EXE`, a Python with the klayout module (`/opt/eda/bin/python3` on the chip image, which
the Makefile and `.ci/run` take when it is unset). CORNER is tt, ss or ff, TEMP is -40 to 125 (C), and CODE is
COARSE,FINE with COARSE from 0 to 31 and FINE from 0 to 15. Anything else stops with the reason
before any simulation. `make sim` prints the frequency in MHz, the duty cycle in %, the supply and
standby currents in uA and the netlist that it used, and fails only when the simulation fails; the
800 uA limit holds at tt alone, so it judges no row. `make help` lists the targets.

The make targets, the tests and the scripts that signoff starts for the benches all run the first
`python3` on the path (the chip image's pyenv Python 3.11, or Debian's Python 3.13 when /usr/bin
comes first), and only the drawing runs `PYTHON_EXE`. `.ci/run` (through .ci/install) installs
numpy and pytest for that Python where they are missing, with pip, or with apt-get as python3-numpy
and python3-pytest when the Python is externally managed, as Debian's is. Run `make` with the same
path as `.ci/run`, so that the targets find what it installed. ngspice's d_cosim and the logic
benches need the image's Icarus Verilog 13 (/usr/local/bin), while Debian's Icarus 12 sits in
/usr/bin. `.ci/run` puts the first Icarus 13 on the path ahead of it, and the project's benches stop
with that reason when the first `iverilog` is another version.

## Using it

| Command | What it does |
|---|---|
| `make sim CORNER=tt TEMP=27 CODE=16,8` | Whole macro in ngspice at one corner, temperature and code (coarse,fine), logic idle. Prints frequency, duty cycle, supply and standby current and the netlist used. |
| `make test` | Draws and extracts the core, runs `signoff run` whole on `signoff/powtick.toml` and, beside it, on `signoff/powtick_core.toml` and the project's tests (`pytest`); it fails when any of the three fails. This is the test command that CI runs. |
| `make sweep CORNER=tt` | Coarse sweep at FINE 0 and 15 at one corner. |
| `make layout` | Draws, extracts and folds the core, then runs its own sign-off configuration. |
| `make trim FREF=10e6` | Production trim: the search logic in d_cosim trims the whole macro on transistors at one corner (CORNER, tt by default) with 160-cycle windows (WIN_CYCLES), then prints the codes to fuse and the frequency that they give. It prints its expected CPU time and its record's path when it starts, and every run, failed or stopped runs too, leaves its record in runs/trim. Hours of CPU (see Production trim). |
| `make montecarlo` | The trim bench with 30 mismatch samples at tt, ss and ff (J jobs, 6 by default), every sample recorded in runs/montecarlo. |
| `make params`, `make population` | The model's parameter table from the model bench at tt, ss and ff, and the population of 2000 parts (see Error model). |
| `make fine-sweep` | Every fine code at coarse 6, 14 and 25 at tt, ss and ff, recorded in runs/fine/fine_sweep.txt. |
| `make crossings` | The blocks' shortest benches at the crossings of process, supply, temperature and passives, recorded in runs/crossings (doc/crossings.rst). |
| `make help` | Lists the targets. |

The project needs these tools, which the machine image provides:

- `signoff`, the sign-off command. It judges every row of the specification from the project's benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list (`signoff/pending`).
- ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng.so`), and Icarus Verilog 13.
- KLayout's Python module in the image's EDA Python (`PYTHON_EXE`), for the drawing.
- Python 3 with numpy, and pytest for the tests (`.ci/run` installs both where they are missing, for whichever `python3` comes first). The datasheet's plots use matplotlib, outside CI.

## Datasheet

doc/datasheet.md is the datasheet for a designer who integrates the macro: pins, operating
conditions, electrical figures with their minimum, typical and maximum over the corners, trim
procedure, supply current and area, each figure naming the run that printed it and whether it comes
from the extracted core or the schematic. Its tables in doc/data are written by
`python3 tools/collect_results.py --commit COMMIT build/signoff/powtick doc/data` from a finished
`signoff run`, and its plots in doc/plots by `python3 tools/plots.py doc/data doc/plots`.

## Blocks

| Block | File | Contents |
|---|---|---|
| powtick_stage | cells/powtick_stage.spice | Input pair (W = 30 um, L = 0.25 um), cross-coupled pair (W = 64 um, L = 0.25 um), 1.82 kOhm res_high_po loads, start-up hold device |
| powtick_steer | cells/powtick_steer.spice | 168 unit sources of 1.20 uA at tt (bias_op bench, CI 61d2fec, schematic): 74 fixed on the pair, 63 fixed on the latch, 1 to 16 units steered by each COARSE bit; latch share 0.375 at code 0 to 0.560 at code 31 |
| powtick_bias | cells/powtick_bias.spice | Beta multiplier (I_P = n U_T ln 16 / R_B, about 8.9 uA at tt from the voltage on R_B in a development operating point) whose copies into the ring are sized for matching, output less a flat share of the reference, cascode gate, start-up kicker, settling boost, EN shut-down, start-up hold timer |
| powtick_capbank | cells/powtick_capbank.spice | 27 fixed and 15 switched MIM units of 1.1 um, each switched unit with its own bottom-plate NMOS switch and a PMOS keeper that holds an off plate at VDD |
| powtick_keeper | cells/powtick_keeper.spice | The keepers' gate VBK: a long unit source on VBN into a PMOS diode, about 12 nA a keeper at tt |
| powtick_core | cells/powtick_core.spice, drawn by layout/powtick_core.py | Two stages with crossed feedback, two steering blocks, four banks; VBN, VBC and HOLD come from the bias |
| powtick_cml2cmos | cells/powtick_cml2cmos.spice | NMOS pair with resistor loads, AC coupling into self-biased inverters, latch, CLK buffer, EN park |
| powtick | cells/powtick.spice | Bias, core, converter, clock gate (sky130_fd_sc_hd__dlclkp_1) and the two prescaler flip-flops (sky130_fd_sc_hd__dfxbp_1) |
| powtick_trim | rtl/*.sv | Trim logic: the SAR search (powtick_search) around the counting window, 12-bit counter, synchronisers and time-out (powtick_logic); START and MEASURE are sampled on REF with no synchroniser, so they must come from the REF domain |

The SPICE view of `powtick` holds the analog blocks and the kit cells of the clock path. Its ports are
VDD, VSS, IREF, EN, COARSE (C4 to C0), FINE (F3 to F0), GATE (the logic's busy, which opens the clock
gate), CLK and DIVCLK (the prescaler's output to the counter). With EN low the macro draws
8.3 to 9.5 nA at tt once it has settled, within 28.1 us after EN falls (standby bench, extracted core,
30 samples, CI b6935c3). The datasheet's operating conditions give the least time EN must stay low before
it is raised again.

## Drawn core

`make layout` draws the core with one klayout.db script (layout/powtick_core.py) from the kit's
layers, extracts it with signoff, folds the parallel copies of each unit back into one device with
`m` and `mult` (powtick/fold.py), and runs `signoff run signoff/powtick_core.toml`: DRC in KLayout and
Magic, LVS, capacitance extraction and the core_trim row (the extracted core with the bias and
converter as schematic, trimmed at tt). `make layout-png` renders the picture below.

![drawn core](doc/layout_core.png)

The core is 129.3 x 135.3 um (17,494 um2, signoff's bounding-box area in `signoff run signoff/powtick_core.toml --only drc,lvs,pex,faults` on a working copy of commit 06c98a2). From the bottom: the port bundle on metal 2, the two
steering peripheries (cascodes, switch pairs, bit inverters), one shared array of 4 x 84 unit sources
with a shorted dummy column at each end, block 1 on the outer rows and block 2 on the inner rows, each
group point-symmetric about the array centre, then two rows with a stage between its two banks. Input
pair and latch are interdigitated with shorted dummy fingers at both ends. Each bank is one array of
its fixed and switched units. The fifteen switched units sit in one row at its bottom (bits 3, 2, 3,
1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3), each with its own plate line dropping through its keeper's and
its switch's drains, and a VSS shield between every two lines. The fixed units share one sheet of
third metal above them. The keepers' bias (powtick_keeper) sits left of the steering, on VBN.
The four ring nodes run on mirrored metal-3 lines, so P and N see the same wiring.

Magic extracts one device per drawn gate (793 devices); folding gives 275, because every switched
unit of the banks is now its own plate, switch and keeper (125 before the bank was redrawn). The
planted layout fault (tests/faults/layout_bank_switch.patch) leaves one bank unit's plate line short
of its switch's drain, and LVS must fail.

## Benches

| Bench | Deck | Rows |
|---|---|---|
| trim | benches/trim.sp, search in benches/trim_search.ngs, fused reading in benches/code_fused.ngs | trim_error, duty, fine_step (every single step at the kept coarse code); prints the supply current at the kept code and the off plate's voltage at FINE 0 |
| drift | benches/drift.sp, with the trim's search and fused reading, duty in benches/drift_post.py | trim27_error, drift, drift_duty (own row, the duty at each of the eight supply and temperature points) |
| startup | benches/startup.sp, early end in benches/startup_steady.ngs | startup |
| macro | benches/macro.sp | idd, and `make sim` |
| window | benches/window.py | window_tt, window |
| bias | benches/bias.sp | bias_start, bias_loop |
| loopgain | benches/loopgain.sp | latch_start, nolatch_stable (own rows) |
| lockup | benches/lockup.sp | lockup_margin (own row) |
| range | benches/range.sp | coarse_range at 27 C (own row) |
| range_end | benches/range_end.sp | range_fast_end at ss and range_slow_end at ff, 3 sigma of 30 samples (own rows) |
| bias_op | benches/bias_op.sp | bias_spread, sigma over mean of the ring's unit current, 30 samples (own row) |
| standby | benches/standby.sp | standby at tt with 30 samples, standby_corners at ss and ff with 5 (own rows) |
| sweep | benches/sweep.sp | coarse_step (own row) |
| steer_margin | benches/steer_margin.sp | cascode_margin at ss, the bit 4 cascode above its vdsat at the ring's crossing (own row, pending) |
| cml2cmos | benches/cml2cmos.sp | converter_headroom, converter_duty, converter_offset, converter_idd (pending), converter_disabled (own rows) |
| model | benches/model.py, equations in powtick/model.py | model, jitter (an estimate from .noise) |
| logic | benches/logic.py, benches/logic_tb.sv, benches/logic_reset_tb.sv | trim_search, logic_bench, logic_reset |
| flow | benches/flow.py, flow/ | flow_setup, flow_hold, flow_route |
| production_trim, outside CI (`make trim`) | benches/production_trim.py, benches/trim_cosim.sv, runs/trim/trim.toml | none, recorded in runs/trim |
| fine_sweep, outside CI (`make fine-sweep`) | benches/fine_sweep.sp, runs/fine/fine.toml | none, recorded in runs/fine |
| settle_compare, outside CI (`make settle-compare`) | benches/settle_compare.sp, runs/settle/settle.toml | none, recorded in runs/settle |
| mim_group, outside CI (`make mim-group`) | benches/mim_group.sp, runs/mim/mim.toml | mim_unit_spread, mim_group_spread (stretch), recorded in runs/mim |
| code_table, outside CI (`make code-tables`) | benches/code_table.sp, runs/tables/run.sh, runs/tables/tables.toml, tools/code_tables.py | none, recorded in runs/tables, from which the logic bench's tables in tests/cases are written |
| montecarlo, outside CI (`make montecarlo`) | the trim bench with 30 samples at tt, ss and ff, tools/montecarlo_record.py | none, recorded in runs/montecarlo |

The trim search changes codes with `alter` while one transient is stopped and resumed, so the ring
keeps running between its windows, and reads each code 20 ns after setting it. A bottom plate that a
code releases is then still near VSS, so such a reading is not what a fused part holds
(doc/failure-fine-code-reading.rst). The figures that the rows judge are therefore read as a fused
part holds them: the kept code and every FINE code at the kept coarse code (trim bench), the 27 C
trim and its eight points (drift bench), the core's trim (core_trim bench) and every code of the fine
sweep each run from their own operating point with EN high and the code in place
(benches/code_fused.ngs). CLK is read from 80 ns over sixteen periods in the trim bench and the fine
sweep, where single steps are judged, and over eight elsewhere. The trim, drift, range,
range_end, sweep, macro and window benches start the ring from a held imbalance at the operating
point with EN high. The startup bench raises EN from a disabled macro and
goes through the start-up hold. It ends at 0.85, 1.0 or 1.4 us when CLK is already steady there (two
10-cycle windows 175 ns apart within 0.25%), and otherwise runs to 2.5 us, so that a ring that never
starts reads as the run's length. The lock-up ladder starts five copies of the ring at code 31 plus 0
to 20 of the 168 units moved to the latch, each from a latched state, and reports the largest share
up to which every ring still runs.

The drift bench trims at 27 C and 1.8 V, then restarts the ring at the kept code from its own
operating point at each of eight supply and temperature points and reads the frequency and the duty
at CLK over eight periods from 80 ns. The cml2cmos bench drives the converter through 2.2 kOhm with
256 MHz sines of 184 mV peak to peak on each side, the least swing of the extracted ring (coarse 31
at -40 C and ss, a development run on 61d2fec), at every corner and temperature.

The logic bench runs powtick_trim in Icarus. Its testbench stands in for the analog side: for the
code that the logic presents, it drives the divided clock at f(code)/4 from a table of 512
frequencies per part taken from the error model (powtick.model), so the logic's own window,
synchronisers and counter count it. The cases are tt, ss and ff-like parts, a part with a 4.5% coarse
step and a 0.43% fine step, parts whose best code is 0 or 511, a stopped ring, the case where the last
fine trial is the best code, a part exactly on a code, a 20 MHz REF, a 16-cycle window, each
corner's nominal part of the model and eight parts drawn from the model's population. It also runs
48 parts from the extracted core's code tables at tt, ss and ff (27 C, 1.8 V), which tools/code_tables.py
writes to tests/cases from the records of `make code-tables` in runs/tables (57, 59 and 51 CPU-minutes
at tt, ss and ff, uncommitted on 61d2fec), each table scaled so that 256 MHz falls at one of 16 places
along a coarse step, and prints each chosen code's error against 256 MHz under table_error_pct (own
row table_trim_error). It prints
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

`make sim` runs the macro bench from the held imbalance and the standby bench beside it, both without
mismatch, and answers in about 20 s at one corner (31 s of CPU at tt, a development run on commit
92f4208's circuit).

## Error model

powtick/model.py computes f = 1/(4 t_d) with t_d = R_L C_node g(alpha) for each stage, where alpha =
(63 + COARSE)/168 is the latch share, g(alpha) is an order-4 fit of the stage's normalised delay,
C_node holds the fixed MIM with the parasitics and the switched units with their measured bend,
R_L carries the kit's res_high_po tc1 and tc2, and a bias term and a supply term give the drift. The
bias term raises f as the tail current to a fitted gain exponent, and the same exponent carries the
bias's own mismatch, a current factor common to every unit of a part. The model bench fits these at
each corner from runs of the extracted core with its bias and converter load (coarse 0, 6, 12, 18,
25 and 31 at FINE 0, FINE 0, 8 and 15 at coarse 6 and 25, fresh runs at the other temperatures and
supplies, a sampled run of 24 copies of the steering, the load and the bank, 24 sampled runs of the
bias into the ring's unit sources, and the stage's `.noise`), then runs the whole macro at the
model's trimmed code and prints the agreement. `make params` writes the same fits at tt, ss and ff
into powtick/params.csv, which the population and the window bench read. The model bench still
steps its ring codes on the running ring (15 ns of settling, 45 ns after a toggle of bit 4), and two
of its readings (0,0 after 6,15, and 31,0 after 25,15) follow a release of every fine bit, which
reads about 0.1% fast at tt (doc/failure-fine-code-reading.rst). Its fits have not been moved to
the fused reading. The transistor run that the model row compares with starts from its own
operating point.
`python3 -m powtick.model population --parts 2000 --seed 7` (`make population`) draws process
between the corners and mismatch from the sampled spreads, runs the search with window
quantization and prints the post-trim yield. It also prints each corner's untrimmed spread at code
16,0, and with `--sampled build/montecarlo` (which `make population` adds once `make montecarlo`
has run) the transistors' spread at the same code from the sampled trim runs beside it.

In CI 58fbaa1, on the redrawn bank and the parameter table of commit d4d800b, the agreement was
0.48% at tt, 0.003% at ss and 0.12% at ff, and the jitter estimate 5.8 to 8.2 ps. In CI 61d2fec it was
0.004%, 0.07% and 0.08%. The population of 2000 parts on the parameter table of `make params` at commit
4c45aa4 (runs/montecarlo/population_20261222.txt, 2.0 s of CPU, with `--sampled` on CI 61d2fec's
trim runs) had every part within 0.5% after trim (worst 0.48%) and within 8% of drift (worst
4.41%). Its untrimmed spread at code 16,0 is 1.18% at tt, 0.99% at ss and 1.07% at ff, against
0.60%, 0.68% and 0.47% over CI 61d2fec's five trim samples at each corner, so the model draws the
wider mismatch of the two. The table's sampled bank spreads come from the model bench's readings on
the running ring, which at ff sit on floating bottom plates (2.38% a unit against 0.43% at tt), and
that widens the model's ff spread.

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
CPU, which is longer than a working session on this machine. `make trim` prints that estimate and the
record's path when it starts, and a stopped run's record counts the CPU time of every process under
it. No run at 160 cycles has finished (the two stopped ones are in doc/development.rst), and the
runs above were made on the bias before its matching.

One whole run used 40-cycle windows (`make trim FREF=10e6 WIN_CYCLES=40`, TARGET 256,
runs/trim/tt_fref10MHz_win40_20261221T113122Z.txt, commit cb5a99c). It took 12659 s of CPU for
53.4 us of the macro. The logic counted 10 windows, at codes 256, 128, 192, 224, 240, 232, 228, 226,
225 and 223, and DONE rose at 53.0 us with code 224 (coarse 14, FINE 0), which counted 257. Code
225 counted 255, as far from TARGET, and the search keeps the first of two equal errors. CLK then
ran at 257.69 MHz, 0.66% above 256 MHz. With 40 cycles one count is 0.39% of the frequency, so this
window cannot resolve the 0.5% row. The 160-cycle default is there for that reason: there a count is
0.1%, and the model's tt part puts codes 224 and 225 at 1031 and 1023 counts, against 1024.

## CI time

`.ci/run` checks the tools, installs numpy and pytest for the python3 that comes first on the path
where they are missing, puts Icarus 13 ahead of the distribution's, and runs `make test`: the core
is drawn, extracted and folded, then `signoff run` on both configurations and the project's tests
run side by side. CI 58fbaa1 took 2409 s (40 minutes) on 8 cores with nothing else running: 1932 s
for the rows, 473 s for the planted faults, and the drawn core's configuration and the 544 tests
beside them. That is over the 30-minute budget. The folded core has 275 devices against 125 before
the bank was redrawn, and the trim bench reads sixteen periods a code, so each trim run took 7.5 to
9.4 minutes. CI 61d2fec, on the bank before its redrawing, took 1610 s with one development run
beside it; the table gives each bench's runs in that CI, from the times of each run's files, with at
most eight single-threaded runs at once.

| Bench | Runs | Minutes per run | Minutes in all |
|---|---|---|---|
| trim | 15 (3 corners, 5 samples) | 4.6 to 5.2 | 71.7 |
| startup | 6 (3 corners, 2 temperatures) | 2.2 to 4.5 | 18.5 |
| standby | 40 (30 samples at tt, 5 at ss and at ff) | 0.27 to 0.43 | 13.8 |
| window | 3 | 4.1 to 4.7 | 13.2 |
| range_end | 60 (30 samples at ss and at ff) | 0.15 to 0.24 | 11.0 |
| model | 3 | 2.8 to 3.0 | 8.7 |
| cml2cmos | 18 | 0.3 to 1.3 | 8.6 |
| drift | 3 | 2.6 to 3.1 | 8.5 |
| sweep (FINE 0) | 3 | 1.5 to 1.8 | 5.0 |
| lockup | 30 (3 corners, 2 temperatures, 5 samples) | 0.14 to 0.18 | 4.7 |
| flow (up to 4 cores) | 1 | 3.2 | 3.2 |
| bias, range, bias_op, macro, loopgain, logic | 104 | under 0.35 | 4.4 |

The `.ci/run` of commit d274990 before it (1877 s, with development runs sharing the machine and
/usr/bin first on the path) gave the same transistor figures but failed the window and logic rows
and the planted logic fault, because the distribution's Icarus 12 came first on the path and the
d_cosim shim and the RTL need Icarus 13. Commit 61d2fec puts Icarus 13 ahead in the test command, and
the benches refuse another Icarus by name.

## Open findings

The pending list (`signoff/pending`) holds:

- trim_error: the trim bench's search reads each code 20 ns after setting it on the running ring,
  but a keeper recharges a released plate in about 0.7 us, so the search reads its choice 0.3 to 0.9%
  fast and the kept code lands slow (0.71% at ss and 0.53% at ff in CI 58fbaa1). The trim logic
  itself waits 8 REF cycles and counts 16 us. The bench's search is to settle as the recharge
  allows, or to take its fine phase from the fused readings.
- code_table_settle: for the same reason the code tables' 30 ns readings differ from 800 ns ones by
  up to 0.44% on the redrawn bank (runs/tables).
- cascode_margin and steer_bit4_switch: at ss, -40 C and 1.62 V the bit 4 cascode sits 24 mV below
  its vdsat, because VBC from the bias sits at 1.42 V while the tails sit near 0.62 V.
- converter_idd: driven with the ring's least swing (184 mV), the converter draws 130.09 uA at tt
  against 130.

The planted circuit faults are the latch wired as diodes (tests/faults/stage_latch_diodes.patch,
caught by latch_start) and coarse bits 3 and 4 swapped in weight in the schematic and the drawing
(tests/faults/steer_bits_swapped.patch, caught by the model row). The planted layout fault fails the
core's LVS, and the planted logic fault (tests/faults/logic_search_comparison.patch) fails
logic_bench.

The design's history (the figures of the earlier circuits against the plan, the CI time before the
bias was matched, the co-simulation notes and the production trims that were stopped) is in
doc/development.rst, and each design failure has its note in doc/.
