Write driver edge at ss
=======================

What failed
   The first output inverters (n 0.84, p 1.68) raised WBLB in 0.97 ns (10 to
   90%) at ss in the disturb_array testbench, at the edge of the 1 ns aim. A plain
   testbench with 16 write-device gates as the load had shown 0.71 ns.

Cause
   In the array the write devices' gates carry Miller charge from their
   drains, and the wire and the driver's own drains add to it.

Fix
   p 2.52. The edge is now 0.68 ns at ss and 0.88 ns at sf, and the column
   disturbance at ss did not change (0.017 VDD).
