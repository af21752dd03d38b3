Standby current of the whole macro
==================================

The standby testbench runs the whole macro from initial conditions on the
array, reads word 0 once and then stops CLK low with CEN high. The current
is the mean of i(vsupply) from 250 to 450 ns, which must agree within 1%
between the two halves of that window, and every DOUT must hold within
0.1 VDD of a rail (``supply_current.py idle``). Word 0 holds the same value
in every bit, so the run leaves every DOUT at that level.

What failed
   * With the trapezoidal rule, i(vsupply) alternated between +110 and
     -38 uA from one 1 ns step to the next at ff, around its mean.
     The 0.5 ohm supply resistor into the macro's capacitance rings that way
     under the trapezoidal rule. Its mean over 200 ns agreed with a run under
     Gear integration within 0.1%, but no single point meant anything, and
     neither would a check that the current has settled.
   * The first deck set DOUT by ``.ic`` on q and qb of every slice, and on outn
     and outp as well. DOUT came up high in every slice for either setting,
     so something in the power-up from 0 V under ``uic`` rewrites the SR
     latches. We did not trace which node does it.

Fix
   The deck uses Gear integration, and DOUT is set by a real read of word 0,
   with the input timing of the patterns. Both are stated in the deck.

Result
   ``make standby`` on revision 5c66f6a, 2026-12-24, ff (1.32 V, 70 C),
   sense slice and VREF replica extracted, other blocks schematic, CLK
   stopped low:

   .. list-table::
      :header-rows: 1

      * - Last word read
        - Standby current, uA
      * - 0x0000, every DOUT low
        - 57.3
      * - 0xFFFF, every DOUT high
        - 43.9

   The array's own leakage at ff is 0.030 nA a bit, 7.6 nA for its 256 bits
   (leakage testbench, CI run 4430f7a), so the array is a negligible part of
   this. The rest is subthreshold leakage of the logic and the slices. A
   pfet_01v8_lvt at L 0.35, which every pull-up on a timed edge uses, leaks
   0.19 uA a micron at ff with its gate at its source and 1.32 V across it,
   against 8 nA for a pfet_01v8 at L 0.15 and 15 pA for an nfet_01v8 (one
   operating point of each device alone, 2026-12-23). The 13.4 uA between the
   two rows is 0.84 uA a slice: with DOUT low, the 5 um low-Vt pMOS of the
   DOUT driver and two 2.52 um low-Vt pMOS of the SR latch are off with VDD
   across them, and with DOUT high only the two on the other side are.

   No row of the specification holds the whole macro's standby current. If
   one is added, the low-Vt pull-ups of the control and the slices are where
   it would be won, at the cost of the access time at ss that they were
   chosen for.
