Control and decoder
===================

The control latches the inputs while CLK is low, so that the decoder has
settled before the rising edge, and then times one access in the high phase.
The rising edge reaches the read row through two custom stages and one hd
gate. SAE comes from a replica of the read path, and precharge restarts only
once the real write lines and the replica read ground say that the access is
over. Every figure below comes from the schematic with the wire-load estimates
of the block list, from ``signoff sim signoff/sram16x16.toml path --corner
tt,ss,ff,sf,fs``.

Read cycle
----------

* CLK rises and ``rwe_driver`` raises RWE, gated by ARM (a latched read with
  SAE low). The decoder's nand3_2 for the selected row pulls RSEL_B low and
  the row's rd_driver pulls RVG low.
* ``pch_driver`` raises PCH_B from the same edge, ahead of every RVG.
* A replica row (a nand3_2 with its other inputs tied high and an rd_driver)
  pulls RVGR low for the 16 VREF replicas and for the dummy bitline in
  ``sae_timer``. Four devices of the bitcell's MR size discharge the dummy
  line, which carries the 16 drains, the wire and a sense input gate of an
  RBL. A detector sets SAE, and a keeper holds it until PCH_B falls, because
  the dummy line creeps back up once RVGR rises.
* SAE drops ARM, which ends RWE. SAE stays high until the next precharge, so
  RWE cannot start again in the cycle.
* Precharge restarts once CLK is low and RVGR is back high.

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

With CEN high the gates keep RWE, WWE, WDE and SAE low and PCH_B low, and DOUT
holds. In the idle and write cycles of the bench no enable that must stay low
rose above 0.004 of VDD (stray_enable_frac).

Ports of control
----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK, CEN, WE, ADDR0..3, DIN0..15, WMASK0..15
     - input
     - Macro pins, latched while CLK is low (sky130_fd_sc_hd__dlxtn_1)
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
   * - clock_buffer
     - ``CLK CLK_BUF VDD VSS``
     - Two inverters, output pMOS 6 um, for 38 latch gates and the write gates
   * - rwe_driver
     - ``CLK ARM RWE VDD VSS``
     - NAND2 with 4 um nMOS, output pMOS 12 um for about 95 fF
   * - pch_driver
     - ``CLK ACTIVE WWL_ANY RVGR PCH_B VDD VSS``
     - Complex gate with 6 um nMOS on CLK, output pMOS 30 um for about 430 fF
   * - sae_timer
     - ``DBL RVGR PCH_B SAE VDD VSS``
     - Four MR-size discharge devices, detector, set-reset keeper, output pMOS
       30 um, sized for about 200 fF (the slices' MIM capacitors have since
       raised the load to about 300 fF)
   * - wordline_sense
     - ``WWL0..15 WWL_ANY VDD VSS``
     - Four NOR4 with 2 um pfet_01v8 stacks, then a NAND4
   * - write_pulse
     - ``CLK_BUF WRITE WWL_ANY WDE WWE VDD VSS``
     - NAND3 and AOI21, WDE pMOS 6 um for about 100 fF

The decoder uses inv_1 for the address complements, and2_2 predecoders,
nand3_2 read gates and and3_4 write gates. The control's remaining hd cells are
dlxtn_1, inv_1, nor2b_1, nor3_1 and the replica row's nand3_2.

Results
-------

Read of a word of zeros with every other row at 0 (row 6), a write of 0x5555
into row 9, and reads of 0xFFFF and of row 9 after its write. Edges are taken
at half of VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - clk_to_rvg_ns
     - 0.79
     - 1.70
     - 0.50
     - 1.28
     - 1.27
   * - rvg_to_sae_ns
     - 0.56
     - 1.17
     - 0.38
     - 0.85
     - 0.89
   * - clk_to_sae_ns
     - 1.35
     - 2.87
     - 0.87
     - 2.13
     - 2.16
   * - sae_to_dout_ns
     - 1.13
     - 1.82
     - 0.79
     - 1.71
     - 1.61
   * - clk_to_dout_ns
     - 2.49
     - 4.70
     - 1.66
     - 3.84
     - 3.77
   * - sae_split0_mv
     - 453
     - 295
     - 342
     - 448
     - 211
   * - sae_split1_mv
     - 442
     - 342
     - 538
     - 383
     - 331
   * - pch_to_rvg_ns
     - 0.43
     - 1.17
     - 0.21
     - 0.82
     - 0.78
   * - rwe_width_ns
     - 2.01
     - 3.94
     - 1.37
     - 3.02
     - 3.14
   * - clk_to_wwl_ns
     - 1.21
     - 2.77
     - 0.81
     - 2.41
     - 1.85
   * - wwl_to_wde_ns
     - 1.07
     - 2.92
     - 0.68
     - 2.35
     - 1.56
   * - wde_fall_to_wwl_fall_ns
     - 0.97
     - 2.96
     - 0.62
     - 2.82
     - 1.23
   * - wwl_fall_to_pch_ns
     - 2.55
     - 5.08
     - 1.78
     - 4.99
     - 3.43
   * - addr_settle_ns
     - 1.52
     - 7.19
     - 0.78
     - 8.29
     - 2.02
   * - we_settle_ns
     - 1.67
     - 8.63
     - 0.80
     - 10.7
     - 1.61
   * - control_idd_ua
     - 30.5
     - 25.7
     - 45.7
     - 24.7
     - 42.5
   * - decoder_idd_ua
     - 1.6
     - 1.8
     - 2.2
     - 1.8
     - 1.5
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
architecture note's budget.

Open points
-----------

* The address and WE settle 7.3 and 8.6 ns after their edge at ss, and 8.3
  and 10.7 ns at sf, against the architecture note's setup of about 5 ns. The
  dlxtn_1 takes 4.3 ns from D to a rising Q at ss, and the and2_2 and nor2b_1
  behind it rise through hvt pull-ups. These are lower bounds on the setup
  time. The full setup time, with the final gates, is not measured yet.
* The read pulse ends a fixed chain of gates after SAE (nor3_1, rwe_driver,
  the hd read gate and rd_driver), not on the latch's own decision. At ss RWE
  falls 1.4 ns after SAE, and RVG follows through the slow rise of the hd
  read gate.
