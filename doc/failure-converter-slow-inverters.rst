Converter duty cycle spread at ss with standard-threshold inverters
===================================================================

Seen in the development runs of the AC-coupled converter whose self-biased
inverters used nfet_01v8 (w=1, l=0.3) and pfet_01v8 (w=3, l=0.15), followed
by restoring inverters with cross-coupled keepers of half their strength. At
ss, -40 C and 1.62 V the duty cycle at CLK ranged from 47.0% to 53.1% over the
nominal run and five mismatch samples, against 50.3% to 51.4% at tt.

Cause. At ss and -40 C both standard devices are below threshold when their
gate sits at the inverter's own switching point (about 0.72 V on a 1.62 V
supply), so the self-biased inverters were slow and their outputs swung only
from 0.31 V to 1.10 V. The restoring inverters then switched on slow, partial
edges, where their own mismatch counts for much more time. Both sides also
share a duty error of their own (2% to 5%), which weak keepers cannot remove,
because the two outputs are then high at the same time rather than crossing.

Fix. The self-biased inverters use nfet_01v8_lvt and pfet_01v8_lvt, which swing
their outputs from 0.04 V to 1.52 V at ss. A cross-coupled stage as strong as
the inverters that drive it follows the restoring inverters, so its two
outputs cross at the mean of the two sides' edges and the shared error
cancels. With five mismatch samples the duty cycle at CLK is now 49.6% to
50.6% at every corner (cml2cmos bench, schematic).
