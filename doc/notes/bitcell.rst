Cell, array and write path
==========================

The array is 16 by 16 copies of the 7T cell (``bitcell``), each with its own
write virtual ground (``wvg_switch``), and is written by one static CMOS
``write_driver`` a column. Every figure below comes from the schematic with the
wire-load estimates of the block list, from the runs named in the last section.

Cell sizes
----------

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - MPL, MPR (pfet_01v8)
     - 0.42/0.5
     - Weak enough to lose every write, strong enough to recover the rising node
       at sf 0 C with the device 3 sigma slow
   * - MNL, MNR (nfet_01v8)
     - 0.84/0.15
     - Twice the write device, 2.6 times its current at fs
   * - MWL, MWR (nfet_01v8)
     - 0.42/0.15
     - Minimum, so the write-through divider stays in favour of the pull-down
   * - MR (nfet_01v8)
     - 0.42/0.15
     - RBL0 is a ratio of like devices, and the small gate keeps QB light
   * - wvg_switch pMOS
     - 0.42/0.15
     - Precharges about 1 fF of WVG in the low phase
   * - wvg_switch nMOS
     - 0.64/0.15
     - In series with MWL or MWR during a write

MR stays at the minimum device used for RBL0 and the fight current in the
architecture note (47 uA a column at tt). A longer MR would halve the read fight
power, but its gate sits on QB, which rises only through MPR after a 0 is
written, and its drain adds to every RBL. The read pulse is short, so we keep
the power and the faster bitline.

The pull-up length is limited by recovery. At sf 0 C the pfet_01v8 sits just
below its threshold (1.04 V at L 0.5 in the vth table), and its current falls
from 0.58 uA/um at L 0.5 to 0.21 uA/um at L 1 (gm/ID table, sf, 1.08 V). L 0.5
recovers QB to 0.97 VDD 19 ns after the write pulse starts, against the 50 ns
to the next sense instant, while the write at fs still flips in 1.1 ns.

Write driver
------------

``WBL`` is an inverter after a NAND3 of ``WDE``, ``M`` and ``D``, and ``WBLB``
the same with the inverted data. The NAND3 nMOS stacks are 0.84 um with WDE
next to the output, and the output inverters are n 0.84 and p 2.52 for about
17 fF of load each.

Write recovery
--------------

A 0 read in the cycle after its write must keep its margin with the pull-up of
the rising node 3 sigma slow (5.856 mV um over the root of W L, 38 mV for
0.42/0.5). The testbench makes that device slow by lowering its delvto in the
control block after reading the corner's value. It prints the threshold
difference against the same device in a settled neighbour (36 mV), which shows
that the shift reached the model. The recovering node is at VDD to within the
printed precision at the sense instant, taken 50 ns after the write pulse
starts, and MR's current there equals a settled cell's.

The write time is taken from the write bitline at VDD/2 to the crossing of Q
and QB. At sf it is longer than the flip itself, because the falling node
pulls the rising one about 0.19 V below ground through MNL's gate, and the slow
pull-up needs 3 ns to climb back.

Results
-------

Write and recovery, one cell with its full row and column
(``signoff sim signoff/sram16x16.toml write_recovery --corner C``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Write 0 (ns)
     - Write 1 (ns)
     - QB to 0.97 VDD (ns)
     - Q to 0.97 VDD (ns)
     - MR current ratio
   * - tt
     - 0.59
     - 0.55
     - 2.5
     - 2.3
     - 1.00
   * - ss
     - 2.31
     - 2.12
     - 11.1
     - 10.0
     - 1.00
   * - ff
     - 0.29
     - 0.26
     - 1.1
     - 1.0
     - 1.00
   * - sf
     - 2.38
     - 3.78
     - 19.1
     - 18.7
     - 1.00
   * - fs
     - 1.05
     - 1.03
     - 2.8
     - 2.6
     - 1.00

Recovery times run from the write bitline edge. With the pull-up that fights
the write made 3 sigma fast instead, the fs write of 0 took 1.12 ns (a
one-off run of the same deck).

Half-select disturbance, array with its 16 write drivers
(``signoff sim signoff/sram16x16.toml disturb_array --corner C``), as a share of VDD:

.. list-table::
   :header-rows: 1

   * - Corner
     - Column
     - Row
     - WBLB rise, 10 to 90% (ns)
   * - tt
     - 0.030
     - 0.0001
     - 0.29
   * - ss
     - 0.017
     - 0.0001
     - 0.68
   * - ff
     - 0.031
     - 0.0003
     - 0.18
   * - sf
     - 0.021
     - 0.0001
     - 0.88
   * - fs
     - 0.030
     - 0.0001
     - 0.33

The column figure is far below the charge-sharing estimate of the design
review (0.1 to 0.3 VDD). WVG holds about 1 fF against 3 to 4 fF on the 0 node,
and the write device turns on over the bitline edge while MNL drains the
charge, so the 0 node rises by about 30 mV. A faster bitline edge raises it
(ff has the fastest edge and the largest figure).

Standby leakage of the array, checkerboard, from a transient averaged over
150 to 300 ns (``signoff sim signoff/sram16x16.toml leakage --corner C``):
0.030 nA a bit at ff and 0.010 nA at tt.
