Attempts on rows not yet met
============================

Each attempt names the design it was made on and the run that measured it.
A row stays on the pending list until it is met, or until three attempts and
an analysis show it out of reach.

drift (at most 8%)
------------------

The row is met since the second circuit (beta-multiplier bias, W = 64 um
latch with L = 0.25 um). The runs below record the first circuit's misses and
the two settings of the subtracted share that the plan asks for. The share
kept is 2/17, chosen for latch_start (attempt 5 there), since the share does
not move the hot points that set the drift.

1. Latch W = 64 um, latch share 0.417 to 0.546, 2.0 kOhm loads, fixed MIM of
   59 units of 1 um. Run: ``signoff sim signoff/powtick.toml drift --corner tt``
   (development run of this design, not kept). Trimmed to code 18,2 at
   256.42 MHz; worst drift 11.55% at 125 C and 1.62 V (226.8 MHz), +8.7% at
   -40 C and 1.98 V. The ring's frequency follows gm_P / C of the input pair,
   and the pair's gm in weak inversion falls as the temperature rises, so the
   hot corner is slow. The knob that the plan names is a PTAT share in the
   steering that moves current toward the input pair when hot; it is not built
   yet.

The later latch change against lock-up (W = 96 um, latch share 0.358 to 0.488)
was not aimed at drift. With it the drift is 12.6% at tt (125 C, 1.62 V) and
11.4% at ss (sign-off run of commit 5471889).

2. Second circuit, beta-multiplier bias with a subtracted share of 2/17
   (0.12). Run: ``signoff sim signoff/powtick.toml drift --corner tt``
   (development run, not kept). Trimmed to code 14,1 at 256.49 MHz; worst
   drift 3.55% at 125 C and 1.8 V, +1.58% at -40 C and 1.62 V.
3. The same with a subtracted share of 4/17 (0.235), kept until latch_start
   missed at ss with it. Same
   command (development run, not kept). Worst drift 3.55% at 125 C and 1.8 V,
   +1.12% at -40 C and 1.62 V. The share moved the cold points and not the
   hot ones: with this stage the frequency follows 1 / (R_L C) times a
   function of the swing over n U_T, and a larger current raises both gm_P
   and the latch's strength, so the R_L tempco (+6% at 125 C) sets the hot
   point.

latch_start (gm_L R_L at code 0 at least 1.3)
---------------------------------------------

The row is met since attempt 5. The first two attempts were on the first
circuit. The loopgain bench runs the stage, steering and bias from their
schematic in every attempt.

1. Latch W = 64 um at a latch share of 0.417: 1.13 at tt (loopgain bench,
   development run, not kept).
2. Latch W = 96 um at a latch share of 0.358, lowered so that code 31 stays
   below the latch share where the ring can lock: 1.03 at tt, 1.32 at ss and
   0.76 at ff and 125 C (sign-off run of commit 5471889). The ring still starts
   at code 0 at tt, but without the plan's margin, and not at ff.
3. Second circuit: latch W = 64 um, L = 0.25 um, 360 mV of swing, share
   0.363 at code 0, tail current from the beta-multiplier bias. gm_L R_L at
   code 0 is 1.40 at tt, 1.32 at ss (-40 C) and 1.41 at ff (125 C)
   (``signoff sim signoff/powtick.toml loopgain``, development runs, not
   kept). Met at every corner with the subtracted share of 2/17.
4. The same with the subtracted share of 4/17 then kept for drift: 1.41 at
   tt, 1.27 at ss and 1.45 at ff (unfinished ``.ci/run`` of commit 21f977a;
   1.2695 at ss again in a development run). The larger share lowers the
   current at ss and -40 C, and with it the swing, so code 0 misses 1.3 there.
5. Subtracted share back to 2/17 (out_units 19, flat_units 2, the same 1.18 uA
   unit at tt), and two units moved from the pair's fixed group to the latch's
   (latch 63, pair 74), so that code 0 sits at a latch share of 0.375 and code
   31 at 0.560. gm_L R_L at code 0: 1.4485 at tt, 1.3589 at ss and 1.4565 at
   ff (``signoff sim signoff/powtick.toml loopgain --corner tt|ss|ff``,
   development runs, not kept). The share alone gave 1.3185 at ss, and the
   share with latch 62 and pair 75 gave 1.3387. Moving two units shifts every
   code by two, which also puts 256 MHz at tt at coarse 14, in the lower half
   of the codes (trim bench at tt on the extracted core, development run).
   Met.

fine_step (every single step 0.4 to 0.8%)
-----------------------------------------

The row reads each of the fifteen single steps at the trimmed coarse code,
each code from its own operating point, at tt, ss and ff with five mismatch
samples.

1. The first drawn bank: plates of a bit joined on second-metal lines that ran
   under other bits' plates, off plates floating, fixed MIM of 42 units. Steps
   0.37 to 0.82% at tt, 0.44 to 0.89% at ss and 0.29 to 0.74% at ff, 43 of 225
   outside (CI 61d2fec). They fell along the code from about 0.75% to 0.45%,
   because the plates of different bits coupled by up to 3.4 fF
   (doc/failure-bank-plate-coupling.rst).
2. The bank redrawn as a row of unit cells, each with its own plate line,
   switch and keeper, fixed MIM still 42 units. The fine sweep at coarse 14
   (development runs, not kept) fell only by about 10%, as 1/C, but sat low:
   0.51 to 0.46% at tt, 0.63 to 0.57% at ss and 0.46 to 0.35% at ff, with the
   keepers at about 12 nA (doc/failure-keeper-current.rst).
3. The same with the fixed MIM cut to 27 units, which raises every step by
   about a seventh and puts tt near 0.6%. The trim bench at each corner
   without mismatch, reading sixteen periods a code (development runs, not
   kept): 0.53 to 0.65% at tt (coarse 20), 0.63 to 0.75% at ss and 0.44 to
   0.54% at ff (coarse 27). With mismatch, five samples a corner (CI
   58fbaa1): 0.54 to 0.66% at tt, 0.61 to 0.75% at ss and 0.43 to 0.55% at ff,
   every one of the 225 steps inside. Met.

Analysis. The steps at ss and ff stand about 1.55 : 1 at the same code, while
the window allows 2 : 1 for the two corners and the fall along the code
together. An off unit leaves C_u C_p / (C_u + C_p) on the node, so the step
goes as C_u^2 / (C_u + C_p). With C_p = 1.8 fF beside C_u = 3.13 fF, a change
of the MIM corner moves the step by about 1.4 times as much, against about
0.45 times through the node, and the model's fitted unit step reads 3.10 fF
at ss, 2.26 fF at tt and 1.57 fF at ff (make params on commit d4d800b). A
larger unit plate, with the fixed MIM grown to hold the step, lowers C_p's
share and with it the corner spread, should the margin at ff (0.43%) prove
too thin in the 30-sample record.
