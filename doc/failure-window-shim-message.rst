Window bench voided by the Icarus shim's time-reversal line
===========================================================

Seen in ``.ci/run`` of commit 61c5b37. The window bench at tt stopped with
"Error: time reversal (3.50522e-07->3.505171714e-07) in Icarus Shim VPI!",
while the runs at ss and ff passed with count errors of 0.16 and 0.35.

Cause. The line comes from ngspice's Icarus shim for d_cosim. It is printed
when ngspice rejects an analog step after Icarus has already advanced to it,
so the logic runs at most that step ahead (7 ps here). ngspice goes on, and
the run completes with its count. The bench treated every line that begins
with "Error" as fatal, so a change in the analog steps, not in the circuit or
the logic, decided whether the run counted. The log of the voided run holds
two such lines, near 350 ns and 2.25 us, both on REF edges where the logic's
outputs change.

Fix. powtick/spice.py matches this one line exactly and counts it, and the
window bench prints the count as ``shim_time_reversals``. Every other error
line still voids the run (tests/test_spice_and_args.py). The window deck also
sets ``norefvalue``, so its log no longer holds the step-by-step progress.
