Lumped read ports in the model's read path run
==============================================

What failed
   The read path run keeps two rows of real cells and stands in for the other
   14 rows with one device a column. A single nfet_01v8 of 14 times the MR
   width (5.88/0.15) and 14 times its junction areas, gate on VDD and source
   on VDD, gave an RBL0 well above that of 14 separate MR devices. In an
   operating point of one selected MR against the pull-ups (``ngspice -b`` on
   scratch decks with the corner headers, 2026-12-23):

   .. list-table:: RBL0, mV
      :header-rows: 1

      * - Corner
        - 15 separate pull-ups
        - 1 separate and one 5.88/0.15
        - 1 separate and one 0.42/0.15 with m=14
      * - ss
        - 231.8
        - 304.1
        - 231.8
      * - ff
        - 510.2
        - 546.5
        - 510.2
      * - fs
        - 245.4
        - 345.9
        - 245.4

Cause
   The wide device falls in another width bin of the kit's models, and the
   narrow-width terms that weaken a 0.42 um device are not in it. The offset
   testbench keeps its fight devices separate for the same reason.

Fix
   Each column of the read path run has one MR device of the cell's own size
   with m=14. The kit's nfet_01v8 is not a subcircuit of ours, and its
   operating point matched 14 separate devices to every printed digit at the
   three corners above, so ngspice applies the multiplier there. The run has
   no mismatch, so the shared draw of m copies does not arise. A parameter
   named mult in place of m changes only the kit's mismatch scaling and gave
   133 to 309 mV, which is wrong.
