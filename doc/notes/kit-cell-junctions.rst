Junctions of the hd cells and unlisted control wires
=====================================================

What failed
   The hd cells were simulated from the kit's SPICE, whose transistors carry no
   ad, as, pd or ps, so every hd output had no drain junction. The control also
   counted wire in its comments that no capacitor carried: RWE (70 um), WWE
   (64 um), CLK_BUF (100 um), the latched address and the DATA and MASK lines
   (up to 64 um each). RWE is on the access path.

Cause
   The kit's SPICE netlists of the standard cells are schematic netlists
   without layout areas, and the block list covered only the nets of the
   array, the sense path and the top level.

Fix
   * Every hd cell that the macro and its harness use (and2_2, and3_4, inv_1,
     nand2_2, nand3_2, buf_2) has a ``[[cell]]`` entry in the signoff
     configuration with ``parasitics = "c"``, so signoff extracts the kit's own
     layout of the cell with its junction areas and wiring, and every bench
     simulates that netlist.
   * Every control and decoder net has a wire capacitor with its length in a
     comment, and the block list gives them all.

   The ``hd_cells`` testbench prints each cell's output capacitance with the
   output high, from the imaginary part of its admittance at 100 MHz. At tt
   (``signoff sim signoff/sram16x16.toml hd_cells --corner tt``, 2026-12-22)
   the extracted cells give the first row. The second row is the same bench
   run once from a copy of the configuration without the ``[[cell]]``
   entries, that is from the kit's SPICE.

   .. list-table::
      :header-rows: 1

      * - Output capacitance, fF
        - inv_1
        - and2_2
        - and3_4
        - nand2_2
        - nand3_2
        - buf_2
      * - extracted layout
        - 2.19
        - 2.82
        - 5.22
        - 4.75
        - 5.94
        - 3.45
      * - kit SPICE
        - 1.29
        - 2.58
        - 5.16
        - 3.26
        - 3.93
        - 2.58

   With its output high the and2_2 and and3_4 output stage's pMOS conducts, so
   its whole gate capacitance appears at the output in both netlists and the
   junctions add comparatively little.
