TM shift at ff in the model's read path
=======================================

What failed
   The read path run that sets the model's parameters gives a TM shift of
   42.9 mV at ff, over the specification's 40 mV, and 27.7 to 35.3 mV at the
   other corners (``signoff sim signoff/sram16x16.toml model --corner ff``,
   2026-12-23, extracted sense core). The project row ``model_tm_shift``
   misses there.

Cause
   Not traced yet. What is known:

   * The figure is the difference of VREF at the sense instants of two reads
     of word 0 (5555), with TM 0 and TM 1. Taken as SAE passes 0.1, 0.3 and
     0.5 VDD it is 39.8, 41.2 and 42.8 mV, and the two reads with TM 0 (words
     0 and 1) agree within 1 mV, so it is not an artefact of the sense
     instant's sampling. Breakpoints every 40 ps in place of 80 ps moved it
     by 0.2 mV.
   * The vref testbench gives 30.0 mV at ff on the whole macro, reading a
     word of 0s with every unselected row at 0. In a run of it at ff the
     points on either side of the sense instant lie 84 and 111 ps apart in
     its two reads, so its levels there are interpolated across VREF's step.
     An earlier schematic core gave 30.7 mV at ff with a 1 ns step limit and
     40.8 mV with 0.1 ns (note on the VREF shift and the step limit), and the
     crossings gave 40.2 to 43.8 mV at three fast crossings.
   * The shift grows with the time from RVG falling while VREF settles: at ff
     it is 27 mV 0.2 ns after RVG and 43 mV at 0.4 ns, and the sense instant
     lies 0.47 ns after RVG there.

Fix
   The cause was the replica, not the read path run. Once the vref
   testbench placed its points every 20 ps, it gave 42.1 mV at ff
   too (note on the VREF shift and the step limit). The replica's TM bypass
   is now 1.5/0.25, which shorts the third diode less well.

Result
   The read path run gives 28.6, 23.7, 33.2, 22.0 and 24.6 mV at tt, ss, ff,
   sf and fs (``signoff sim signoff/sram16x16.toml model --corner C``,
   revision 07a0227, 2026-12-23), inside 20 to 40 mV at every corner.

Later
   Once HOLD stopped VREF, 1.5/0.25 left the shift at sf under 20 mV, and
   the bypass is 1.5/0.2 (the design note on the TM shift under HOLD).
