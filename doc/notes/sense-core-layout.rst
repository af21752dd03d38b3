Layout of the sense core
========================

sense_slice and vref_replica are drawn by layout/sense_core.py, which writes
one GDS a cell to build/gds (``make layout``). Both are checked by
``signoff run signoff/sense_core.toml``: the kit's KLayout rules and Magic's
full rules, LVS against cells/sense_slice.spice and cells/vref_replica.spice,
and Magic's capacitance extraction, which every sense core testbench and,
through their layout keys, the macro's testbenches simulate.
``make pictures`` draws doc/sense_slice.png and doc/vref_replica.png.

Sense slice
-----------

The slice is 8.0 um wide and 29.3 um tall, twice the 4.0 um column pitch of
the floorplan estimate, so the slices stand in two staggered rows. Its rows,
from the VSS rail at the bottom:

* the tail, two fingers of 3/0.3 with its drain in the middle;
* the input pair in one diff, fingers of 4.2/0.3 in the order A B B A (A on
  RBL, B on VREF), with dummy poly strips beyond both ends. p lies at the two
  ends and n in the middle region, which is twice as long, so both drains
  have 2.44 um2 of junction;
* the latch nMOS, two fingers of 2/0.3 a side, mirrored about the centre;
* in the nwell, each latch pMOS over its nMOS drain, so that one li column
  carries outn (left) or outp (right), and the four reset pMOS at the edges;
* the VDD rail, the SR latch pMOS and the DOUT driver pMOS, the NAND nMOS
  stacks and the driver nMOS, and the VSS rail at the top.

The two MIM capacitors, 2.1 x 2.1 um each, lie either side of the centre
over the input pair, on one met3 bottom plate that is SAE. Their top plates
reach RBL and VREF on met4, through via stacks kept 1.2 um clear of the
bottom plate.

.. list-table:: ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - RBL
     - met4
     - left, beside the input pair
   * - VREF
     - met4
     - right, above the input pair
   * - SAE
     - met2
     - left edge
   * - DOUT
     - met1
     - top, over the driver nMOS
   * - VDD, VSS
     - met1
     - rails across the cell

outn, outp, q and qb carry li labels, so that testbenches can probe them in
the extracted netlist.

Replica
-------

The replica is 7.4 um wide and 9.0 um tall. Its nMOS row holds the dummy
read drains (four fingers of 1.68/0.15, gates on VSS, sources on VDD), the
diode stack of three 1.5/0.15 devices in one diff, all with current from VREF
towards RVGR, the bypass beside it in the same orientation, and the TM
inverter's nMOS. The precharge pMOS and the inverter's pMOS are in the nwell
under the VDD rail. Every port is on met1.

Extraction
----------

Magic's extraction of the slice (``signoff extract signoff/sense_core.toml
sense_slice``, 2026-12-22) gives the critical nodes these wiring
capacitances, with the junctions in the device lines:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring, fF
   * - p, n
     - 2.78, 2.04
   * - outn, outp
     - 3.65, 3.68
   * - q, qb
     - 2.55, 3.55
   * - RBL, VREF
     - 1.77, 1.72

p carries 0.74 fF more wire than n, and its end regions report 18.0 um of
junction perimeter against 9.6 um for n's shared region, so p is the heavier
node. With the extracted slice and replicas, and 1.3 um MIM capacitors, the
offset without mismatch at tt moved from -128 to -140 mV, mostly because the
heavier SAE fires 68 ps later (``signoff sim signoff/sense_core.toml
sa_offset --corner tt --samples 0``, with and without ``--schematic``).
