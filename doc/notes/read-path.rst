Read path
=========

A read pulls the selected row's RVG to VSS through its rd_driver. In a column
that stores 0, the cell's MR discharges RBL while the unselected rows that
hold 0 pull it back up, so RBL settles at RBL0. A stored 1 leaves RBL at VDD.
VREF is the joined node of 16 replica bitlines, one below each column, each
with the load of an RBL and a diode stack to RVGR, which a dummy rd_driver
pulls low with the row. VREF therefore falls towards one nMOS gate-source
voltage and tracks the threshold of the sense input pair. Each column's
StrongARM compares RBL with VREF when SAE rises, an SR latch holds the result,
and a custom driver takes it to DOUT. While SAE is low the StrongARM is reset
and DOUT holds.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Key devices
   * - rd_driver
     - ``RSEL_B RVG VDD VSS``
     - predriver p 10/0.15, n 3/0.15; pull-down 64 um (eight 8/0.15); pull-up
       p 8/0.15
   * - rbl_precharge
     - ``RBL PCH_B VDD``
     - p 2/0.15
   * - vref_replica
     - ``VREF RVGR PCH_B TM HOLD VDD VSS``
     - the 16 dummy MR drains as one off n 13.44/0.3 (gate VSS, source VDD),
       precharge p 2/0.15, diode stack of three n 1.5/0.15 with the lowest
       bypassed by n 1.5/0.2 unless TM is set and two n 1.5/0.15 HOLD switches below the
       top one, TM inverter. Its 9 fF of bitline wire is placed at the level
       above.
   * - sense_slice
     - ``RBL VREF SAE DOUT VDD VSS``
     - input pair n 8.4/0.3, tail n 6/0.3, latch n 4/0.3 and lvt p 2/0.35,
       dummies n 5.7/0.3 (VREF, on SAE) and n 4.2/0.3 (RBL, on SAE delayed by
       two inverters), SR latch of NAND gates with lvt
       pull-ups and outn, outp on the lower nMOS, DOUT driver lvt p 5/0.35 and
       n 1.68/0.15

The reasons for each size are in the cell files and in the notes on the
test-mode step, kickback, sense input level, sense output at ss, offset
symmetry, the offset testbench, offset sizing and precharge. The figures below
were taken with the earlier slice (input pair n 6.72/0.15, tail n 3/0.15,
latch n 3/0.2).

Test mode
---------

