Lock-up row judged at tt only
=============================

Seen in the ``.ci/run`` of commit 61c5b37: the lockup_margin row printed 10
values, all at tt, although the row is meant for every corner at both ends of
temperature with 5 mismatch samples.

Cause. The row gave ``at`` and ``samples`` but no ``corners``, and signoff
ran that sampled row at tt only.

Fix. The row in signoff/powtick.toml names tt, ss and ff. The ``.ci/run`` of
commit 37926d2 and the later ones print 30 values, each at least 0.119.
