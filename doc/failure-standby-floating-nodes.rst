Standby current read before the bias had let go
================================================

Seen when the standby current was first read after EN fell on a running
macro (the standby bench, code 16,8): at tt the supply current took 371 us to
come within 1% of its final value, 336 us at ss and 24 us at ff. The macro
bench had read 0.006 uA 30 to 60 ns into a run that started from an
operating point with EN low, which is the figure of a circuit that never ran.

Cause. With EN low nothing held three of the bias's nodes. VBN drained
through its own diode alone, so the ring's 336 unit sources followed it and
the current fell roughly as 1/t. VBC decayed through its diode stack. The
boost gate BG kept the VDD that it had while running, because its pull-up is
off and its pass device conducts only below VP less a threshold, and its level
moved VBC and the boost copies with it. Each of these nodes ends at a level set
by leakage and by how long ago EN fell.

Fix. Three small devices in the bias, gated by EN: VBN and VBC to VSS, and
BG to VDD. After EN falls the current settles within 13.6 us at tt, 13.0 us at
ss and 0.8 us at ff (standby bench, development runs), and the standby bench
reads it from 30 to 40 us after EN falls. The end state then matches the
EN-low operating point. The bias bench's start-up stayed within 0.58 to
1.10 us over the corners and both temperatures.
