Layout of the sense core
========================

sense_slice and vref_replica are drawn by layout/sense_core.py, which writes
one GDS a cell to build/gds (``make layout``). Both are checked by
``signoff run signoff/sense_core.toml``: the kit's KLayout rules and Magic's
full rules, LVS against cells/sense_slice.spice and cells/vref_replica.spice,
and Magic's capacitance extraction, which every sense core testbench and,
through their layout keys, the macro's testbenches simulate.
``make pictures`` draws doc/sense_slice.png and doc/vref_replica.png from the
GDS. The pictures in the repository were drawn on 2026-12-23 from the layout
described here.

.. list-table:: cell sizes, um
   :header-rows: 1

   * - Cell
     - Width between edges
     - Extent of all shapes
     - Previous extent
   * - sense_slice
     - 8.0
     - 8.4 x 28.23
     - 8.4 x 27.93
   * - vref_replica
     - 7.4
     - 7.8 x 11.11
     - 7.8 x 8.58

The extents include the nwell, which overhangs each side by 0.2 um. The rails
are 27.68 um apart in the slice and 10.23 um apart in the replica.

Sense slice
-----------

The slice is twice the 4.0 um column pitch of the floorplan estimate, so the
slices stand in two staggered rows. Its rows, from the VSS rail at the
bottom:

* the tail, two fingers of 3/0.3 with its drain in the middle, and the SAE
  delay to its left;
* the input pair in one diff, fingers of 4.2/0.3 in the order A B B A (A on
  RBL, B on VREF), with dummy poly strips beyond both ends and a channel
  charge dummy outside each strip. p lies at the two ends and n in the middle
  region, which is twice as long, so both drains have 2.44 um2 of junction;
* the latch nMOS, two fingers of 2/0.3 a side, mirrored about the centre;
* in the nwell, each latch pMOS over its nMOS drain, so that one li column
  carries outn (left) or outp (right), and the four reset pMOS at the edges;
* the VDD rail, the SR latch pMOS and the DOUT driver pMOS, the NAND nMOS
  stacks and the driver nMOS, and the VSS rail at the top.

The two dummies are mirrored about the centre. xdr (gate RBL, source and
drain sae_late) stands left of the pair with its bottom level with the pair's,
so that its gate drops straight onto the RBL bar below the pair. xdv (gate
VREF, source and drain SAE) stands on the right with its top level with the
pair's, and its gate rises onto the VREF bar above. Each dummy is one finger
whose source and drain are joined by li under the diff. SAE reaches xdv on a
met1 line along the bottom of the cell, which also carries it to the tail and
the delay, and sae_late reaches xdr on met1 from the delay below it, so the
two feeds are mirror images. Their widths are the two constants at the top of
the script. Widths 1 um above and below the present ones (3.2 to 5.2 um for
xdr, 4.1 to 6.1 um for xdv) were drawn and found free of DRC errors in both
rule decks on 2026-12-23. With 2 um more on both, xdr came too close to
the latch nMOS.

The SAE delay is two inverters, SAE to sae_mid to sae_late. Its nMOS share
one diff above the SAE line, and its pMOS (the second inverter's as two
fingers of 1.5 um) share one diff in a small nwell of their own, tied by an
n tap above them. VDD comes down to that tap on met2 from the VDD rail, past
xdr, because the main nwell is 10 um away.

The MIM capacitors of the earlier slice are gone, and with them the met3
plate over the pair and the met4 wires to it. RBL and VREF are still stacked
up from their gate contacts to met4, where they are labelled. The pair and
everything above it moved up by 0.3 um to make room for the delay's nwell.

.. list-table:: ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - RBL
     - met4
     - left, below the input pair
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

The nMOS occupy two rows. The dummy read drains (four fingers of 3.36/0.3,
gates on VSS, sources on VDD) span both rows at the left. The upper row holds
the stack in one diff, xd1, xhold1, xd2 and xd3 from VREF to RVGR, all with
current from VREF towards RVGR, and the bypass beside it in the same
orientation. xhold2 stands in the lower row directly under xhold1 on the same
gate poly, so its d1 and held columns run straight up into those of xhold1.
The TM inverter's nMOS closes the lower row on the right, and its gate runs
up past the bypass to the inverter's pMOS. The precharge pMOS and the
inverter's pMOS are in the nwell under the VDD rail.

HOLD is a met1 line across the whole cell between the VSS rail and the nMOS,
so that replicas placed side by side join it by abutment, as they do the
rails. The other ports are met1 points, and the replica has no met2, so a
straight wire along the row on met2 or above can join each of them across the
replicas. VREF and RVGR lie at one height, so their two wires need different
layers.

.. list-table:: ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - HOLD
     - met1
     - line across the cell, 0.7 um above the VSS rail
   * - TM
     - met1
     - right, under the bypass
   * - VREF, RVGR
     - met1
     - lines above the nMOS rows
   * - PCH_B
     - met1
     - over the precharge pMOS
   * - VDD, VSS
     - met1
     - rails across the cell

Extraction
----------

Magic's extraction of both cells (``signoff extract signoff/sense_core.toml
sense_slice vref_replica``, 2026-12-23) gives the nodes below these wiring
capacitances, summed over every capacitor on the net with coupling counted on
both sides. The junctions are in the device lines.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring, fF
   * - p, n
     - 2.82, 2.01
   * - outn, outp
     - 3.67, 3.68
   * - q, qb
     - 2.55, 3.55
   * - RBL, VREF (slice)
     - 1.79, 1.70
   * - SAE (slice)
     - 6.27
   * - sae_mid, sae_late
     - 1.02, 1.49
   * - VREF (replica)
     - 2.81
   * - HOLD (replica)
     - 1.37
   * - d1, held
     - 0.45, 0.46

RBL couples 0.20 fF to sae_late and VREF 0.19 fF to SAE, through the mirrored
dummy feeds. SAE couples 0.19 fF to p and 0.05 fF to n, against 0.21 and
0.12 fF in the previous layout extracted the same way. The whole slice has
36.1 fF of wiring and the replica 12.8 fF.

Checks
------

All were run on 2026-12-23 on the layout described here.

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - DRC, KLayout and Magic
     - ``signoff run signoff/sense_core.toml --only drc,lvs,pex,faults``
     - no violation in either cell
   * - LVS
     - same run
     - match: 27 devices and 6 ports (slice), 10 devices and 7 ports
       (replica)
   * - extraction
     - same run
     - both cells extracted
   * - planted fault open_tail
     - same run
     - caught by LVS of the slice (the tail net splits)
   * - offset without mismatch, tt, extracted slice and replicas
     - ``signoff sim signoff/sense_core.toml sa_offset --corner tt --samples 0``
     - 3.51 mV
   * - the same, schematic
     - the same with ``--schematic``
     - -1.63 mV

The extracted offset run took 43 s of CPU. The offset over mismatch samples,
the other corners and the whole macro with this layout were not run here.
