A MIM group written with mf draws one unit's mismatch
=====================================================

The fixed capacitor of each ring node's bank is 42 MIM units of 1.1 um, and
the folded netlist of the drawn core writes every set of parallel units as one
device with m and mult equal to the count. An ngspice m on a subcircuit line
makes copies that share one mismatch draw, so the group's size reaches the
model's mismatch term only through the second key.

The kit ships two ngspice model sets, and they disagree on that key for the
MIM. The older set (the per-device model files) declares w, l and mf on
sky130_fd_pr__cap_mim_m3_1 and divides its draw by sqrt(wc*lc*mf). The
combined continuous set, which signoff supplies to every bench, declares mult
on the same subcircuit and divides by sqrt(wc*lc*mult). ngspice takes a
parameter that a subcircuit does not declare without a warning, so the wrong
key leaves the group with a single unit's draw and no message.

Seen in the mim_group bench (one unit and a group of eight, both 1.1 um,
capacitance read at 256 MHz, 30 mismatch samples at tt): with the group
written m=8 mf=8, as the older set asks for, the group's sigma over mean came
out at the unit's.

.. list-table::
   :header-rows: 1

   * - Models
     - Group written
     - Unit sigma/mean
     - Group sigma/mean
     - Unit over group
   * - combined (signoff)
     - m=8 mult=8
     - 0.430%
     - 0.135%
     - 3.19
   * - combined (signoff)
     - m=8 mf=8
     - 0.430%
     - 0.381%
     - 1.13
   * - older set
     - m=8 mf=8
     - 2.58%
     - 0.94%
     - 2.74
   * - older set
     - m=8 mult=8
     - 2.58%
     - 2.24%
     - 1.15

With the combined set the kit draws 0.47% over the root of the plate's area,
and the plate is 1.25 um a side at tt, so a unit should show 0.38% and a
group of eight 0.13%. The unit's 0.430% lies one standard error of a
30-sample sigma above that. The older set draws 2.8% over the root of a
1.075 um plate, which is 2.6% for the unit.

The combined rows were made by
``signoff sim runs/mim/mim.toml mim_group --corner tt --samples 30 -j 2 --out build/mim/run``
on commit f825aa4 with the bench and its configuration not yet committed.
The mf row is the same command on a copy of the deck and the configuration in
which only the group's line was changed (not kept). signoff computed sigma
over mean with the sample standard deviation, and the run logs give the same
figures. The older set's rows come from a plain ngspice deck with the same
two capacitors, the kit's older library at tt with MC_MM_SWITCH = 1, seeds 1
to 30, and the same statistic over the 30 logs (not kept).

Cause. Only the older set's model of the MIM reads mf. The cells and the fold
already pass mult, which every model that the cells use reads in the combined
set, so the design draws correctly. The hazard is a change of key made from
the older set's files.

Fix. The design keeps m and mult on every group, MIMs included:

- The fold refuses an extracted line that carries mf, and its tests fold
  groups of MIM and MOS units and check for m and mult with no mf.
- The bank cell states beside its fixed capacitor that the simulated model
  reads mult.
- The mim_group bench and its two stretch rows (mim_unit_spread and
  mim_group_spread) run outside CI. The group's bound of 0.19% leaves three
  standard errors above 0.13% and fails a group that shares one draw.

The other MIMs in the macro (the converter's coupling capacitors and the
capacitors of the bias's start-up hold timers) are single devices and carry
neither key.
