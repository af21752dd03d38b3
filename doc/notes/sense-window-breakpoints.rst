Time points at the sense instant
================================

What failed
   The first read path run for the model gave a TM shift of 41.9 mV at tt
   against 35.4 mV in the vref testbench, and the two reads with TM 0 gave
   VREF 4 mV apart at their sense instants. It sampled the sense instant with
   pulse sources of zero width, pulse(0 1 T 20p 20p 0 40p N), as meant to
   place a point every 20 ps. The points around SAE rising were 100 to 150 ps
   apart.

Cause
   ngspice places breakpoints for such a source only through the end of its
   first rise. A test deck with a 40 ps period, zero width and ten periods had
   points at 0, 2, 6, 14 and 20 ps after the start, and from there steps that
   doubled up to the step limit. With a width of 10 ps the breakpoints come
   every 10 ps. VREF moves by up to 2 mV/ps while SAE rises, because the
   slices' MIM capacitors step it up and the latch kickback pulls it down, so
   VREF taken between points 120 ps apart misses that peak by several mV. The
   wide steps also moved the sense instant itself by 35 ps at tt.

Fix
   Each read of the read path run has a PWL source whose corners, every 80 ps
   from 0.6 to 4.2 ns after its edge, are breakpoints. ngspice takes four or
   five points between two of them. At tt the run then gave VREF within
   0.5 mV in both reads with TM 0 and a TM shift of 35.3 mV, and at ff the
   shift moved by 0.2 mV between a corner every 80 ps and every 40 ps
   (42.86 and 42.67 mV). The run took 59 s of CPU at tt with the windows,
   against 38 s without them.

   The read_margin and vref decks had the zero-width pulse form too. They
   now take PWL windows with a corner every 40 ps (scripts/sense_window.py),
   as the note on the VREF shift and the step limit describes.

   A behavioural source on a capacitor that follows SAE through a narrow
   Gaussian was also tried, to make the step control shorten the steps
   there. It did not shorten them in the read path run, and in a small deck
   the solver stepped over the whole pulse.

Later
   The MIM capacitors were replaced by dummy devices on the inputs, and
   HOLD now stops VREF before SAE rises (the design notes on the channel
   charge of the input pair and on VREF held through the decision).
