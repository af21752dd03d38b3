Blocks, ports and wire loads
============================

Every block is one hand-written subcircuit in ``cells/``, named as its file.
The leaf blocks are listed in the signoff configuration, and the levels above
them are included by the benches. Ports are given in subcircuit order. Buses
are flattened to numbered names (``RBL0`` to ``RBL15``), bit 0 first.

Signal conventions
------------------

* A name ending in ``_B`` is active low. Everything else is active high.
* ``RVG<r>`` is the read virtual ground of row r (RD_VGND in the architecture).
  It sits at VDD and is pulled to VSS for the read pulse of the selected row.
* A stored 1 means Q high and QB low. A 0 has QB high, which turns MR on.
* ``PCH_B`` low precharges every RBL, every replica bitline and every WVG node.
* Hd cells are instantiated with their kit port order, with VNB on VSS and VPB
  on VDD.

Leaf blocks
-----------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - bitcell
     - ``WBL WBLB WVG RBL RVG VDD VSS``
     - 7T cell. MWL (Q to WVG, gate WBLB), MWR (QB to WVG, gate WBL),
       MR (RBL to RVG, gate QB). Inner nodes ``q`` and ``qb``.
   * - wvg_switch
     - ``WVG PCH_B WWL VDD VSS``
     - Per-bit write virtual ground. pMOS to VDD from PCH_B, nMOS to VSS from WWL.
   * - write_driver
     - ``D M WDE WBL WBLB VDD VSS``
     - WBL = WDE and M and D, WBLB = WDE and M and not D. Both low otherwise.
   * - rd_driver
     - ``RSEL_B RVG VDD VSS``
     - RVG follows RSEL_B: low while RSEL_B is low, VDD otherwise.
   * - rbl_precharge
     - ``RBL PCH_B PCH VDD``
     - Holds RBL at VDD while PCH_B is low. A dummy on PCH, the complement,
       takes back the charge that the precharge device leaves on RBL as it
       turns off.
   * - vref_replica
     - ``VREF RVGR PCH_B TM HOLD VDD VSS``
     - One replica bitline with the load of an RBL, its own precharge and its
       diode stack to RVGR, which a switch opens while HOLD is low. Sixteen
       are joined at VREF.
   * - sense_slice
     - ``RBL VREF SAE DOUT VDD VSS``
     - StrongARM with an nMOS input pair, SR latch and DOUT driver. RBL and
       VREF are the input gates themselves. A dummy on each input returns
       the input device's channel charge, on SAE for VREF and on SAE delayed
       by two stages for RBL.

