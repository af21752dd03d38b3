Control and decoder
===================

The control latches the inputs while CLK is low and precharge is on, so that
the decoder has settled before the rising edge, and then times one access in
the high phase. The rising edge reaches the read row through two custom stages
and one hd gate. SAE comes from a replica of the read path, and precharge
restarts only once the real write lines and the replica read ground say that
the access is over. The input latches open only after that, so the next
cycle's inputs never reach the decoder or the write drivers while an access
is closing. Every figure below comes from the schematic with the wire-load
estimates of the block list and the hd cells extracted from the kit's layout.

Read cycle
----------

* CLK rises and ``rwe_driver`` raises RWE, gated by ARM (a latched read with
  SAE low). The decoder's nand3_2 for the selected row pulls RSEL_B low and
  the row's rd_driver pulls RVG low.
* ``pch_driver`` raises PCH_B from the same edge, ahead of every RVG.
* A replica row (a nand3_2 with its other inputs tied high and an rd_driver)
  pulls RVGR low for the 16 VREF replicas and for the dummy bitline in
  ``sae_timer``. Three devices of the bitcell's MR size discharge the dummy
  line, which carries the 16 drains, the wire, a sense input gate and the
  slice's RBL dummy of an RBL. A detector of long devices (n 1.26/0.45, lvt p
  4/0.7, for their threshold spread) sets SAE, and a keeper holds it
  until PCH_B falls, because the dummy line creeps back up once RVGR rises.
  The detector also drives HOLD low through its own inverter, a stage before
  SAE rises, which stops the replicas' discharge so that VREF stands still
  while the slices decide.
* SAE drops ARM, which ends RWE. SAE stays high until the next precharge, so
  RWE cannot start again in the cycle.
* Precharge restarts once CLK is low and RVGR is back high, and then the
  input latches open for the next cycle.

The number of discharge devices sets the SAE delay. With four, SAE comes at
0.4 to 1.2 ns after RVG falls, when RBL and VREF are already 210 mV or more
apart for either value.

Write cycle
-----------

* CLK rises, precharge stops and ``write_pulse`` raises WWE. The decoder's
  and3_4 raises WWL of the selected row.
* ``wordline_sense`` ORs the 16 write lines. Once one is up, WDE rises and the
  write drivers drive WBL or WBLB.
* CLK falls and WDE falls. WDE itself holds WWE up, so WWE and then WWL fall
  only after WDE.
* Precharge restarts once every write line is below VDD less one pMOS
  threshold. This is an interlock on the lines, not a delay.
* The input latches open once PCH_B has fallen, so the next word reaches
  DATA, MASK and the address lines only after WDE and every write line are
  down.

With CEN high the gates keep RWE, WWE, WDE and SAE low and PCH_B low, and DOUT
holds. PCH_B then stays low through the whole cycle and CLK alone opens the
latches, never while CLK is high, so a CEN change in an idle cycle's high
phase cannot start an access.

Ports of control
----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK, CEN, WE, ADDR0..3, DIN0..15, WMASK0..15
     - input
     - Macro pins, latched while CLK is low and PCH_B is low (input_latch)
   * - WWL0..15
     - input
     - The decoder's write lines, sensed for WDE and for the precharge interlock
   * - A0..3
     - output
     - Latched address, to the decoder
   * - DATA0..15, MASK0..15
     - output
     - Latched DIN and WMASK, to the write drivers' D and M
   * - RWE, WWE
     - output
     - Read and write enables of the decoder's final gates
   * - WDE
     - output
     - Write-data enable of the 16 write drivers
   * - SAE
     - output
     - Sense enable of the 16 slices
   * - PCH_B
     - output
     - Precharge, active low, to the array, the RBL precharges and the replicas
   * - RVGR
     - output
     - Replica read ground of the 16 VREF replicas
   * - VDD, VSS
     - supply
     -

The RVGR wire (70 um, 14 fF and 14.6 ohm as a two-segment ladder) is placed
inside control, so the levels above add none.

Leaf stages
-----------

Pull-ups on timed edges are pfet_01v8_lvt at L 0.35. Its threshold at ss is
0.52 V against 0.88 V for pfet_01v8 (vth table), which at 1.08 V conducts only
in the last 0.2 V of its gate's fall.

