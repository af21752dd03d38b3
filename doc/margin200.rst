Read margin over 200 mismatch seeds
===================================

The margin200 testbench reads one column, column 15 at the far end of every
RVG, with mismatch on every device of its read path: the 16 cells of the
column, its precharge, its sense slice, the 16 replicas that make VREF, the
SAE timer and the row and replica drivers. The control's read path (clock
buffer, latch clock, cycle decode, RWE driver), the decoder's row gates and
the 16 rd_drivers are the real blocks, so the read pulse ends on SAE as in
the macro. The other 15 columns load every RVG and VREF as the array does.
The drawn sense_slice and vref_replica are simulated extracted with
capacitance.

Each seed reads a 0 with the other rows of the column at 0, then a 1 with
every cell at 1, and then measures the offset of the same slice by the
method of the offset testbench, so that each margin can be taken less that
sample's own offset. The sense instant is SAE through VDD/2. A read runs
until RVG0 is back above 0.9 VDD and the slice has decided, or 13 ns after
CLK, so that a decision still resolving when the read pulse ends sees RBL
move. DOUT is right when it reaches the read value within 0.1 VDD of its
rail, with the latch outputs within 0.2 VDD of theirs.

Run
---

``make margin200 MARGIN_JOBS=5`` (``signoff sim benches/margin200.toml
margin200``, seeds 1 to 200 at tt, ss and fs), from 2026-12-22 23:11 to
2026-12-23 00:26, extracted sense core. The per-seed table is
doc/margin200.csv and the summary doc/margin200_summary.csv, both written by
scripts/margin200_table.py from the run's folders; the datasheet's histogram
is drawn from the table.

.. list-table::
   :header-rows: 1

   * - Figure, mV
     - tt
     - ss
     - fs
   * - margin 0 less offset, worst
     - -127.8
     - -275.2
     - -279.3
   * - margin 0 less offset, mean
     - 262.3
     - 154.6
     - 80.9
   * - margin 0 less offset, sigma
     - 130.2
     - 187.2
     - 159.5
   * - margin 1 less offset, worst
     - 524.5
     - 349.6
     - 337.0
   * - margin 1 less offset, mean
     - 565.0
     - 398.0
     - 376.9
   * - margin 1 less offset, sigma
     - 10.5
     - 19.9
     - 18.4
   * - slice offset, mean
     - -101.2
     - -45.4
     - -47.8
   * - slice offset, sigma
     - 9.8
     - 19.7
     - 18.2
   * - seeds with margin 0 or 1 less offset at or below 0
     - 4
     - 47
     - 66
   * - seeds with DOUT wrong or undecided
     - 0
     - 12
     - 17

Findings
--------

The macro does not hold its reads under mismatch at ss and fs. In 12 of the
200 seeds at ss and 17 at fs the read of 0 returned 1 or left the slice
undecided at the deadline. Every seed that failed at ss (12, 26, 29, 31, 36,
45, 61, 63, 92, 122, 154 and 173) failed at fs too, where 76, 83, 118, 137
and 150 were added. Every failure is a read of 0. The project row margin200_dout (no wrong or undecided
read) is therefore missed, and the miss is listed in signoff/pending.

The cause lies in the column's own cells. Over the seeds, RBL at the sense
instant of the read of 0 had a sigma of 129 mV (tt), 185 mV (ss) and 158 mV
(fs), while VREF there had 3 to 6 mV and the sense instant 24 to 96 ps, with
a correlation of only -0.14 to -0.22 between the instant and the RBL level.
In seed 12 at ss, RBL was still at 0.93 V when SAE passed 0.1 VDD, 60 mV above
VREF. The 0 level is the point at which the selected cell's read device,
pulling RBL towards its RVG, balances the 15 unselected read devices that
source current from their RVG at VDD, and a minimum read device (0.42/0.15 um)
with its threshold mismatch moves that point a long way. The margin of 1,
set by a floating RBL with every read device off, varies by 10 to 20 mV only.
We have not yet split the spread between the selected device and the
unselected ones, nor sized the read device for it.

The margin less offset is a pessimistic predictor of the decision. DOUT was
right in seeds whose margin 0 less offset was as low as -172 mV (fs), because
RBL keeps falling after the sense instant while the latch resolves, so the
read of 0 gains margin after SAE. The offset found in this bench, with every
device mismatched and the slice's inputs moving at the sense instant, has a
sigma of 9.8 to 19.7 mV, against 6.9 to 8.4 mV in the offset testbench of the
sense core configuration at the same corners. We have not traced that
difference either.
