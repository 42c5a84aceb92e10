# Powtick datasheet

Powtick is a trimmed 256 MHz clock source in SKY130 (sky130A) for the PWM counter of a buck
controller. A two-stage differential CML ring of delay-interpolating cells sets the frequency. Each
stage splits a fixed tail current between its input pair and a cross-coupled pair, and the split
sets the delay. A 5-bit coarse code moves that split through current-steering cascodes, and a 4-bit
fine code switches MIM units onto the four ring nodes. The tail current comes from a beta multiplier
on the load resistors' own material, less a flat share of the 20 uA reference. A CML-to-CMOS
converter drives CLK.

The trim logic counts CLK through a clock gate and a divide-by-4 prescaler in a window of REF
cycles, and a successive-approximation search picks the code at test. The code is then fused and
selected with FUSE_SEL, so the search runs only at test.

The figures below are still those of CI 61d2fec, on the bank before it was redrawn with a keeper on
every unit and before the steering switches were scaled. The README's Results give the redrawn
core's figures from CI 58fbaa1 (fine steps 0.43 to 0.75% at every corner), and this datasheet is to
be taken again from a CI run that meets trim_error.

Every figure below names the run that printed it. "CI 61d2fec" is the `.ci/run` of commit 61d2fec
on a clean clone, and "montecarlo" is the 30-sample trim record runs/montecarlo/20261221T192833Z.txt
(commit 396465b). CI reads the trimmed code and every fine code at the trimmed coarse code as a
fused part holds them, each from a run of its own that starts at the operating point with the code
in place. The montecarlo record was taken before that reading: it read each code 20 ns after setting
it on the running ring, before a released bottom plate had settled, so its figures are not
comparable with CI's. Each figure also names its netlist:

- "Extracted core" means the drawn core extracted with Magic (capacitance only), with the bias,
  converter and kit cells as schematic. Every bench that simulates the whole macro ran this way.
- "Schematic" means a bench of single blocks (the bias, the converter, or the core's stages, steering
  and banks) on hand-written SPICE with estimated wire loads.
- "Model" means the error model (powtick/model.py) with its parameters fitted at the corner.

## Pins

The macro has two views. The SPICE view (`powtick`) holds the analog blocks, the clock gate and the
prescaler. The trim logic (`powtick_trim`) is SystemVerilog on sky130_fd_sc_hd. Inside the macro,
CODE drives the SPICE view's COARSE (C4 to C0) and FINE (F3 to F0), BUSY drives GATE, and DIVCLK
clocks the logic's counter.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | | 1.62 to 1.98 V, one supply |
| IREF | in | | 20 uA reference current, sunk by the macro |
| EN | in | async | Oscillator enable, CMOS. With EN low CLK is held low and the reference is shunted to VSS |
| CLK | out | | CMOS clock to the PWM counter |
| REF | in | | Tester reference, 10 MHz at trim |
| RST_N | in | async | Logic reset, asserted low asynchronously, released on REF |
| START | in | REF | Runs a search. Sampled on REF without a synchroniser |
| MEASURE | in | REF | Counts one window at the present code. Sampled on REF without a synchroniser, and ignored while a search runs |
| WIN_CYCLES[7:0] | in | REF, static | Window length in REF cycles (160 for trim, 16 for the short check) |
| TARGET[11:0] | in | REF, static | Count for 256 MHz (1024 with 160 cycles of 10 MHz) |
| FUSE_CODE[8:0] | in | static | Fused code |
| FUSE_SEL | in | static | Selects FUSE_CODE onto CODE whenever no search runs |
| CODE[8:0] | out | REF | Code in use, coarse in [8:4] and fine in [3:0]. Both fields count toward slower |
| COUNT[11:0] | out | REF | Last window's count, in divided-clock cycles |
| BUSY | out | REF | High during a search or a window. Opens the clock gate |
| DONE | out | REF | High once a window or a whole search has finished, until the next START or MEASURE |

START and MEASURE must come from flip-flops clocked by REF. When both are high together, the
search runs.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference current into IREF | | 20 | | uA |
| REF frequency at trim | | 10 | 20 | MHz |
| CLK load | | 8 flip-flops and 30 fF | | |
| EN low before it is raised again | 28.1 | | | us |

The benches load CLK with the clock pins of eight sky130_fd_sc_hd__dfxtp_1 and 30 fF of wire. A
heavier load moves the duty cycle and the converter's current, and has not been simulated.

