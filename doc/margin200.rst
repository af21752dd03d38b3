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

Run time
--------

A seed spends most of its CPU in the offset search, and a search step now
stops as soon as the latch has decided (one output below 0.5 VDD, the other
above 0.7 VDD). It used to run on until both latch outputs were within
0.2 VDD of their rails and DOUT within 0.1 VDD of its rail, and the losing
output of a latch that decides 0 creeps through its last 0.3 VDD. The reads
keep the full criterion. The splits, the method, the 240 mV range and its
eight steps are unchanged.

We ran seeds 1 to 5 at ss with the deck of revision 7fe841e and with the new
one, side by side on one job each (``signoff sim benches/margin200.toml
margin200 --corner ss --samples 5 -j 1``, 2026-12-23, extracted sense core),
and took the CPU of each whole command.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU for 5 seeds, s
     - CPU a seed, s
     - search time after the sense instant, ns a seed
   * - steps run to the rails and DOUT
     - 394.0
     - 78.8
     - 28.5
   * - steps stop when the latch has decided
     - 376.9
     - 75.4
     - 21.7

Every step of the five seeds took the same decision in both runs, and every
split and every printed figure (margins, offsets, margins less offset, DOUT
counts) was equal to the last printed digit. The saving is 4 %, because the
rest of a seed does not depend on when a step stops. A profile of seed 1 at
ss (ngspice's rusage after each analysis, in a scratch copy of the deck)
gave about 6 s to read the netlist and 3 s to read it again at the reset,
0.7 to 1.4 s for each of the 12 operating points, 7.2 and 6.1 s for the two
reads, and 3.3 to 5.5 s for each of the eight search transients, about half
of which lies before the sense instant.

We kept the rest as it was:

* A 120 mV range would save one step at the same resolution, but the search
  brackets the offset at SAE through 0.1 VDD, which spanned -95 to +16 mV
  over the corners of the 200-seed run, so no 120 mV range holds every
  corner.
* Each step is a new transient with its own operating point, because
  ngspice 45 has no snapshot command to restart from the state before SAE.
* Device bypass is already on for the whole deck.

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
VREF. The split below traces most of this spread to the threshold of the
selected cell's minimum read device (0.42/0.15 um). The margin of 1, set by a
floating RBL with every read device off, varies by 10 to 20 mV only. We have
not sized the read device for it.

The margin less offset is a pessimistic predictor of the decision. DOUT was
right in seeds whose margin 0 less offset was as low as -172 mV (fs), because
RBL keeps falling after the sense instant while the latch resolves, so the
read of 0 gains margin after SAE. The offset found in this bench, with every
device mismatched and the slice's inputs moving at the sense instant, has a
sigma of 9.8 to 19.7 mV, against 6.9 to 8.4 mV in the offset testbench of the
sense core configuration at the same corners. The slice's own mismatch gives
only 5.9 to 6.0 mV of it (below), and the rest comes from devices outside the
slice, which we have not split further.

Where the spread comes from
---------------------------

We split the spread between five groups of devices on the read path of the
same column. Each run of ``make margin-split`` turns the kit's mismatch off
and gives a threshold shift to the devices of one group only. The shifts are
drawn with numpy from a normal distribution at each device's own sigma, and
are repeatable from the group and the draw number. The sigma is the kit's
mismatch term of delvto, which is 3.356 mV um over the root of W L times the
geometry factor for nfet_01v8, and 5.856 and 10.89 mV um unscaled for
pfet_01v8 and pfet_01v8_lvt. That gives 55 mV for the read device, and the
tests hold the formula to the kit's 60-sample figures within their sampling
error. The deck applies the shifts to delvto before the first analysis and
again after the reset between the two reads, and reads every shift back
from ngspice. The extracted devices of the slice and the replicas are
shifted one finger at a time under the names that Magic gave them, as the
kit's mismatch treats them.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Count
     - Vt sigma, mV
   * - selected
     - read device (MR) of row 0, column 15
     - 1
     - 55.4
   * - unselected
     - read devices of rows 1 to 15, column 15
     - 15
     - 55.4
   * - replicas
     - every device of the 16 extracted vref_replica cells
     - 176
     - 8.9 to 55.4
   * - slice
     - every MOSFET of the extracted slice under test (xsa15)
     - 27
     - 3.9 to 16.5
   * - timer
     - every device of the sae_timer (schematic)
     - 20
     - 4.5 to 55.4

Runs
   ``make margin-split`` (``signoff sim benches/margin_split.toml
   split_GROUP --corner ss,fs --at draw=1,...,40 -j 3`` for each group,
   then scripts/margin_split_table.py), 2026-12-23 from 11:57 to 13:00, on
   the schematic array with the extracted sense core, 40 draws a group at ss
   and fs. It took 11,090 s of CPU on three jobs. A run of the two reads
   took 17 to 27 s, and a slice run with the offset search 50 to 60 s. The
   per-run table is doc/margin_split.csv and the summary
   doc/margin_split_summary.csv. We did not run tt, and we ran the offset
   search for the slice group only.

Each share below is a group's variance of the margin over the variance of
the same margin in the 200-seed run above, with every device mismatched.
That run predates the longer TM bypass of the replica, so the whole is taken
from an earlier design than the groups. With 40 draws a group's variance
carries a sampling error of about 23 %, and the 200-seed one about 10 %.

.. list-table:: Margins without offset at ss, mV
   :header-rows: 1

   * - Group
     - margin 0, mean
     - margin 0, sigma
     - share of margin 0
     - margin 1, sigma
     - share of margin 1
     - wrong or undecided reads
   * - selected
     - 192.5
     - 166.9
     - 0.81
     - 0.00
     - 0.00
     - 1 of 40
   * - unselected
     - 200.1
     - 0.01
     - 0.00
     - 0.00
     - 0.00
     - 0
   * - replicas
     - 200.6
     - 1.5
     - 0.00
     - 1.7
     - 0.14
     - 0
   * - slice
     - 200.2
     - 0.05
     - 0.00
     - 0.04
     - 0.00
     - 0
   * - timer
     - 199.1
     - 26.6
     - 0.02
     - 4.1
     - 0.77
     - 0
   * - sum of the groups
     -
     - 169.0
     - 0.83
     - 4.5
     - 0.91
     -
   * - every device (200 seeds)
     - 200.0
     - 185.5
     - 1
     - 4.7
     - 1
     - 12 of 200
   * - every device (seeds 1 to 40, present design)
     - 186.4
     - 167.7
     - 0.82
     - 4.4
     - 0.89
     - 5 of 40

.. list-table:: Margins without offset at fs, mV
   :header-rows: 1

   * - Group
     - margin 0, mean
     - margin 0, sigma
     - share of margin 0
     - margin 1, sigma
     - share of margin 1
     - wrong or undecided reads
   * - selected
     - 123.5
     - 138.0
     - 0.76
     - 0.00
     - 0.00
     - 2 of 40
   * - unselected
     - 128.5
     - 0.01
     - 0.00
     - 0.00
     - 0.00
     - 0
   * - replicas
     - 128.9
     - 1.5
     - 0.00
     - 1.6
     - 0.07
     - 0
   * - slice
     - 128.5
     - 0.03
     - 0.00
     - 0.05
     - 0.00
     - 0
   * - timer
     - 126.9
     - 20.9
     - 0.02
     - 5.5
     - 0.85
     - 0
   * - sum of the groups
     -
     - 139.6
     - 0.78
     - 5.7
     - 0.93
     -
   * - every device (200 seeds)
     - 128.7
     - 157.9
     - 1
     - 6.0
     - 1
     - 17 of 200
   * - every device (seeds 1 to 40, present design)
     - 116.7
     - 141.6
     - 0.80
     - 5.5
     - 0.87
     - 5 of 40

.. list-table:: Levels and sense instant, sigma over the draws
   :header-rows: 1

   * - Group
     - RBL of a 0, mV, ss / fs
     - VREF in the read of 0, mV, ss / fs
     - CLK to SAE, ps, ss / fs
   * - selected
     - 167.0 / 138.0
     - 0.12 / 0.05
     - 1.1 / 0.4
   * - unselected
     - 0.01 / 0.01
     - 0.00 / 0.00
     - 0.0 / 0.0
   * - replicas
     - 0.30 / 0.17
     - 1.75 / 1.66
     - 0.6 / 0.3
   * - slice
     - 0.05 / 0.03
     - 0.00 / 0.00
     - 0.0 / 0.0
   * - timer
     - 30.2 / 26.2
     - 3.58 / 5.30
     - 70.3 / 54.2

Without mismatch the sense instant is 3.228 ns after CLK at ss and 2.371 ns
at fs, RBL of a 0 lies at 726 and 809 mV, and VREF at 926 and 937 mV.

What the split shows:

* The selected read device alone gives 81 % of the margin 0 variance at ss
  and 76 % at fs, and every wrong read of the split. Draw 19 shifts it by
  3.1 sigma (+171 mV), which lifts RBL of a 0 to 1.16 V, above VREF, and
  DOUT reads 1 at both corners. Draw 7, at 1.6 sigma (+89 mV), leaves a
  margin of -65 mV at ss, read right, and -87 mV at fs, undecided at the
  deadline. RBL of a 0 spans 336 to 1163 mV at ss for shifts of -112 to
  +171 mV, about 3 mV for each mV of threshold.
* The 15 unselected read devices move RBL of a 0 by 0.01 mV. At ss and fs
  they carry almost no current at the sense instant, so the 0 level there is
  not a balance between the selected device and the unselected rows, as the
  findings above supposed, but the point that the selected device has
  pulled RBL to by then.
* The SAE timer sets the sense instant (sigma 70 ps at ss, 54 ps at fs), and
  through it RBL of a 0 and VREF, both still moving. It holds about three
  quarters or more of the margin 1 variance and 2 % of the margin 0 variance.
* The replicas move VREF by 1.7 mV, 7 to 14 % of the margin 1 variance.
* The slice under test leaves both reads where they were (0.05 mV). Its own
  offset from the margin200 search has a mean of -50.7 mV at ss and
  -51.0 mV at fs and a sigma of 5.9 and 6.0 mV, against 19.7 and 18.2 mV with
  every device mismatched. Its margins less offset have a sigma of 5.8 and
  6.0 mV. So the slice's own devices give about a tenth of the offset
  variance that the 200-seed run found. The rest comes from outside the
  slice, and we have not split it.
* The groups add up to 83 % (ss) and 78 % (fs) of the margin 0 variance and
  91 and 93 % of the margin 1 variance of the 200-seed run. Against the
  first 40 seeds with every device mismatched on the present design (below)
  they add up to 102 and 97 % of margin 0 and 103 and 107 % of margin 1.
  Either way the rest lies within the sampling error, so the split neither
  shows nor rules out a part from the devices in no group (the row 0
  rd_driver, the column's precharge, the other devices of the cells, the
  control and decoder path and the other columns), which we did not run.

To take the design change out of the comparison we ran the first 40 seeds
again with every device mismatched (``signoff sim benches/margin200.toml
margin200 --corner ss,fs --samples 40 -j 3``, 2026-12-23, extracted sense
core, the deck with the shorter search steps, 5,179 s of CPU for the 80
seeds). The same five seeds (12, 26, 29, 31 and 36) read a 0 wrong or
undecided at both corners as in the 200-seed run. Margin 0 had a sigma of
167.7 mV at ss and 141.6 mV at fs against 167.2 and 141.1 mV for the same
seeds there, and a mean 5 mV higher. The slice offset had a sigma of 22.3
and 20.4 mV. The TM bypass therefore moved none of these spreads, and the
first 40 seeds spread less than the 200 do.

A read device with less mismatch is what the split points to. In the kit's
figures a 0.84/0.15 or 0.42/0.3 device has 24 to 25 mV of Vt sigma against
55 to 62 mV at 0.42/0.15, but its effect on the read current, the RBL load
and the 0 level has not been studied here.
