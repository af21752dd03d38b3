Whole-macro run time
====================

What failed
   The first checkerboard pattern (138 cycles) took 1616 s of CPU at ss, over
   the 25 CPU minutes that a whole-macro run may take. The macro has 4,757
   MOSFETs, and the run held 3.6 GB of memory.

Cause
   Device evaluation dominates. In a 300 ns run at tt, KLU spent 58 s of 77 s
   in loading the matrix, about 4 us a device evaluation and 500 Newton
   iterations a 50 ns cycle. The kit's models put 48 model bins inside every
   transistor's subcircuit, so each instance carries its own copies, which is
   where the memory goes.

Fix
   * Every whole-macro deck uses KLU (``.option klu``). The same 300 ns deck
     took 94.5 s of CPU with KLU against 167.8 s with the default solver.
   * The transient step limit is 2 ns in the checkerboard and alternating
     benches and 1 ns in the shorter whole-macro benches. An eight-cycle run at
     tt took 138 s with a 0.5 ns limit and 103 s with 2 ns, and its access time
     moved from 3.47 to 3.52 ns, which is small against the 10 ns limit.
   * The checkerboard pattern is 124 cycles: the all-1 pass reads the upper
     eight words only, and there is one set of same-word write-then-read pairs.
     At 1 ns it still took 1473 s at sf with five runs side by side.
   * The 16 off MR drains on each replica bitline, and the 12 on the SAE
     timer's dummy bitline, are one device of their summed width, junction
     area and perimeter, which removes 251 of the macro's devices.
   * ``make check`` runs signoff with five jobs, so that five whole-macro runs
     at once stay inside the machine's memory.