EN must stay low for at least 28.1 us before it is raised again, so that the bias reaches the
settled EN-low state from which the start-up bench starts. A shorter EN-low pulse on a running macro
can leave the bias off and CLK stopped for longer than the start-up time. The 28.1 us is the longest
time that the standby bench's supply current took to settle after EN fell on a running macro, on the
present bank with its keepers (extracted core, CI b6935c3, 40 runs: 26.8 to 28.1 us at tt and 27 C,
24.5 to 25.1 us at ss and -40 C, 1.7 to 1.9 us at ff and 125 C). That bench runs each corner at one
temperature only, and no shorter EN-low time has been shown at every corner and both ends of
temperature.

We sign off three corners: tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistor and
capacitor corners, and ff at 1.98 V and 125 C with low ones. The start-up and bias benches also run
each corner at the other end of temperature, and the range bench runs every corner at 27 C.

## Electrical characteristics

Min and max are taken over every corner, temperature and mismatch sample that the bench ran. Typ is
the tt corner: its one run, or the median of its runs where tt has several (samples, or both ends of
temperature). All figures come from CI 61d2fec unless a row
names the montecarlo record.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Netlist |
|---|---|---|---|---|---|---|---|
| Frequency after trim | Searched at each corner's own supply and temperature, 5 mismatch samples | 255.21 | 255.62 | 256.82 | MHz | | Extracted core |
| Error after trim | As above, against 256 MHz | 0.007 | 0.16 | 0.32 | % | at most 0.5 | Extracted core |
| Error after trim, 30 samples | As above, 30 mismatch samples at each corner, montecarlo, each code read 20 ns after it was set | 0.001 | 0.19 | 0.41 | % | at most 0.5 | Extracted core |
| Error of the 27 C trim (drift bench) | Searched at 27 C and 1.8 V, no mismatch | 0.13 | 0.13 | 0.26 | % | at most 0.5 | Extracted core |
| Drift after the 27 C trim | Worst of 8 points over 1.62 to 1.98 V and -40 to 125 C | 3.33 | 3.48 | 3.79 | % | at most 8 (stretch 4) | Extracted core |
| Largest rise after the 27 C trim | Over the same 8 points | +0.45 | +0.45 | +0.98 | % | | Extracted core |
| Largest fall after the 27 C trim | Over the same 8 points | -3.78 | -3.48 | -3.33 | % | | Extracted core |
| Duty cycle at CLK | At the trimmed code, 5 mismatch samples | 49.11 | 49.92 | 50.95 | % | 47 to 53 (stretch 48.5 to 51.5) | Extracted core |
| Duty cycle at CLK, 30 samples | As above, 30 mismatch samples at each corner, montecarlo, each code read 20 ns after it was set | 48.06 | 49.97 | 51.61 | % | 47 to 53 (stretch 48.5 to 51.5) | Extracted core |
| Single fine step | Each step FINE k to k+1 at the trimmed coarse code, each code from its own operating point, 5 mismatch samples | 0.29 | 0.54 | 0.89 | % | 0.4 to 0.8, pending | Extracted core |
| Frequency at code 0 | 27 C | 278.9 | 337.6 | 419.0 | MHz | | Extracted core |
| Frequency at code 511 | 27 C | 128.7 | 157.7 | 201.5 | MHz | | Extracted core |
| Coarse range | Code 0 over code 511, 27 C | 2.08 | 2.14 | 2.17 | | at least 1.9 | Extracted core |
| Fast end above 256 MHz | Code 0 at ss and 27 C, mean less 3 sigma of 30 samples | | | 7.05 | % | at least 3 | Extracted core |
| Slow end below 256 MHz | Code 511 at ff and 27 C, mean less 3 sigma of 30 samples | | | 19.70 | % | at least 3 | Extracted core |
| Largest coarse step | FINE 0, each corner's own supply and temperature | 2.75 | 2.83 | 2.88 | % | at most 4.5 | Extracted core |
| Start-up time | EN raised after it has been low for at least 28.1 us, EN to within 1% of the final frequency, coarse 0 and 31 at FINE 8, -40 and 125 C | 0.45 | 0.74 | 1.05 | us | at most 2 | Extracted core |
| Hold release | EN to the release of the start-up hold, as above | 430 | 656 | 967 | ns | | Extracted core |
| First edge | Hold release to the first CLK edge, as above | 5.4 | 7.2 | 16.9 | ns | | Extracted core |
| Supply current | tt only, code 16,8 (236.4 MHz), logic idle | | 579 | | uA | at most 800 | Extracted core |
| Supply current at the trimmed code | Each corner's own supply and temperature, clock gate and prescaler running, 5 mismatch samples | 422 | 601 | 878 | uA | | Extracted core |
| Supply current with EN low | Settled after EN falls on a running macro, 30 samples at tt and 5 at ss and ff | 0.0013 | 0.0049 | 3.96 | uA | at most 0.1 at tt | Extracted core |
| Window count against the model's count | One 1.6 us window at code 16,8 (WIN_CYCLES 16), logic in Icarus | 0.001 | 0.51 | 0.51 | counts | at most 2 | Extracted core |
| Period jitter | Estimate from the stage's .noise, not a transient noise run | 6.56 | 7.01 | 7.76 | ps | printed only | Model |
| Model against transistors | Frequency at the model's trimmed code, whole macro on transistors | 0.004 | 0.004 | 0.08 | % | at most 1 | Model and extracted core |