TM changes the replica's diode stack from two devices to three. Both states
have the same width and length in each device, so the step is a ratio of
lengths at one current density, and it stays between 26 and 34 mV over the
five corners at the stand-in sense instants. A plain ratio of widths moved
by 14 to 39 mV. The width is 1.5 um, inside one model bin, after 1 um (the
bin's edge) gave 41.6 mV at ff with the real control.

Sense instant
-------------

SAE belongs to the control block. The read path only needs it inside the
window in which both margins hold. The read_window testbench finds the window
edges on a read with SAE held low, from RVG0 falling through VDD/2, over the
worst of the 16 columns. In the testbench SAE comes from a stand-in, an RC delay
from the dummy RVGR with three inverters, so the margins below are those of the
stand-in's sense instant.

Note that the slices load SAE with their VREF dummies (about 13 fF each in
inversion) on top of their tail and reset gates.

Results
-------

All figures are from the schematic with the wire-load estimates and the
stand-in control, from ``signoff sim signoff/sram16x16.toml BENCH --corner C``.
A window edge given as "end" means the margin held until 0.2 ns before the
read pulse ended (3.7 ns after RVG0 at ss, 4.3 ns at tt, 4.5 ns at ff).

.. list-table:: read_window, margins in mV, times in ns after RVG0 falls
   :header-rows: 1

   * - Corner
     - SAE
     - margin0
     - margin1
     - margin0, margin1 before the step
     - Window, 100 mV
     - Window, 60 mV
     - Restore
   * - tt
     - 1.22
     - 403
     - 529
     - 373, 497
     - 0.26 to end
     - 0.22 to end
     - 0.55
   * - ss
     - 1.70
     - 530
     - 369
     - 498, 336
     - 0.67 to end
     - 0.55 to end
     - 1.50
   * - ff
     - 0.98
     - 222
     - 687
     - 189, 657
     - 0.14 to 2.40
     - 0.12 to 4.44
     - 0.33
   * - sf
     - 1.67
     - 386
     - 455
     - 349, 424
     - 0.29 to end
     - 0.23 to end
     - 1.48
   * - fs
     - 1.29
     - 438
     - 373
     - 397, 342
     - 0.58 to end
     - 0.48 to end
     - 0.59

All 16 DOUT were correct in both reads at every corner.

.. list-table:: vref_replicas, at the stand-in sense instant
   :header-rows: 1

   * - Corner
     - SAE after RVGR, ns
     - VREF, mV
     - VREF before the step, mV
     - TM shift, mV
     - Fall of 100 mV, ns
   * - tt
     - 1.22
     - 806
     - 748
     - 30.3
     - 0.12
   * - ss
     - 1.67
     - 843
     - 784
     - 26.0
     - 0.34
   * - ff
     - 0.98
     - 762
     - 712
     - 34.4
     - 0.06
   * - sf
     - 1.65
     - 742
     - 691
     - 26.4
     - 0.28
   * - fs
     - 1.28
     - 828
     - 783
     - 28.9
     - 0.23

.. list-table:: sense_decision, SAE to latch decision and SAE to DOUT, ns
   :header-rows: 1

   * - Corner
     - RBL at VDD, VREF 60 mV below
     - VREF 0.70 V, RBL 60 mV below
     - VREF 0.78 V
     - VREF 0.86 V
   * - tt
     - 0.28, 0.70
     - 0.97, 1.61
     - 0.48, 0.97
     - 0.32, 0.74
   * - ss
     - 0.39, 1.10
     - no decision in 2.9 ns
     - 0.84, 1.68
     - 0.50, 1.21
   * - ff
     - 0.26, 0.56
     - 0.52, 0.93
     - 0.32, 0.67
     - 0.24, 0.55
   * - sf
     - 0.29, 0.95
     - 0.71, 1.51
     - 0.38, 0.99
     - 0.28, 0.85
   * - fs
     - 0.45, 0.97
     - 1.48, 2.17
     - 0.75, 1.38
     - 0.52, 1.10

VREF at the stand-in sense instant sits at 0.69 to 0.78 V before the step
over the corners, so the 0.70 V column is close to the lowest corner's own
level, and at ss and fs (thresholds 0.75 and 0.73 V) it is below the input
threshold.

The first offset testbench gave a sigma of 7.18 mV over 40 samples at tt
(mean +0.9 mV) for the first-cut slice. The present testbench and its
figures are in the notes on the offset testbench and on offset sizing.

Open items
----------

* At ss a weak 0 with VREF at 0.78 V takes 0.84 ns to decide and 0.84 ns
  more to DOUT, over both 0.8 ns budgets. At VREF 0.86 V it takes 0.50 and
  0.71 ns. VREF sits at 0.78 V before the step at the stand-in's sense
  instant at ss, and an earlier SAE there, where VREF is higher, shortens both.
* The offset sigma of the extracted slice is 8.35 mV at ss and 6.56 to
  8.10 mV at the other corners, against 7 mV in the budget (limit 10 mV).
* The offsets of the extracted slice lie between -148 mV (ff) and +7 mV (ss)
  over the 200 samples: a 0 needs RBL that far below VREF as SAE starts,
  which the margins taken at SAE through VDD/2 do not show.
* The margins above depend on the stand-in's sense instant. The read_margin
  and vref testbenches take them on the whole macro with the control's
  replica timing, and their figures are in the README.
