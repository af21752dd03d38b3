Read device size
================

What failed
   Over 200 mismatch seeds the read of 0 was wrong or undecided in 12 seeds
   at ss and 17 at fs (make margin200, 2026-12-22 and 23), with the 0 level
   at the sense instant spread by a sigma of 129 to 185 mV.

Cause
   make margin-split (2026-12-23, schematic array, extracted sense core)
   gave each device group seeded Vt shifts of the kit's sigma with the
   kit's mismatch off. The selected cell's read device alone carried 81% of
   the margin 0 variance at ss and 76% at fs, and moved the 0 level by about
   3 mV for every mV of its threshold, because RBL is still falling at the
   sense instant and its slope is that device's current. The 15 unselected
   read devices moved it by 0.01 mV. The SAE timer's four minimum read
   devices set most of the margin 1 variance through the sense instant
   (sigma 54 to 70 ps).

Fix
   MR is 0.84/0.3, where the kit gives a Vt sigma of 12 mV against 55 mV at
   0.42/0.15, and about the same current. The timer discharges its dummy
   bitline through four devices of the new size, and the lumped off drains
   of the replicas and the timer follow the new width and length. The QB
   node carries about 1.6 fF more gate, which slows the recovery of a
   written 0 (written_margin_0 in read_margin).
