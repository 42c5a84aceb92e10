Bias operating point found through the transient fallback
=========================================================

Seen in the ``.ci/run`` of commit b6dc136: in one of the bias_op bench's 90
runs (ss, sample 12) dynamic gmin stepping, true gmin stepping and source
stepping all failed, and ngspice found the operating point only through its
transient fallback, which signoff reports as a node that may float or be
unsettled. That run's unit current (0.844 uA) lay inside the other samples'
0.826 to 0.873 uA, so the figure was plausible but not trusted.

Cause. The beta multiplier has a zero-current state beside its running one,
and the larger matched devices put 16 pF on VA. Newton started from zero on
every node and, in that sample, could not climb out.

Fix. The bench gives Newton a guess near the running state (.nodeset on VA,
VP and VBN). The 90 runs of a development run and of the ``.ci/run`` of
0ee3c4c found every operating point directly; the row's figure at ss moved
from 1.158% to 1.175%. The model bench's 24 sampled bias runs needed no such
guess (no fallback in their logs in the ``.ci/run`` of 92f4208).
