Offset testbench at the sense instant
====================================

What failed
   The first offset testbench held both slice inputs near 0.70 V, the VREF
   of an earlier replica, while VREF at the sense instant lies at 0.79 to
   0.87 V over the corners. Each input came from a 5 kOhm source onto 14 fF,
   which restores kickback within 28 to 70 ps, and DOUT was read 3 ns after
   SAE whether the slice had decided or not. At ss, where 0.70 V lies below
   the input threshold, its samples were not decisions at all.

Cause
   The common mode was never updated when the replica changed, and a stiff
   source hides what the slice does to its own inputs. VREF is held only by
   the replica diodes, which pull down, so its kickback stays. A read-0 RBL
   sits on the fight of its read devices, and a read-1 RBL floats.

Fix
   benches/sa_offset.sp now builds the read path around one slice:

   * the 16 vref_replica cells with their 144 fF of bitline wire, discharged
     by an rd_driver from an hd nand3_2, and SAE from the sae_timer with its
     dummy bitline, as in the control block;
   * all 16 slices on VREF and SAE, the other 15 reading 1;
   * RBL with its column's own load (precharge device, 9 fF of wire, a
     selected cell holding 1 and the read ports of 15 rows holding 0), driven
     from the test level through the fight resistance of a column reading 0.
     That resistance is measured in the same run on a real column, by two
     operating points 1 uA apart: 1.22, 2.86, 0.79, 1.15 and 3.14 kOhm at tt,
     ss, ff, sf and fs, with RBL0 at 0.36, 0.23, 0.51, 0.34 and 0.25 V.

   A first read of 1 gives VREF at the sense instant (SAE through VDD/2).
   The bisection then works on the split RBL - VREF taken as SAE starts
   (through 0.1 VDD), before the slice's own step and kickback move its
   inputs, over -240 to +240 mV in nine steps (0.94 mV). Each step moves
   RBL's level by the distance from the last split to the new target, so
   every split is measured, not set. Taken at SAE through VDD/2 instead, the
   split sees the inputs moving by about 1 mV/ps, and sigma at ss rose from
   10.0 to 12.6 mV with the first-cut slice.

   A step counts as a decision only if one latch output lies within 0.2 VDD
   of VSS, the other within 0.2 VDD of VDD, and DOUT within 0.1 VDD of the
   matching rail. The run of each step stops there, or 20 ns after the sense
   instant, before the next precharge at 20 MHz. scripts/sa_offset.py replays
   the bisection from the steps the deck writes, and a step that had not
   decided, a target off the bracket's middle, a decision that contradicts
   an earlier one or a bracket still on the range's edge gives no offset.
   The latch output's window is 0.2 VDD because at sf the losing side of the
   new latch rests near 0.15 VDD once its input device is nearly off.

Numerics
   The offset moved by 9 to 13 mV between a 100 ps and a 20 ps step limit,
   by a different amount in each sample (eight samples at tt), which changed
   sigma by 1 mV. With 20 ps it lies within 0.3 mV of a 5 ps limit on the
   samples checked. Bypass (``.option bypass=1``) changed it by 0.05 mV and
   saved a third of the time. A sample then takes about 16 s of CPU on the
   extracted cells (3208 s for the 200 samples of the five corners), over
   the 3 s that was aimed at.

Systematic part of the first testbench
   Its 40 samples had means of -6.7 to +0.9 mV over the corners. Without
   mismatch, with the first-cut slice, it gave +1.1 (tt), -7.3 (ss), -5.2
   (ff), -0.2 (sf) and -4.8 mV (fs). The operating point at the start of
   each run left the SR latch near its metastable point, and the state it
   settled in moved the offset: with q set to 0 first it gave +3.6 to
   +8.0 mV at tt, ff, sf and fs, with q set to 1 first -3.9 to -7.7 mV. outn
   and outp drove the upper nMOS of each NAND stack, whose channel is on or
   off by the state held, so the StrongARM saw a load that followed the last
   read. With outn and outp on the lower nMOS, whose source is VSS, the
   same testbench gives -1.1 to +1.1 mV for either state at those corners.
   At ss its figures stay meaningless, for the reason above.

Systematic part at the sense instant
   Without mismatch the new testbench gives large negative offsets: RBL must
   lie below VREF for a 0. VREF is still falling when SAE fires, and every
   slice's VREF-side input pulls it down further while it integrates, where
   RBL's fight restores its own. The MIM step that SAE couples onto both
   inputs works against this, so the offset follows the ratio of MIM to
   input gate area (schematic, the present pair 8.4/0.3):

   .. list-table:: offset without mismatch, mV
      :header-rows: 1

      * - MIM side
        - ff
        - tt
        - ss
      * - 1.3 um
        - -207
        - -126
        - -56
      * - 1.7 um
        - -162
        - -87
        - -24
      * - 2.1 um
        - -120
        - -56
        - -2

   The figures come from ``signoff sim`` on a copy of the testbench with a
   range of +-320 mV, 2026-12-22.

Later
   The MIM capacitors were replaced by dummy devices on the inputs, and
   HOLD now stops VREF before SAE rises (the design notes on the channel
   charge of the input pair and on VREF held through the decision).