.. list-table::
   :header-rows: 1

   * - Stage
     - Ports
     - Key sizes
   * - input_latch
     - ``D EN EN_B Q QB VDD VSS``
     - Clocked-inverter latch, low-Vt input and output pMOS, output pMOS 1.5 um
       for up to 13 fF
   * - latch_clock
     - ``CLK PCH_B EN EN_B VDD VSS``
     - NOR of CLK and PCH_B with a 4 um nMOS on CLK, then an inverter with an
       8 um low-Vt pMOS, for about 55 and 115 fF
   * - cycle_decode
     - ``CEN_Q WE_Q WE_QB SAE ACTIVE WRITE ARM VDD VSS``
     - Inverter, NOR2 and NOR3 with 2 to 3 um low-Vt pull-ups
   * - clock_buffer
     - ``CLK CLK_BUF VDD VSS``
     - Two inverters, output pMOS 2 um, for the write pulse gates
   * - rwe_driver
     - ``CLK ARM RWE VDD VSS``
     - NAND2 with 4 um nMOS, output pMOS 12 um for about 95 fF
   * - pch_driver
     - ``CLK ACTIVE WWL_ANY RVGR PCH_B PCH VDD VSS``
     - Complex gate with 6 um nMOS on CLK, output pMOS 30 um for about 430 fF;
       PCH is the gate's own output, which also drives the dummy bitline's
       injection dummy
   * - sae_timer
     - ``DBL RVGR PCH_B SAE HOLD VDD VSS``
     - Three MR-size discharge devices, detector n 1.26/0.45 and lvt p 4/0.7, set-reset keeper, output pMOS
       30 um for the slices' tails, resets and VREF dummies, HOLD inverter
       (8 um nMOS) for the 32 switch gates of the replicas
   * - wordline_sense
     - ``WWL0..15 WWL_ANY VDD VSS``
     - Four NOR4 with 2 um pfet_01v8 stacks, then a NAND4
   * - write_pulse
     - ``CLK_BUF WRITE WWL_ANY WDE WWE VDD VSS``
     - NAND3 and AOI21, WDE pMOS 6 um for about 100 fF

The latch closes when EN falls, one stage after CLK, and EN_B rises one stage
later. Its input stage is a clocked inverter whose D devices sit away from the
output node, so a data edge that arrives as EN_B rises moves the inner node
too little to flip it. The decoder uses inv_1 for the address complements,
and2_2 predecoders, nand3_2 read gates and and3_4 write gates. The control's
only hd cell is the replica row's nand3_2.

Results
-------

The path testbench reads a word of zeros with every other row at 0 (row 6),
writes 0x5555 into row 9, and reads 0xFFFF and row 9 after its write. Edges
are taken at half of VDD. The figures below come from ``signoff sim
signoff/sram16x16.toml path --corner tt,ss,ff,sf,fs``, one corner a run, on
2026-12-22.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - clk_to_rvg_ns
     - 0.87
     - 1.87
     - 0.54
     - 1.37
     - 1.41
   * - rvg_to_sae_ns
     - 0.55
     - 1.17
     - 0.38
     - 0.92
     - 0.86
   * - clk_to_sae_ns
     - 1.42
     - 3.04
     - 0.91
     - 2.29
     - 2.28
   * - sae_to_dout_ns
     - 1.09
     - 1.84
     - 0.81
     - 1.78
     - 1.55
   * - clk_to_dout_ns
     - 2.51
     - 4.88
     - 1.72
     - 4.07
     - 3.83
   * - sae_split0_mv
     - 452
     - 328
     - 344
     - 437
     - 216
   * - sae_split1_mv
     - 448
     - 337
     - 542
     - 385
     - 333
   * - pch_to_rvg_ns
     - 0.50
     - 1.33
     - 0.25
     - 0.90
     - 0.92
   * - rwe_width_ns
     - 2.10
     - 4.17
     - 1.43
     - 3.24
     - 3.28
   * - clk_to_wwl_ns
     - 1.38
     - 3.36
     - 0.90
     - 2.90
     - 2.12
   * - wwl_to_wde_ns
     - 1.20
     - 3.32
     - 0.73
     - 2.64
     - 1.69
   * - wde_fall_to_wwl_fall_ns
     - 1.19
     - 3.98
     - 0.73
     - 3.77
     - 1.52
   * - wwl_fall_to_pch_ns
     - 2.66
     - 5.21
     - 1.81
     - 5.17
     - 3.53
   * - addr_settle_ns
     - 1.54
     - 5.54
     - 0.90
     - 5.19
     - 2.03
   * - we_settle_ns
     - 0.51
     - 0.88
     - 0.36
     - 0.59
     - 0.83
   * - control_idd_ua
     - 31.2
     - 26.3
     - 53.8
     - 25.2
     - 56.0
   * - decoder_idd_ua
     - 2.0
     - 1.7
     - 2.3
     - 1.8
     - 1.9
   * - read_bit_errors
     - 0
     - 0
     - 0
     - 0
     - 0

The sae_split figures are VREF less RBL for the 0 and RBL less VREF for the 1
at the instant SAE crosses half of VDD, on the RBL itself rather than at the
latch gates. The supply currents average one read and one write. The
control's share includes the PCH_B driver, which charges about 430 fF every
active cycle (some 10 uA at tt) and is booked under precharge in the
architecture note's budget. addr_settle_ns and we_settle_ns run from an input
edge, while the latches are open, to the predecode line of row 6 and to the
latched write decode. They are lower bounds on the setup time, which the next
section gives. In the idle and write cycles no enable that must stay low rose
above 0.0032 of VDD (stray_enable_frac).

Input timing
------------

Every input passes an input_latch that is transparent while CLK is low and
precharge is on, and closes when CLK rises. An input must therefore hold its
value from its setup time before the rising edge until its hold time after
it. Both are taken from the crossing of CLK at half of VDD to that of the
input, each driven with 0.2 ns edges, the inputs through 500 ohm and CLK
through 100 ohm.