The window bench takes the model's count from the error model's nominal part of the corner
(powtick/params.csv) at the corner's temperature and supply. The counts were 94 at tt, 78 at ss and
115 at ff, against 94.51, 77.96 and 115.00 from the model.

The worst duty cycle of the 30-sample record (48.06%, ss sample 29) misses the stretch limit, and so
do ss samples 30 (48.45%) and 6 (51.61%), read 20 ns after the code was set. The five samples of CI
61d2fec and the drift (3.79% at ff, 125 C and 1.62 V) meet their stretch limits. The single fine steps miss 0.4 to 0.8% at every corner
and stand on the pending list until the bank is redesigned.

### Design margins

These figures are the blocks' own benches, which a designer who integrates the macro does not need
to repeat.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Netlist |
|---|---|---|---|---|---|---|---|
| Latch gain gm_L R_L | Coarse code 0 | 1.38 | 1.48 | 1.49 | | at least 1.3 | Schematic |
| Latch gain gm_L R_L | Coarse code 16 | 1.70 | 1.83 | 1.85 | | | Schematic |
| Latch gain gm_L R_L | Coarse code 31 | 1.99 | 2.15 | 2.17 | | | Schematic |
| Lock-up margin above code 31 | Latch share, -40 and 125 C, 5 mismatch samples | 0.119 | 0.119 | 0.119 | | at least 0.03 | Schematic |
| Ring current's spread | Sigma over mean of the unit current, 30 mismatch samples at each corner | 0.83 | 0.99 | 1.17 | % | at most 1.5 | Schematic |
| Bias start-up | From a 100 us supply ramp and from EN, -40 and 125 C | 0.58 | 0.84 | 1.10 | us | at most 2 | Schematic |
| Bias loop gain | Largest over frequency, -40 and 125 C | 0.289 | 0.290 | 0.291 | V/V | at most 0.8 | Schematic |
| Bias current | Including the 20 uA reference, -40 and 125 C | 44.1 | 53.2 | 66.0 | uA | | Schematic |
| Converter duty cycle | Converter alone, 256 MHz ring-like input, nominal and 5 samples | 49.60 | 50.14 | 50.78 | % | 48.5 to 51.5 | Schematic |
| Converter current | As above, with the CLK load | 86 | 126 | 203 | uA | at most 130 at tt | Schematic |
| Converter input offset | As above | -7.4 | -2.4 | 0.0 | mV | -10 to 10, reported | Schematic |

The lock-up bench moves 0 to 20 of the 168 unit sources to the latch above code 31, and every ring
still ran at the top of that ladder, so 0.119 (20/168) is a lower bound.

## Plots

![Frequency against coarse code](plots/sweep.png)

Frequency at CLK against the coarse code at FINE 0, at each corner's own supply and temperature, with
code 31,15 marked. 256 MHz falls between coarse 14 and 15 at tt, between 4 and 5 at ss (-40 C) and
between 23 and 24 at ff (125 C).

![Frequency against temperature after the 27 C trim](plots/drift.png)

Frequency after a trim at 27 C and 1.8 V, at the three supplies and both ends of temperature. The hot
points set the drift. At any one temperature the supply moves the frequency by at most 1.33% (ss at
-40 C).

![Start-up from EN](plots/startup.png)

Frequency of each CLK period against the time from EN, for coarse 0 and 31 at FINE 8. The start-up
hold keeps the ring still until the bias has settled. It is released 430 to 967 ns after EN, the
first edge follows within 17 ns, and every run is within 1% of its final frequency 144 ns after the
release. The table behind the plot keeps the first 12 periods after the release and 4 of the later
ones.

![Duty cycle over mismatch](plots/duty.png)

Duty cycle at CLK for the five mismatch samples of each corner, each at its own trimmed code, with
the limit and the stretch band.

![Drawn core](layout_core.png)

The drawn core (ring, current switches and capacitor banks).

The tables behind the plots are in doc/data. `tools/collect_results.py` writes them from the signoff
build folder of a run, and `tools/plots.py` draws the plots from them with matplotlib. Neither runs in
CI.

## Trim procedure

The production trim runs at 27 C and 1.8 V with a 10 MHz REF:

