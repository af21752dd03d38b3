SR latch and DOUT at ss
=======================

What failed
   With pfet_01v8 pull-ups in the SR latch and the DOUT driver, the sense
   decision testbench at ss took 0.92 ns from the latch decision to DOUT for
   a 1 and 0.97 ns for a 0, against 0.8 ns in the timing budget. Wider
   latch and NAND devices had gained only 80 ps at tt.

Cause
   At ss the pfet_01v8 threshold is 0.88 V at 1.08 V, so each pull-up starts
   to conduct only in the last 0.2 V of its gate's swing. A 1 passes two such
   stages (q rising, then DOUT rising).

Fix
   The SR latch and DOUT pull-ups are pfet_01v8_lvt at L 0.35 (|Vt| 0.52 V at
   ss). On the same one-slice run the latch decision to DOUT fell to 0.65 ns
   for either value at ss. At sf the StrongARM's own pfet_01v8 pull-ups then
   left the losing output near 0.7 V, which held qb up, so they became
   pfet_01v8_lvt 2/0.35 as well. The offset sigma over the 40 samples did not
   change (7.18 mV against 7.21 mV). In the sense decision testbench the
   latch decision to DOUT is now 0.71 ns at ss and 0.66 ns at sf for a 1.
