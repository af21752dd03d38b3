Sense decision near threshold
=============================

What failed
   The first slice had its input pair at 4/0.25 and the replica diode at
   L 0.5. In the offset testbench at tt with both inputs near 0.70 V, DOUT
   had not settled 1.5 ns after SAE, so the bisection read undecided samples
   as 0 and 11 of 40 samples printed no offset.

Cause
   VREF sat at the diode's threshold, which at L 0.5 is 50 mV below that of
   the input pair. An nfet_01v8 of W/L 16 carries about 2 uA at its threshold,
   which discharges the StrongARM's inner nodes in more than a nanosecond.

Fix
   The replica diode moved to L 0.15 (see the test-mode note), which raises
   VREF at the sense instant by about 100 mV. The offset runs were also
   lengthened to 4 ns. The input pair moved to 6.72/0.15,
   the same area, because near threshold the current per um hardly depends on
   L (gm/ID table, tt: 2.1 uA/um at L 0.15 and 1.8 uA/um at L 0.5, VGS 0.7 V).