1. Raise EN at least 2 us before START, so that the ring has started.
2. Assert RST_N low, then release it with REF running.
3. Set WIN_CYCLES to 160 and TARGET to 1024, and keep FUSE_SEL low.
4. Pulse START high for one REF cycle. A START held high starts a new search when the last one ends.
5. Wait for DONE, then read CODE.
6. Fuse CODE into FUSE_CODE and tie FUSE_SEL high.

TARGET is the count of divided-clock cycles in the window at 256 MHz, so
TARGET = 256 MHz x WIN_CYCLES / (4 f_REF), and other REF frequencies up to 20 MHz only change it. The
12-bit counter holds up to 4095.

The search sets the coarse bits from the MSB with FINE at 0, then the fine bits. It keeps the code
with the least |COUNT - TARGET| over every window that it counted, and counts one ±1 neighbour on the
9-bit code when no window has counted it. Each code change waits 8 REF cycles before its window.
A search at 10 MHz takes 9 or 10 windows of 16 us, so about 0.17 ms. A window whose divided clock
never returns ends after WIN_CYCLES + 16 REF cycles with a count of 0, which the search reads as too
slow.

MEASURE with WIN_CYCLES 16 counts one 1.6 us window (102.4 counts at 256 MHz) at the present code.
We use it to check a fused part.

The error after trim in the table above comes from the trim bench. It runs the same search order on
the transistors but measures each trial's frequency in ngspice instead of counting it. The search
logic itself runs in the logic bench on model parts, where in CI 61d2fec it landed within 0.77 fine
steps of the best code over every case.

`make trim FREF=10e6` runs the procedure above on transistors: the search logic in d_cosim with
Icarus on the whole macro with the extracted core, at one corner. At 160 cycles a run needs about 11
hours of CPU, and the one started here, on the bias before its matching, was stopped after its first
window, which counted 992 at code 256 against 990.6 from the model's tt part (runs/trim). A whole run
with 40-cycle windows (TARGET 256), also on the earlier bias, took 3.5 hours of CPU and ended at code
14,0 with CLK at 257.69 MHz, 0.66% high, because one count of a 40-cycle window is 0.39%. Use 160
cycles for the trim.

## Supply current

At tt, 27 C and code 16,8 the macro draws 579 uA with the logic idle and CLK loading its eight
flip-flops (macro bench, CI 61d2fec). At each corner's trimmed code, with the clock gate and the
prescaler running as during a trim, it draws 596 to 604 uA at tt, 422 to 431 uA at ss and 870 to
878 uA at ff (trim bench, 5 samples each), so the maximum over the corners is 878 uA at ff, 1.98 V
and 125 C. The 800 uA limit holds at tt only.

Once settled with EN low, the current is 4.3 to 5.2 nA at tt (30 samples), 1.3 nA at ss and 3.4 to
4.0 uA at ff (5 samples each), so the standby maximum is 3.96 uA at ff and 125 C, where leakage sets
it (standby bench, CI 61d2fec). The blocks' own benches give the spread over
the corners:

- The bias draws 44 to 66 uA including the 20 uA reference.
- The converter draws 86 to 203 uA with the CLK load at 256 MHz.

The trim logic's current was not simulated. Its clock gate is closed while BUSY is low, so the
counter does not toggle once the part is trimmed.

## Area

| Part | Area | Source |
|---|---|---|
| Drawn core (ring, current switches, capacitor banks) | 111.0 x 131.9 um (14,634 um2) | Bounding box of the drawn core, CI 61d2fec |
| Trim logic | 7570 um2 of cells, in a core about 145 um square | Stock OpenROAD flow, a development run |

The bias, converter, clock gate and prescaler are not drawn yet, so the macro's whole area is not
known. The bias's matched devices hold about 2,700 um2 of gate (M1 and M2 960 um2 each, the PMOS
copies 494 um2, the VBN diode 242 um2 and the flat share 54 um2), which its drawing will need.

## Not yet available

- Jitter from a transient noise run. ngspice has no periodic noise analysis, so the period jitter
  above is an estimate from .noise.
- The population in a CI run. The population of 2000 parts (runs/montecarlo/population_20261222.txt,
  on the parameter table of commit 4c45aa4) had every part within 0.5% after trim (worst 0.48%) and
  within 8% of drift (worst 4.41%).
- A whole production trim on transistors with the default 160-cycle windows. The recorded run at
  160 cycles was stopped after its first window.
- The trim logic's placed area in a CI run. The area above is from a development run; CI 61d2fec
  ran the flow with 1.84 ns of setup slack, 0.12 ns of hold slack and no route violation.
- Single fine steps within 0.4 to 0.8%, which wait for the bank's redesign.
