Converter drew 115 uA with the bias off
=======================================

Seen in the converter's development runs with VBN at 0 V: about 115 uA at tt
and ff, with CLK parked at different levels at different corners.

Cause. With its tails off, the mirror outputs LP and LN float, and the
restoring inverters behind them sit mid-rail and conduct.

Fix. The converter takes EN. EN low pulls LP low and LN high, so CLK is held
low and the whole macro draws 0.064 uA with EN low at tt (schematic, macro
bench figure idd_off_ua in the sign-off run of commit 6f0e9b9).
