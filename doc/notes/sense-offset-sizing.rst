Sense slice sized for offset
============================

What failed
   On the offset testbench at the sense instant the first-cut slice (input
   pair 6.72/0.15, tail 3/0.15, latch nMOS 3/0.2) gave a sigma of 10.0 mV
   at ss over 40 samples, schematic, against the specification's 10 mV,
   with no room for what the layout adds.

Cause
   The kit scales nfet_01v8's Vt mismatch by the length as well as the area:
   3.36 mV um times 1.42 at L 0.15 and 1.20 at L 0.3, so the first-cut pair
   had 5.0 mV a device. The rest of the read path adds about 5.5 mV at ss,
   because anything that changes when the slice decides, while VREF is
   still falling, moves its offset. The tail's Vt does so at 0.38 mV per mV,
   the SAE timer's read devices at 0.08 mV per ps of SAE delay.

   Runs at ss, schematic, 40 samples with seeds 1 to 40 as signoff draws
   them, each with some devices held at their nominal Vt (the first-cut
   slice, and the testbench with a range of +-160 mV, before the MIM change
   below; signoff's own run of the first cut also gave 10.04 mV):

   .. list-table::
      :header-rows: 1

      * - Case
        - Sigma, mV
        - Mean, mV
      * - first cut, every device drawn
        - 10.04
        - -11.7
      * - slice's Vt held
        - 5.53
        - -11.9
      * - input pair's Vt held
        - 6.21
        - -11.9
      * - latch pMOS's Vt held
        - 10.04
        - -11.7
      * - SAE timer's Vt held
        - 9.77
        - -10.9

Fix
   Variants of the slice at ss, otherwise as above:

   .. list-table::
      :header-rows: 1

      * - Variant
        - Sigma, mV
        - Mean, mV
      * - pair 13.44/0.15
        - 9.49
        - -50.3
      * - pair 8.4/0.3
        - 8.01
        - -36.8
      * - pair 8.4/0.3, tail 6/0.3, latch nMOS 4/0.3
        - 7.39
        - -54.9
      * - the same with an nfet_01v8_lvt tail
        - 7.99
        - -45.6
      * - the same with a 12/0.3 tail
        - 7.54
        - -71.8
      * - the same without the MIM capacitors
        - offset below -160 mV
        -
      * - the same with 1.6 um MIM capacitors
        - 7.78
        - -30.2

   The slice keeps the third variant, with the MIM capacitors grown to
   2.1 x 2.1 um so that their area stays 1.7 times the input gate's, as in
   the first cut. At 1.3 um the offset without mismatch reached -207 mV at
   ff (see the note on the offset testbench). The pair's gate is 2.5 times
   the first cut's and loads RBL and VREF by about 8 fF more a slice, and the
   tail and MIM capacitors add about 17 fF a slice to SAE.

Result
   ``signoff sim signoff/sense_core.toml sa_offset -j 2``, extracted cells,
   40 samples a corner, 2026-12-22:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sigma, mV
        - Offsets, mV
        - VREF at the sense instant, mV
      * - tt
        - 6.85
        - -80.1 to -50.0
        - 928 to 940
      * - ss
        - 8.35
        - -29.6 to +6.7
        - 915 to 930
      * - ff
        - 6.85
        - -148.3 to -119.3
        - 921 to 939
      * - sf
        - 6.56
        - -99.1 to -70.7
        - 828 to 839
      * - fs
        - 8.10
        - -47.1 to -12.5
        - 920 to 938

   The offsets lie well below zero at every corner, for the reason given in
   the note on the offset testbench: a 0 needs RBL that much below VREF at
   the start of SAE. The read margins are taken at SAE through VDD/2 and do
   not show this.

Later
   The MIM capacitors were replaced by dummy devices on the inputs, and
   HOLD now stops VREF before SAE rises (the design notes on the channel
   charge of the input pair and on VREF held through the decision).
