Measurements of the whole-macro benches
=======================================

The whole-macro decks only run the circuit and write their vectors. Each deck
sets ``wr_singlescale`` and ``wr_vecnames`` before ``wrdata``, so every column
of a data file carries its vector's name, and the post scripts read the
vectors by name. The figures are reduced in Python by the scripts below, which
have their own tests. A script that cannot find its file, a vector, a line it
can parse, or an edge it needs exits with 1 and prints no figure, so the bench
fails. The only measurements left in a deck are the slow pull-up set-up of
read_margin, which alters the devices before the run and prints the shift that
it reads back from each of them (``pullup_shift_mv``), and the operating point
that slice_noise prints before its noise analysis (``hold_outn_v`` and the
like).

.. list-table::
   :header-rows: 1

   * - Bench
     - Files
     - Scripts
     - Figures
   * - checkerboard, macro_short
     - pattern.dat
     - check_pattern.py
     - bit_errors, sae_faults, access_ns (and the interlock figures of the
       checkerboard)
   * - alternating
     - pattern.dat, supply.dat
     - check_pattern.py, supply_current.py
     - bit_errors, idd_ua
   * - read_margin
     - pattern.dat, margin.dat
     - check_pattern.py, read_margin.py
     - vdd_v, clk_to_sae_ns, margin0_mv, margin1_mv, written0_mv, the column
       of each
   * - vref
     - pattern.dat, vref.dat
     - check_pattern.py, vref_shift.py
     - vdd_v, shift_mv, vref_mv, vref_tm_mv, fall100_ns
   * - disturb
     - pattern.dat, disturb.dat
     - check_pattern.py, disturb.py
     - vdd_v, column_frac, row_frac
   * - leakage
     - supply.dat
     - supply_current.py
     - leak_na_per_bit
   * - standby
     - supply.dat
     - supply_current.py idle
     - standby_ua, dout_low
   * - slice_noise
     - decision_one.dat, decision_zero.dat, spectrum.dat
     - slice_noise.py
     - decide1_ns, decide0_ns, band_ghz, density_nv, noise_uv

A deck saves exactly the vectors that it writes (a test holds the two lists
together), and the disturb deck saves the 255 cells that its writes
half-select rather than all 256.

Pattern check
-------------

The pattern (benches/patterns) gives every cycle, and the data that each read
must return. Each cycle runs from the 50% rising edge of CLK to the next one.
Levels are logic levels below 0.3 VDD and above 0.7 VDD, and crossings are
taken at VDD/2. From the first read on, a bit of a cycle is an error when:

