Real-number model and its agreement
===================================

The macro's real-number model (model/sram16x16.sv) stands in for the
transistors in the self-test benches. It reads, writes and checks the port
timing of every cycle, and takes its read path from eight parameters that
block runs set at each corner. The ``model`` testbench makes those runs, times
the model in Icarus and holds its access time to a short whole-macro read at
the same corner.

Model
-----

A read cycle starts at CLK rising. DOUT holds the old word until
``T_DOUT_HOLD_NS`` (1.35 ns), is unknown until the access time and then shows
the word read:

.. math::

   t_\mathrm{access} = T_\mathrm{CLK\,RVG} + T_\mathrm{RVG\,SENSE} + T_\mathrm{SAE\,DOUT}

Each column decides as its slice does at the sense instant. Bit b reads 1 when

.. math::

   V_\mathrm{RBL} - V_\mathrm{REF} + \mathit{offset}_b > 0

with RBL at ``RBL1_MV`` for a stored 1 and ``RBL0_MV`` for a 0, and VREF at
``VREF_TM0_MV`` or ``VREF_TM1_MV`` by TM. Each slice's offset is drawn once,
normal with sigma ``OFFSET_SIGMA_MV``, from ``OFFSET_SEED``. The margins that
the model carries are therefore VREF less RBL0 for a 0 and RBL1 less VREF for
a 1. Writes, CEN-high cycles and the port windows follow the port table.

.. list-table:: Parameters taken from the block runs
   :header-rows: 1

   * - Parameter
     - Meaning
     - Run and reduction
   * - ``T_CLK_RVG_NS``
     - CLK at VDD/2 to the selected RVG falling through VDD/2
     - read path, the longer of the two reads with TM 0
   * - ``T_RVG_SENSE_NS``
     - that RVG crossing to SAE rising through VDD/2, the sense instant
     - read path, the longer of the two reads with TM 0
   * - ``T_SAE_DOUT_NS``
     - SAE at VDD/2 to the last DOUT crossing of VDD/2
     - read path, slowest bit and either edge over both reads with TM 0
   * - ``RBL0_MV``
     - RBL of a stored 0 at the sense instant
     - read path, highest over the 0 bits of both reads with TM 0
   * - ``RBL1_MV``
     - RBL of a stored 1 at the sense instant
     - read path, lowest over the 1 bits of both reads with TM 0
   * - ``VREF_TM0_MV``, ``VREF_TM1_MV``
     - VREF at the sense instant with TM 0 and TM 1
     - read path, the reads of word 0 before and after TM rises
   * - ``OFFSET_SIGMA_MV``
     - input offset sigma of a slice
     - offset run, sample deviation of 40 offsets

Block runs
----------

Both block runs use the corner's header and netlists, so the sense slice and
the VREF replica are the extracted layouts and the hd cells the kit's layouts
extracted with capacitance.

Read path (benches/model/read_path.sp)
   The control, the decoder, 16 rd_drivers, 16 rbl_precharge, the 16
   vref_replica cells joined at VREF and 16 sense slices, each DOUT with the
   harness's 20 fF and buf_2, with the top level's wire loads. Rows 0 and 1
   are real cells holding 5555 and aaaa. The read ports of the other 14 rows
   are one MR device a column with m=14, gate on VDD as for a stored 0, on the
   joined outputs of those rows' own rd_drivers. The write drivers are left
   out and WBL, WBLB are held at VSS. The pins are driven by the whole-macro
   harness and sources (benches/model/read_path.pat): a read of word 0 and of
   word 1 with TM 0, a CEN-high cycle in which TM rises, and a read of word 0
   with TM 1. Each read has breakpoints every 80 ps from 0.6 ns after its
   edge, because VREF and RBL move by up to 2 mV/ps as SAE rises. The run
   stops once SAE is above 0.9 V and removes the rest of that read's
   breakpoints, which stood until 4.2 ns for the slowest corner and bought no
   figure.

   Note that a read of 0 here has 14 pull-up rows, not 15: the other real row
   holds the inverse word, so it holds a 1 wherever the read row holds a 0.
   A read of 1 has the same 14 rows at 0, which hold RBL up, so RBL1 and the
   margin 1 of this run are not the worst case that read_margin reads with
   every unselected row at 1. No row holds the model's margin 1.

