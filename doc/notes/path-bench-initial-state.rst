Operating point of the path bench
=================================

What failed
   The first path bench set the 512 storage nodes of the array with .ic and let
   ngspice find the operating point. The operating point alone took 280 s of CPU
   at tt, and a 270 ns run about 13 minutes.

Cause
   ngspice's matrix load during the operating point grew with the number of .ic
   nodes. The same deck without .ic loaded its matrix in 4 s.

Fix
   The transient starts with ``uic`` from the .ic values and VDD, with every
   other node at 0 V. The bench's first 20 ns are a precharge phase, which
   settles the latches, the control and the sense slices before the first edge.
   The run now takes about 3 minutes of CPU at each corner.