* its level at CLK plus 10 ns (the specification's access limit) or 0.5 ns
  before the next edge is not the expected one, or is no logic level;
* it crosses VDD/2 in a cycle in which it should hold, which is every write
  and idle cycle and every read that returns the value that DOUT already shows;
* it crosses other than once in a read that turns it over.

A read must see exactly one SAE pulse, low at both ends of the cycle, and any
other cycle none. A cycle that breaks this counts all 16 bits as errors, and
``sae_faults`` gives the number of such cycles. The access time is taken from
the CLK edge to the DOUT crossing of every bit that turns over, and the worst
is printed with its cycle, word and bit. A bit that shows a wrong value is
expected to hold that value afterwards, so one wrong read is one error.

In the checkerboard of that revision 360 of the 928 read bits returned the
value that DOUT already held (its whole all-0 and all-1 passes); in the
present one, of 65 cycles, 16 of the 528 read bits do, and so do 16 bits
of read_margin at every corner and 66 of the alternating run at tt. Before, these were
judged only by their level 0.5 ns before the next edge, so a dip, a late
recovery or a read without a sense pulse passed.

Supply level
------------

read_margin, vref and disturb start with ``uic`` from the array's initial
conditions. VDD, the node behind the 0.5 ohm supply resistor, and the supply
side of the resistor get an ``.ic`` at VDD too, because a node without one
starts at 0 V in a ``uic`` run. The scripts take VDD as the mean of v(vdd)
over the 10 ns before the first CLK edge, which must stay within 1 mV there,
and print it as ``vdd_v``. That value sets the VDD/2 level at which SAE defines
the sense instant, the level VDD less 100 mV of the VREF fall, and the
denominator of the disturbance fractions.

Reductions
----------

* read_margin: the sense instant of a read is SAE rising through VDD/2, once
  in that cycle. The 0 margin is VREF less RBL and the 1 margin is RBL less
  VREF, taken at the latch input gates, and the worst of the 16 columns is
  printed. The script checks that the three named cycles read 0s just written
  over 1s, 0s, and 1s. CLK to SAE is taken in the read of 0s.
* vref: the shift is VREF at the sense instant of the read with TM 1 less that
  of the same word's read with TM 0, so a shift toward the 1 level is
  positive. The fall time runs from RVGR falling through VDD/2 to VREF falling
  through VDD less 100 mV, in the TM 0 read.
* disturb: each write half-selects the other rows of its written columns and
  the unwritten bits of its own row. A storage node's excursion is its
  largest move, either way, from where it stood at the cycle's CLK edge, and
  the largest over Q and QB of every half-selected cell of every write is
  divided by VDD.
* alternating and leakage: the supply current is the time average of
  i(vsupply), weighted by the uneven time steps, with the sign turned so that
  a current that the supply delivers is positive. A negative result fails.
  The alternating bench averages whole cycles, from the first CLK edge to the
  end, and the leakage bench 150 to 300 ns, divided by 256 bits.
* standby: the same average from 250 to 450 ns. Its means over the two halves
  of that window must agree within 1%, and every DOUT must stay within
  0.1 VDD of a rail, the number held low being printed.
* slice_noise: each decision time runs from SAE rising through VDD/2 to the
  losing latch output falling through VDD/2, and the winning output must stay
  above VDD/2. The input-referred density is squared and integrated, by the
  trapezoidal rule, from 1 kHz to 1/(2T) of the shorter decision.

Precharge interlock bound
-------------------------

When PCH_B falls, every WVG node of the array starts to precharge through its
wvg_switch pMOS. In the written row the same node is pulled to VSS by the
switch's nMOS for as long as WWL is high, so the two devices would fight, with
the node between the rails, if the precharge started before the line fell. We
require the written WWL to be below 0.1 VDD when PCH_B passes VDD/2:

* At 0.1 VDD the nMOS gate is at least 0.5 V below its threshold (0.64 to
  0.74 V over the corners, architecture note), so the nMOS is off.
* The pMOS conducts once PCH_B is below VDD less its threshold (0.56 to
  0.93 V). That level is at or below VDD/2 at every corner except ff, where
  it is 0.06 V above, a few tens of ps of the PCH_B fall.

The checkerboard prints the longest fall of the written WWL from VDD/2 to
0.1 VDD over its writes (``wwl_fall_ns``). The bench's 2 ns step limit puts
its samples 0.5 to 0.8 ns apart on that edge at ss, so the figure is an upper
bound of the edge. The project row wwl_precharge_gap asks for at least 1 ns from
the written WWL at VDD/2 to PCH_B at VDD/2 (``wwl_to_pch_ns``). That is the
longest fall over the corners (0.59 ns at ss) with 0.4 ns to spare for the
PCH_B lead at ff and the sampling. The interlock itself waits until every line
is below VDD less one pMOS threshold and then passes the NOR4, the NAND4 and
the precharge driver.

Checkerboard, schematic, ``signoff sim signoff/sram16x16.toml checkerboard
--corner C`` (2026-12-22):

.. list-table::
   :header-rows: 1

   * - Corner
     - wwl_to_pch_ns
     - wwl_fall_ns
   * - tt
     - 2.22
     - 0.14
   * - ss
     - 4.19
     - 0.59
   * - ff
     - 1.59
     - 0.07
   * - sf
     - 4.16
     - 0.47
   * - fs
     - 3.06
     - 0.13