Offsets (benches/model/offset.sp)
   Forty sense slices, each its own instance, with the kit's mismatch switched
   on (a copy of the header with ``MC_MM_SWITCH=1`` and its fixed seed). Each
   input has its own 2 kOhm and 9 fF from one VREF source at ``VREF_TM0_MV``
   and one RBL ramp from 40 mV below it to 40 mV above, 2 mV a SAE cycle. SAE
   comes from an inverter of twelve lvt pMOS 6/0.35 and five nMOS 4/0.15 at a
   10 ns period, whose rise (0.59 ns 10 to 90% at tt) is that of the macro's
   SAE (0.62 ns). The split RBL - VREF is taken at each slice's inputs as SAE
   passes 0.1 VDD, and the decision from DOUT 0.3 ns before the next rise,
   which must lie within 0.1 VDD of a rail. A slice's offset is minus the
   split where its decision turns over, and a slice that does not turn over
   inside the ramp fails the run. The time points come from breakpoints every
   0.5 ns from 0.5 ns before each SAE rise to 2.5 ns after it, with a 1 ns
   step limit elsewhere. Decisions may mix over a span of up to
   10 mV around the turnover (note on the offset ramp of the model), and the
   widest span is printed.

   With the switch off, a run at tt gave -4.26 mV for all 40 slices. With it
   on, the same run gave offsets from -14.6 to +6.0 mV, sigma 3.87 mV.

Model run and whole macro
-------------------------

The parameters go into an include file, and Icarus (``iverilog -g2012``)
compiles the model with benches/model/tb_access.sv. The testbench deposits
5555 and aaaa in words 0 and 1, reads words 0, 1 and 0 at 20 MHz with every
input changed 25 ns from each edge, and prints, for each read, DOUT and the
time from CLK rising to the last DOUT change. The access time is the longest
over the reads that turn DOUT over. An unknown DOUT bit or a line that cannot
be read fails the command, and a wrong known bit is counted.

The whole-macro read (benches/model/macro_read.sp,
benches/patterns/model_read.pat) starts the array from the same two words
with the supply up and reads word 0 and then word 1, with every input held
only inside its stated window. The second read turns every DOUT over, eight
bits rising and eight falling. Its access time is the pattern check's, from
CLK at VDD/2 to the latest DOUT crossing. The error is the model's access
time less the transistors', in percent of the transistors'.

Results
-------

``signoff sim signoff/sram16x16.toml model --corner C`` on revision 07a0227,
2026-12-23, with the replica's TM bypass at 1.5/0.25. The parameters come
from the read path and offset runs (schematic blocks with the extracted sense
core), the model's access time from the model in Icarus, and the transistors'
access time from the whole macro with the extracted sense core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Access, model, ns
     - 3.005
     - 5.472
     - 2.180
     - 5.145
     - 4.265
   * - Access, transistors, ns
     - 3.017
     - 5.480
     - 2.195
     - 5.193
     - 4.377
   * - Error, %
     - -0.39
     - -0.14
     - -0.69
     - -0.92
     - -2.56
   * - T_CLK_RVG_NS
     - 0.845
     - 1.950
     - 0.520
     - 1.484
     - 1.395
   * - T_RVG_SENSE_NS
     - 0.683
     - 1.258
     - 0.466
     - 1.011
     - 0.956
   * - T_SAE_DOUT_NS
     - 1.477
     - 2.264
     - 1.194
     - 2.650
     - 1.915
   * - RBL0_MV
     - 534.6
     - 744.0
     - 550.7
     - 368.4
     - 799.1
   * - RBL1_MV
     - 1402.2
     - 1276.2
     - 1523.1
     - 1261.6
     - 1259.3
   * - VREF_TM0_MV
     - 945.9
     - 930.2
     - 954.1
     - 839.6
     - 939.3
   * - VREF_TM1_MV
     - 974.5
     - 953.8
     - 987.2
     - 861.6
     - 963.8
   * - TM shift, mV
     - 28.6
     - 23.7
     - 33.2
     - 22.0
     - 24.6
   * - Margin 0, mV
     - 411.3
     - 186.2
     - 403.3
     - 471.2
     - 140.2
   * - Margin 1, mV
     - 456.4
     - 346.0
     - 569.1
     - 422.0
     - 320.0
   * - OFFSET_SIGMA_MV
     - 4.02
     - 3.93
     - 4.26
     - 4.00
     - 4.51
   * - Offset mean, mV
     - -4.77
     - -5.97
     - -5.01
     - -7.23
     - -4.13
   * - CPU s: read path, offsets, whole macro
     - 50, 51, 53
     - 60, 59, 53
     - 61, 54, 53
     - 61, 47, 54
     - 58, 49, 49

The read path's windows are now cut once SAE has passed each sense instant,
and the offset run takes breakpoints around each SAE rise in place of a
0.1 ns step limit (the run-time design note). At tt, 2026-12-23, the run then
gave the same levels, CLK to RVG and RVG to SAE delays and TM shift, but
T_SAE_DOUT_NS 1.470 in place of
1.477 ns, an access error of 0.62% in place of 0.39%, and an offset sigma of
4.06 mV with a mean of -4.52 mV in place of 4.02 and -4.77 mV. It took 224 s
of CPU against 263 s for the same run before, with other runs on the machine.

