Write recovery testbench, lost figures
======================================

What failed
   The first cut of the write_recovery testbench printed all its figures at
   the end of the control block, and ngspice reported no such variable for
   every figure of the first transient.

Cause
   Each analysis starts a new plot, and vectors made with ``let`` belong to
   the plot that was current. After the operating point and the second
   transient, the first transient's vectors were out of reach.

Fix
   Each figure is printed right after the analysis that makes it.
