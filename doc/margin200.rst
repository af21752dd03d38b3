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
sample's own offset. A read runs until RVG0 is back above 0.9 VDD and the
slice has decided, or 13 ns after CLK, so that a decision still resolving
when the read pulse ends sees RBL move. DOUT is right when it reaches the
read value within 0.1 VDD of its rail, with the latch outputs within 0.2 VDD
of theirs.

The margin a seed's decision sees
---------------------------------

Every figure of a seed is taken at one instant, SAE rising through 0.1 VDD.
HOLD has stopped VREF a stage before it, the slice's input pair has not yet
drawn its channel charge, and the offset search splits RBL and VREF there.
Margin 0 is VREF less RBL of the read of 0 and margin 1 RBL less VREF of the
read of 1 at that instant, and the offset is the split at which the same
slice's decision turns over, found by bisection over +-60 mV in six steps
(1.9 mV). A read of 0 is decided right when RBL lies below VREF by more than
the offset's negative, and a read of 1 when it lies above by more than the
offset, so the margins that the decision sees are

   margin 0 less offset = (VREF - RBL0) + offset,
   margin 1 less offset = (RBL1 - VREF) - offset,

which scripts/margin200.py prints as net0_mv and net1_mv and
test_margin200.py pins on synthetic steps with a known threshold and on one
captured seed. The figure is conservative for a 0: VREF is held from the
instant on, while RBL of a 0 keeps falling through the decision, so the read
gains margin after it. A floating RBL of a 1 stays where it is. A seed
fails when DOUT is wrong or undecided in either read, or either margin less
offset is at or below zero. The record is met at a point when no seed fails
and each margin's mean over the seeds is at least 4 times its sigma: a bit at
4 sigma fails about once in 30,000, so the 256 bits of a macro yield about
99%. Earlier records took the margins at SAE through VDD/2, where the
slice's own step had already moved its inputs, and the offset at 0.1 VDD.

Run
---

``make margin200 MARGIN_JOBS=6`` (``signoff sim benches/margin200.toml
margin200``, seeds 1 to 200 at ss, fs and fs_cold_passives_high, then seeds
1 to 40 at tt, ff and sf), 2026-12-23 from 20:12 to 21:46, on the design of
revision 34100f8: MR 0.84/0.3, HOLD in every replica, the channel charge
dummies in the slice (xdv 5.7 um), the SAE timer with the long detector and
three discharge devices, the TM bypass 1.5/0.2. The sense slice and the VREF
replica are extracted, the other blocks schematic. A seed took about 49 s of
wall time with six runs side by side. The per-seed table is doc/margin200.csv
and the summary doc/margin200_summary.csv, both written by
scripts/margin200_table.py from the run's folders; the datasheet's histogram
is drawn from the table. fs_cold_passives_high is fs at 1.08 V and 0 C with
res and cap high, the worst read point that the design review found.

.. list-table::
   :header-rows: 1

   * - Figure, mV
     - ss
     - fs
     - fs_cold_passives_high
     - tt
     - ff
     - sf
   * - seeds
     - 200
     - 200
     - 200
     - 40
     - 40
     - 40
   * - margin 0 less offset, worst
     - 417.90
     - 355.35
     - 290.83
     - 473.11
     - 373.15
     - 427.38
   * - margin 0 less offset, mean
     - 540.69
     - 513.60
     - 524.27
     - 483.67
     - 383.43
     - 442.38
   * - margin 0 less offset, sigma
     - 33.05
     - 39.51
     - 72.67
     - 5.62
     - 5.50
     - 7.56
   * - margin 0, mean over sigma
     - 16.36
     - 13.00
     - 7.21
     - 86.04
     - 69.71
     - 58.55
   * - margin 1 less offset, worst
     - 234.98
     - 215.17
     - 194.56
     - 337.64
     - 438.74
     - 324.36
   * - margin 1 less offset, mean
     - 250.35
     - 232.58
     - 211.37
     - 350.21
     - 450.45
     - 337.01
   * - margin 1 less offset, sigma
     - 5.85
     - 5.67
     - 5.82
     - 4.89
     - 5.01
     - 4.95
   * - margin 1, mean over sigma
     - 42.76
     - 40.99
     - 36.33
     - 71.58
     - 89.82
     - 68.14
   * - slice offset, mean
     - -8.52
     - -10.66
     - -7.72
     - -6.59
     - -4.43
     - -11.79
   * - slice offset, sigma
     - 4.37
     - 4.23
     - 4.35
     - 3.71
     - 3.72
     - 3.77
   * - seeds with DOUT wrong or undecided
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - failing seeds
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Findings
--------

The record is met at all six points: no seed read a 0 or a 1 wrong or left
it undecided, no margin less offset reached zero, and the least mean over
sigma is 7.21 for margin 0 at fs_cold_passives_high. Margin 0 spreads most
where the sense instant is latest against the fall of RBL: its sigma is 33
and 40 mV at ss and fs and 73 mV at fs 0 C, against 5.5 to 7.6 mV at tt, ff
and sf. We have not split the present design's spread by device group, so
which devices set the wider spread at the slow-nMOS points is not measured.
Margin 1, a floating RBL against the held VREF, spreads by 4.9 to 5.9 mV at
every point. The slice offset of this bench has a mean of -4.4 to -11.8 mV and a
sigma of 3.7 to 4.4 mV.

The kit's res and cap corners no longer move any figure: the MIM capacitors
are gone from the slice, so no kit resistor or capacitor is left in the
read path, and the crossing ss_passives_low gives the figures of ss to the
last digit (doc/crossings.rst). fs_cold_passives_high therefore differs from
fs by its temperature alone.

Earlier records
---------------

The first record (2026-12-22 and 23, 200 seeds at tt, ss and fs, margins at
SAE through VDD/2) read a 0 wrong or undecided in 12 seeds at ss and 17 at
fs. Margin 0 less offset had a sigma of 130 to 187 mV, most of it from the
threshold of the 0.42/0.15 read device (the split below). Its figures:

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

Then, with 40 seeds at fs_cold_passives_high each (the design note on the
sense instant spread):

* MR 0.84/0.3, HOLD, the channel charge dummies and the short timer
  detector: no failing seed, margin 0 less offset 371.6 mV mean and
  106.2 mV sigma, 3.50 sigma.
* the long detector with four discharge devices: 4.58 sigma;
  the short detector with three: 3.88 sigma; the long detector with three:
  6.51 sigma, the design recorded above.

Run time
--------

The present deck searches the offset over +-60 mV in six steps, about 49 s a
seed under six runs side by side, against 50 to 55 s with the eight steps
over +-120 mV of the earlier deck. The rest of this section describes that
earlier deck.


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
  corner. Since HOLD and the channel charge dummies the offsets of this
  bench lie near zero (-4.4 to -11.8 mV mean, 3.7 to 4.4 mV sigma), and the
  present deck takes a 120 mV range.
* Each step is a new transient with its own operating point, because
  ngspice 45 has no snapshot command to restart from the state before SAE.
* Device bypass is already on for the whole deck.

Where the spread came from
--------------------------

The split below was made on the design of the first record, with the
0.42/0.15 read device and the four-device timer, and it is what led to the
resized read device and timer. It was not repeated on the present design.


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
