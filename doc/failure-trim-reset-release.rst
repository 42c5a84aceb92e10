Search and window could leave reset a REF cycle apart
=====================================================

Seen in a reading of the first cut of rtl/powtick_trim.sv, made while the
trim logic went through the stock flow. No simulation failed on it.

Cause. The search had its own two-flop reset synchroniser on RST_N, beside the
one inside the window logic. Both sampled the same asynchronous edge, so when
RST_N rose near a REF edge one could release a cycle before the other, and a
START in that cycle would reach a window still held in reset.

Fix. RST_N is synchronised once in powtick_trim. The window logic gets that
synchronised reset, and a second synchroniser on it resets the search, so both
see a REF-synchronous release and leave reset on the same REF edge. The logic
bench's reset test and its cases pass with it (.ci/run of 4daf443).
