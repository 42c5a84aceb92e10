Converter pair in triode with standard PMOS diode loads
=======================================================

Seen in the converter's first development run at ss, -40 C and 1.62 V: with
pfet_01v8 diode loads the pair's drains sat only about 10 mV above its tail.

Cause. A standard PMOS diode drops 1.12 V at tt and 1.24 V at ss at 5 uA, which
leaves no room between the drains and a tail that follows the ring's output
common mode near VDD - 0.8 V.

Fix. The loads and their mirrors are pfet_01v8_lvt. The cml2cmos bench now
prints the least drain-to-tail voltage at every corner (row converter_headroom,
at least 100 mV): 243 mV at ss and 408 mV at tt on the schematic in the
sign-off run of commit 6f0e9b9.
