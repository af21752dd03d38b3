Precharge injection on a floating 1
===================================

What failed
   With the MIM capacitors gone, a floating RBL of a 1 still sat 13 to 23 mV
   above VDD at the sense instant in the margin200 column at ss and ff
   (schematic, no mismatch).

Cause
   When PCH_B rises, the 2/0.15 precharge pMOS turns off and pushes part of
   its channel charge and its overlap coupling, about 1 fC, onto the RBL,
   which then floats.

Fix
   rbl_precharge has a pMOS dummy with source and drain on RBL and its gate
   on PCH, the complement of PCH_B, made by an inverter at the macro's top
   level. It takes the charge back as PCH falls. Half the precharge width
   left 4 mV at ff, and 1.3 um brings the 1 to within -1 to -9 mV of VDD at
   ss and ff.

Later
   With the present SAE timer and the sense instant at SAE through 0.1 VDD,
   the highest RBL of a 1 lies 6.7 (ss) to 20.7 mV (ff) below VDD over the
   five corners (rbl1_at_vdd, CI run 53f2a07) and 6.7 to 20.7 mV below it at
   the seven crossings (make crossings, 2026-12-23).
