Pull-up length and write recovery
=================================

What failed
   A pull-up of 0.42/1, the geometry of the architecture's threshold table,
   left QB short of 0.97 VDD until 49 ns after the write pulse started, at sf
   1.08 V 0 C with MPR 3 sigma slow. The next sense instant comes 50 ns after
   the pulse starts, so MR would still be weak there. This was a one-cell
   exploratory transient with ideal write edges, on the schematic.

Cause
   At sf 0 C the pfet_01v8 is just below threshold at 1.08 V, and its current
   falls almost as 1/L while its gate load on the other node grows with L.

Fix
   L 0.5 at the same width. The write_recovery testbench now reaches 0.97 VDD
   19 ns after the write bitline edge at sf, and the write at fs still flips in
   1.1 ns.
