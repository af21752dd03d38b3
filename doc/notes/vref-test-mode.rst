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

What failed next
   With the real control, on the whole macro, the same stack of 1.0/0.15
   devices gave 41.6 mV at ff and 26.9 mV at ss, over the 40 mV limit at ff.

Cause
   1.0 um lies on the edge between two of the kit's width bins of
   nfet_01v8. Moving only the switched device to 1.1 um brought ff down to
   36 mV, and 1.3 um to 11 mV, far more than a 10% or 30% change of one
   device's strength can explain.

Fix
   Every device of the stack and the bypass at 1.5/0.15, inside the 1 to
   3 um bin. The step is 28.0 mV (ss) to 34.7 mV (tt) over the five corners in
   the vref testbench on the whole macro, and VREF at the sense instant moved
   down by about 50 mV (869 mV at tt). The price is a slower 0 at ss, where
   the 0 margin at SAE fell from 332 to 295 mV in the path testbench and SAE
   to DOUT rose from 1.22 to 1.82 ns. The eight-cycle macro_short run at ss
   went from 4.38 to 4.93 ns of access time with this change and the merged
   dummy drains of the same revision.