Control stages that are custom transistors (input latches, latch enable, cycle
decode, clock buffer, SAE timing, PCH_B driver) are leaf blocks too, with their
ports given in their own files. The hd cells (the decoder, the replica row's
nand3_2 and the harness's buf_2) are simulated from the kit's own layout,
extracted with capacitance, because the kit's SPICE gives their transistors no
junction areas.

Levels above
------------

.. list-table::
   :header-rows: 1

   * - Level
     - Ports
   * - array16x16
     - ``WBL0..15 WBLB0..15 RBL0..15 RVG0..15 WWL0..15 PCH_B VDD VSS``
   * - decoder
     - ``A0..3 RWE WWE RSEL_B0..15 WWL0..15 VDD VSS``
   * - control
     - given in its file
   * - sram16x16
     - ``CLK CEN WE ADDR0..3 DIN0..15 WMASK0..15 TM DOUT0..15 VDD VSS``

Cell instances in the array are ``xr<r>c<c>`` and their switches
``xw<r>c<c>``, so the Q node of row 3, column 5 of the macro is
``xdut.xarray.xr3c5.q``.

Wire-load estimates
-------------------

The floorplan estimate puts a bit (cell and its wvg_switch) on a pitch of
4.0 um along a row and 3.0 um along a column, a sense slice and its replica
below each column at the column pitch, and the drivers at the array's edges.
Wires are taken at 0.15 fF/um on met1 and met2 at minimum width and 0.2 fF/um
on wider met2. Each estimate is a plain capacitor (and resistor, where the
current is large) placed in the level that owns the net, with its length in a
comment. Once a block is drawn its estimate is replaced by its extraction.

.. list-table::
   :header-rows: 1

   * - Net
     - Length
     - Estimate
     - Placed in
   * - RBL
     - 48 um of array and 12 um to the slice
     - 9 fF
     - array16x16
   * - WBL, WBLB
     - 48 um of array and 8 um to the driver
     - 8.4 fF each
     - array16x16
   * - RVG
     - 64 um of row and 6 um to the driver, met2 0.6 um wide
     - 14 fF and 14.6 ohm, as a two-segment ladder
     - array16x16
   * - WWL
     - 64 um of row and 6 um to the decoder
     - 10.5 fF
     - array16x16
   * - replica bitlines
     - 16 lines, each the same as RBL
     - 9 fF each, 144 fF on VREF (the replica is a drawn cell and carries no wire estimate)
     - sram16x16
   * - VREF
     - 64 um across the slices
     - 10 fF
     - sram16x16
   * - SAE
     - 64 um across the slices and 20 um from control
     - 12.6 fF
     - sram16x16
   * - PCH_B
     - 16 rows of 70 um and two 70 um lines along the slices
     - 190 fF
     - sram16x16
   * - WDE
     - 64 um along the write drivers and 10 um from control
     - 11 fF
     - sram16x16
   * - RSEL_B
     - 10 um from decoder to rd_driver
     - 1.5 fF
     - sram16x16
   * - DOUT
     - 30 um from the slice to the macro's edge
     - 4.5 fF
     - sram16x16
   * - RWE
     - 70 um from control along the read gates
     - 10.5 fF
     - sram16x16
   * - WWE
     - 64 um from control along the write gates
     - 9.6 fF
     - sram16x16
   * - A0 to A3
     - 20 um from control to the predecoders
     - 3 fF each
     - sram16x16
   * - DATA, MASK
     - 4 um for column 0 to 64 um for column 15, from control along the
       write drivers
     - 0.6 to 9.6 fF
     - sram16x16
   * - WWL to the word-line sense
     - 10 um for row 0 to 55 um for row 15, down the decoder to control
     - 1.5 to 8.25 fF
     - sram16x16
   * - CLK, CEN, WE, ADDR, DIN, WMASK
     - 20 um from the pin to control
     - 3 fF each
     - sram16x16
   * - TM
     - 70 um from the pin across the replicas
     - 10.5 fF
     - sram16x16
   * - latch enables (en, en_b)
     - 100 um along the 38 input latches
     - 15 fF each
     - control
   * - CLK_BUF
     - 20 um to write_pulse
     - 3 fF
     - control
   * - active, write, arm, wwl_any
     - 20 um between control stages
     - 3 fF each
     - control
   * - latched CEN and WE
     - 10 um to the cycle decode
     - 1.5 fF each
     - control
   * - replica RSEL_B
     - 10 um to the replica rd_driver
     - 1.5 fF
     - control
   * - RVGR
     - 64 um across the slices and 6 um to the driver
     - 14 fF and 14.6 ohm, as a two-segment ladder
     - control
   * - dummy bitline
     - 48 um of column and 12 um to the detector
     - 9 fF
     - sae_timer
   * - predecode lines
     - 48 um along the final gates
     - 7 fF each
     - decoder
   * - address complements
     - 10 um to the predecoders
     - 1.5 fF each
     - decoder

Benches load DOUT with 20 fF of user routing and the input of a
sky130_fd_sc_hd__buf_2.

Stability and start-up
----------------------

The macro has no feedback amplifier and no self-biased block, so no
stability or start-up row applies to it. Every analog node is either driven
by a logic stage or set by a device that the access itself switches on: the
StrongARM latch regenerates only while SAE is high and is reset by it, VREF
is precharged to VDD and pulled down by diode-connected replicas during the
read pulse, and RBL sits on the fight of its read devices. No block holds a
bias current between accesses, and nothing needs a start-up circuit. The
checkerboard testbench starts from a supply ramp with no initial condition
on the array, the latches or the slices.
