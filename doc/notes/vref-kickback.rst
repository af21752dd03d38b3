Kickback on VREF
================

What failed
   In the read_window testbench at ss and fs every column read a word of
   zeros as ones (dout_errors 16), although VREF was about 0.5 V above RBL
   at the sense instant. The first sense decision testbench had not shown
   this, because its inputs came from 2 kOhm sources.

Cause
   When SAE fires, the VREF-side input conducts and its drain falls by VDD.
   The charge through its gate-drain capacitance took VREF from 0.81 V to
   0.67 V at fs within 0.3 ns, below the input threshold (0.73 V), and only
   the replica diodes, which can only pull down, hold VREF. A stored 0 leaves
   the RBL-side input off, so RBL0 took no kick, and the decision took more
   than 2 ns.

Fix
   A 1.3 x 1.3 um MIM capacitor from SAE to each input (about 3.4 fF) steps both
   inputs up by about 0.1 VDD as SAE rises. The capacitors are equal, so the
   step is common mode. On one slice and one replica at ss, a 0 with VREF at
   0.79 V then decided in 0.46 ns instead of 3 ns. The testbench inputs now
   stay in place until DOUT is checked at the end of each run, and read_window
   also prints the margins at SAE through 0.1 VDD, before the step.

Later
   The MIM capacitors were replaced by dummy devices on the inputs, and
   HOLD now stops VREF before SAE rises (the design notes on the channel
   charge of the input pair and on VREF held through the decision).