.. rubric:: The current read path at ss

The table above predates HOLD, the channel charge dummies, the 0.84/0.3 read
device and the present SAE timer. ``signoff sim signoff/sram16x16.toml model
--corner ss`` on the working tree of 2026-12-23 (timer with the long
detector and three discharge devices, xdv 5.7 um, TM bypass 1.5/0.2, sense
instant at SAE through 0.1 VDD) gave: model access 5.842 ns against 5.828 ns
for the transistors (+0.24%); T_CLK_RVG_NS 1.953, T_RVG_SENSE_NS 1.575,
T_SAE_DOUT_NS 2.314; RBL0_MV 285.4, RBL1_MV 1072.5, VREF_TM0_MV 830.4,
VREF_TM1_MV 853.5 (TM shift 23.1 mV); margin 0 545.0 mV and margin 1
242.1 mV; OFFSET_SIGMA_MV 4.11 with a mean of 30.9 mV in the model's static
offset run (fixed input levels, no HOLD, which the offset testbench has);
66, 69 and 58 s of CPU for the read path, the offsets and the whole macro.
These are the model's defaults. The other corners were not run outside CI.

The Icarus run takes under a second. The whole-macro run holds about 3.4 GB
and the read path run about 1.6 GB.

In the runs above RBL1 lay above VDD at the sense instant, because SAE then
stepped both inputs up through MIM capacitors while a read-1 RBL floated. The
slice now returns its inputs' channel charge through dummies instead (the
design note on the channel charge of the input pair).

Before the bypass was lengthened (1.5/0.15) the same runs gave a TM shift of
42.9 mV at ff, over the specification's 40 mV, and 27.7 to 35.3 mV at the
other corners. The note on the TM shift in the model's read path gives what
was found, and the note on the VREF shift and the step limit the repair,
which the vref testbench needed too.

Planted fault
-------------

The fault early_sae (tests/faults/early_sae.patch) ties the input of the SAE
timer's detector to VSS, so SAE fires, and HOLD stops VREF, as soon as
precharge ends. In CI it is aimed at the project row ``path_margin_0``,
margin 0 of a word of 0s in the short path_margin testbench at ss and fs,
which runs on this read path netlist with the other real row at 0 too. A
fault reruns its row's testbench at each of the row's corners.

The earlier form of the fault, the detector wired to RVGR in place of the
dummy bitline, no longer fails any row: with the present timer it moves SAE
0.34 ns early at fs, and path_margin gave margin 0 of 270.8 mV at ss and
286.6 mV at fs with it, against 395.9 and 416.0 mV without it, with every bit
read right (``signoff sim`` on scratch copies, 2026-12-23, the timer with the
short detector and four discharge devices). The read device's steeper
fall since it is 0.84/0.3 leaves margin 0 far from its limit even then, and
the fault was made a plain wiring error that fires SAE before any RBL has
moved. With the present timer it gives margin 0 of 36.5 mV at ss and
36.8 mV at fs in path_margin, under the row's 60 mV.

The fault also moves the model's own figures. ``signoff sim
signoff/sram16x16.toml model --corner ss`` on a scratch copy with the patch
applied, 2026-12-23, outside CI: the read path gave T_RVG_SENSE_NS -1.003
(SAE before RVG is down; 1.575 without the fault), RBL0_MV 1087.1 (285.4),
VREF_TM0_MV 1123.2 (830.4) and 24 wrong bits in its reads (0), and the
command then stopped without figures, because the offset run, centred on
that VREF, found slice 12 never turning over between -63.9 and 17.3 mV. The
read path figures were taken from the run's path.dat with the command's own
path_result.

Comparison with other testbenches
---------------------------------

* The model's access time lies within 2.6% of the whole-macro read at every
  corner. The checkerboard of CI run d030573 gives 3.05, 5.55, 2.19, 5.20 and
  4.41 ns at tt, ss, ff, sf and fs, from 0.3% to 3.5% above the model.
* The margins and levels are close to those of read_margin, which reads 0s
  with 15 pull-up rows: 393.6 and 167.3 mV margin 0 at tt and ss there (CI
  run d030573), 411.3 and 186.2 mV here with 14.
* The offset sigma of 3.9 to 4.5 mV is that of a slice at fixed input levels
  through equal source impedances. The sa_offset testbench, which senses
  against a falling VREF with the whole replica and SAE timer, gives 7.13 to
  8.61 mV over the corners (CI run d030573). Its slice also sees the tail's threshold through
  the moving VREF, which the static run does not. The model's margins are far
  above either sigma, so no read of the model depends on the difference.
