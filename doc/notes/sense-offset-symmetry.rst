Sense offset and latch symmetry
===============================

What failed
   The offset testbench without mismatch gave -10.5 mV at tt, and the 40
   samples had a mean of -7.0 mV and a sigma of 7.5 to 8.7 mV, against 7 mV
   in the budget. With both inputs near VDD at ff, a 60 mV step (RBL at VDD,
   VREF 60 mV below) was decided as a 0.

Cause
   The SR latch had a wider pull-down on the qb gate (3.36 um) than on the q
   gate (1.68 um), so outp carried more gate load than outn and the StrongARM
   leaned towards a 1. The latch nMOS at 2/0.15 (6.1 mV of Vt sigma each)
   added about 5 mV at the input. With both inputs far above threshold, the
   4 um tail emptied the inner nodes in about 30 ps, before 60 mV could
   separate them.

Fix
   Both NAND gates are equal (pull-downs 3.36 um). The final slice gives
   +1.1 mV at tt without mismatch. The latch nMOS are 3/0.2. At L 0.5 they were slower and
   the ss case with RBL at VDD did not decide at all. The tail is 3 um, which
   decides the ff case correctly and costs 0.07 ns on a weak 0 at ss. The 40
   samples now give a sigma of 7.18 mV and a mean of +0.9 mV.