The setup_hold testbench measures them on the whole macro. It starts from a
fixed random array and runs test cycles in which one input class has a given
setup or hold while every other pin has 15 ns of setup and 3 ns of hold.
Outside its window each pin holds the complement of its value, first of the
cycle's own and then of the next cycle's, so the input changes at both ends of
the window. CEN, WE and ADDR are tested in writes and reads (CEN also in idle
cycles with WE low and high, which must start no access). DIN and WMASK take
a different value in each of the 16 columns of two writes, one in each
direction. A test fails on any bit of the array that differs at the end of
the cycle from what the operation should leave, on a DOUT bit that is wrong
at the end of a read or settles later than the 10 ns access time, and on any
DOUT change outside a read. The figure is the least tested value from which
every larger tested value passed, so its resolution is the spacing of the
grid (0.25 ns for CEN and WE, 1 ns for ADDR, 0.2 ns for the setup and 0.1 ns
for the hold of DIN and WMASK, 0.15 to 0.3 ns for the hold of the others).
A value marked "at most" is the least one tested, which passed.

.. list-table::
   :header-rows: 1

   * - Input, ns
     - tt
     - ss
     - ff
     - sf
     - fs
     - Stated
   * - CEN setup
     - 0.75
     - 1.5
     - 0.5
     - 1.0
     - 1.5
     - 2.0
   * - WE setup
     - 0.75
     - 1.0
     - 0.5
     - 1.0
     - 1.5
     - 2.0
   * - ADDR setup
     - at most 2.0
     - 7.0
     - at most 2.0
     - 7.0
     - at most 2.0
     - 8.0
   * - DIN setup
     - 0.3
     - 0.3
     - 0.1
     - 0.3
     - 0.5
     - 1.0
   * - WMASK setup
     - 0.3
     - 0.3
     - 0.1
     - 0.3
     - 0.5
     - 1.0
   * - CEN hold
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.3
   * - WE hold
     - 0.0
     - at most -0.3
     - 0.0
     - 0.0
     - at most -0.3
     - 0.3
   * - ADDR hold
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.3
   * - DIN hold
     - 0.0
     - -0.1
     - 0.0
     - 0.0
     - 0.0
     - 0.3
   * - WMASK hold
     - 0.0
     - -0.1
     - 0.0
     - -0.1
     - 0.0
     - 0.3
   * - access at the passing reads, ns
     - 3.34
     - 6.67
     - 2.25
     - 6.18
     - 4.98
     -
   * - earliest DOUT change, ns
     - 2.06
     - 4.17
     - 1.35
     - 3.14
     - 3.25
     -

The figures come from ``make setup-hold PASSES=1`` (``SETUP_HOLD_PASSES=1
signoff sim signoff/sram16x16.toml setup_hold --corner CORNER``), one corner a
run, on 2026-12-22, with the schematic and the extracted hd cells.
At sf the figures of CEN, WE, DIN and WMASK come from a run with an earlier
grid (CEN and WE at 0.25, 0.5, 1, 1.5 and 2 ns, ADDR at 1 to 6 ns, every one
of which failed), and the ADDR figures from a run of ADDR alone
(``SETUP_HOLD_CLASSES=ADDR``). Each run took 6 to 18 minutes on one thread.
The access figure is the slowest read that went right in the run, including
the reads whose CEN or ADDR arrived just in time, and the earliest DOUT change
is the least time from CLK rising to the first DOUT crossing in a read.

Each stated figure lies at least 0.3 ns above the worst corner, and the stated
hold of 0.3 ns also lets registers on the same clock edge drive the inputs.
The address setup is set by the hd decoder, and the earliest DOUT change
(1.35 ns at ff) is the time for which DOUT holds the previous word after CLK
rises. Every whole-macro pattern but alternating holds each input only
inside its stated window (``SETUP_NS`` and ``HOLD_NS`` in scripts/pattern.py),
so the checkerboard, read_margin, vref and disturb check the stated figures
at each of their corners. The alternating pattern, which sets the supply
current, changes each input once a cycle at its hold, as registers do.

With the stated windows the checkerboard gave zero bit errors at ss and sf
(``signoff sim signoff/sram16x16.toml checkerboard --corner ss`` and ``sf``,
2026-12-22, schematic with the extracted hd cells). Its access time was
5.06 ns at ss and 4.31 ns at sf, and the least time from a write line falling
to precharge 4.26 ns and 4.19 ns. The runs took 1578 s and 1728 s of CPU,
against about 1170 s at sf before, because every input now changes at both
ends of its window in every cycle.

Open points
-----------

* The address setup (7 ns at ss and sf) is set by the decoder's hd inv_1 and
  and2_2, each of whose edges includes a rise through pfet_01v8_hvt. Stronger
  hd cells there (inv_2 complements, and2_4 predecoders) would shorten it.
* The read pulse ends a fixed chain of gates after SAE (the NOR3 of
  cycle_decode, rwe_driver, the hd read gate and rd_driver), not on the
  latch's own decision, and RVG follows through the slow rise of the hd read
  gate.
