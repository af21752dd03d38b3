Test-mode step of the VREF replica
==================================

What failed
   The first replica set its diode margin with two parallel nfet_01v8 at
   L 0.5 (1.05 and 0.42 um wide) and TM switched off the narrow one, a
   strength ratio of 1.4. On one replica with its slice load, from the dummy
   row driver, the step at the sense instant ran from 14 mV (ss) to 39 mV
   (ff) 0.75 ns after RVGR fell, and it fell with time at the slow-nMOS
   corners. A ratio of two widths at L 0.15 did no better. A version with
   seven equal 0.42/1.0 devices, two of them switched, held 30 to 36 mV there
   but put 25 fF of gate on each replica bitline.

Cause
   The two widths fall into different model bins, so their current ratio
   moves with the corner. The long devices also pulled VREF towards their own
   lower threshold (0.60 V at L 0.5 against 0.69 V at L 0.15, tt), below the
   threshold of a minimum-length input pair.

Fix
   The diode is a stack of three 1.0/0.15 devices with their gates on VREF,
   and the lowest one is bypassed while TM is low. TM changes the stack from
   two to three devices at the same current density, so both states sit at
   one inversion level. On the same one-replica run the step was 28 to 37 mV
   at 0.75 ns and 26 to 32 mV at 1.5 ns over the five corners.
