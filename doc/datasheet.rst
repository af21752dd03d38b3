sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit SRAM macro for SKY130 (sky130A, 1.8 V core
devices), for 1.08 to 1.32 V, 0 to 70 C and a 20 MHz clock. Each bit is a 7T
cell whose read port is a single transistor with no access device. A read pulls
the selected row's read virtual ground low, and each read bitline (RBL) settles
at a level set by the fight between the selected cell and the 15 unselected
ones. A StrongARM latch in every column compares RBL with VREF, the joined node
of 16 replica bitlines, and an SR latch holds the result on DOUT. A static test
mode pin (TM) moves VREF toward the 1 level, so that a tester can screen bits
whose read of 1 has lost margin.

The figures below come from the runs listed under `Runs behind the figures`_,
each named where it is used. Every whole-macro figure but the setup and hold
times simulates the drawn sense slice and VREF replica extracted with
capacitance, the kit's hd cells extracted from the kit's layouts, and every
other block as a schematic with estimated wire capacitors. The setup and hold
times were measured before the sense core was drawn, on its schematic.

Block diagram
-------------

.. code-block:: text

     CLK CEN WE ADDR[3:0]              DIN[15:0] WMASK[15:0]
      |   |  |    |                        |        |
    +-v---v--v----v-----+   WDE      +-----v--------v----+
    | control           |----------->| write_driver x16  |== WBL, WBLB ==+
    | latches, clock,   |            +-------------------+               |
    | pulses, SAE timer |  A, RWE, WWE   +-----------+                   v
    +--+-----+-----+----+--------------->| decoder   |-- WWL[15:0] -->+--------------+
       |     |     |                     | (hd cells)|-- RSEL_B --+   | array16x16   |
       |     |     |                     +-----------+            |   | bitcell and  |
       |     |     |                       +-----------+          |   | wvg_switch   |
       |     |     |                       | rd_driver |<---------+   | a bit        |
       |     |     |                       | x16       |== RVG[15:0] =>|              |
       |     |     |                       +-----------+              +------+-------+
       |     |     +-- PCH_B --> rbl_precharge x16 ======= RBL[15:0] ========+
       |     +-- RVGR --> vref_replica x16 == VREF ==+                       |
       +-- SAE --------------------------> sense_slice x16 <=================+
                                                 |
                                                 +--> DOUT[15:0]

The inputs pass latches that are open while CLK is low and precharge is on, so
the address is decoded before CLK rises. The rising edge starts the access. In
a read the selected RVG falls, the replica row pulls VREF down with it, and SAE
comes from a dummy bitline of the same kind, so the sense instant tracks the
bitlines over process, supply and temperature. In a write the selected row's
write line and then the write bitlines rise, and precharge restarts only once
every write line has fallen.

Pins
----

Setup and hold are taken from the crossing of CLK at VDD/2 to the pin's
crossing. An input must hold its value from its setup time before CLK rises
until its hold time after it, and may change freely outside that window, so
registers clocked on the same rising edge can drive every input.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Setup, ns
     - Hold, ns
   * - CLK
     - input
     - Clock. The high phase is the access and the low phase precharges.
     -
     -
   * - CEN
     - input
     - Chip enable, active low. A cycle with CEN high does nothing and DOUT
       holds.
     - 2.0
     - 0.3
   * - WE
     - input
     - 1 writes, 0 reads
     - 2.0
     - 0.3
   * - ADDR[3:0]
     - input
     - Word address
     - 8.0
     - 0.3
   * - DIN[15:0]
     - input
     - Write data
     - 1.0
     - 0.3
   * - WMASK[15:0]
     - input
     - Bit-write enable. A bit with 0 is not written.
     - 1.0
     - 0.3
   * - TM
     - input
     - Margin test mode, static. It may change only while CEN is high. 1 moves
       VREF toward the 1 level.
     -
     -
   * - DOUT[15:0]
     - output
     - Read data. It changes only in read cycles and holds the last word read
       through writes and idle cycles.
     -
     -
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     -
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 20 MHz, CLK high for at least 25 ns and low for at least 25 ns
   * - Input edges
     - 0.2 ns, from 500 ohm (CLK from 100 ohm)
   * - DOUT load
     - 20 fF of routing and the input of one sky130_fd_sc_hd__buf_2
   * - TM
     - static, changed only while CEN is high

Every testbench runs the 20 MHz clock with 25 ns phases. Shorter phases, and so
a faster clock, are not characterised. The write sequence and the precharge
interlock must fit in the high phase at ss and sf, and the low phase carries
the precharge and the opening of the input latches.

Timing
------

The corners are those of the specification: tt (1.2 V, 27 C), ss (1.08 V,
0 C), ff (1.32 V, 70 C), sf (1.08 V, 0 C) and fs (1.08 V, 70 C). The stated
setup and hold lie at least 0.3 ns above the worst corner, and the checkerboard
testbench drives every input to its complement outside exactly the stated
windows, at every corner.

.. list-table:: Timing, ns
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Stated
   * - Access, CLK to DOUT, worst bit (CI)
     - 3.33
     - 5.80
     - 2.27
     - 5.71
     - 4.66
     - at most 10
   * - DOUT hold, CLK to the first DOUT change (setup-hold)
     - 2.06
     - 4.17
     - 1.35
     - 3.14
     - 3.25
     - at least 1.35
   * - Cycle
     - 50
     - 50
     - 50
     - 50
     - 50
     - 50
   * - CLK high and CLK low, each
     - 25
     - 25
     - 25
     - 25
     - 25
     - at least 25
   * - CEN setup (setup-hold)
     - 0.75
     - 1.5
     - 0.5
     - 1.0
     - 1.5
     - 2.0
   * - WE setup (setup-hold)
     - 0.75
     - 1.0
     - 0.5
     - 1.0
     - 1.5
     - 2.0
   * - ADDR setup (setup-hold)
     - at most 2.0
     - 7.0
     - at most 2.0
     - 7.0
     - at most 2.0
     - 8.0
   * - DIN and WMASK setup (setup-hold)
     - 0.3
     - 0.3
     - 0.1
     - 0.3
     - 0.5
     - 1.0
   * - Hold of every input (setup-hold)
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.3

The access limit of the specification (10 ns) holds at ss, 1.08 V, 0 C, and
the access time is below it at every corner, so DOUT can be captured on the
falling CLK edge or on the next rising one. DOUT holds the previous word for at
least 1.35 ns after CLK rises. The hold row gives the largest of the five
input classes (some measured holds are negative). The control design note
gives each class and the grid each was measured on.

.. figure:: datasheet_access.png

   Access time of the checkerboard at each corner (CI run 53f2a07, whole macro
   with the extracted sense core).

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Corner
     - Current
     - Limit
     - Run
   * - Alternating reads and bit-masked writes at 20 MHz, inputs driven as
       registers drive them
     - tt
     - 98.2 uA
     - at most 150 uA
     - CI
   * - Standby, CEN high, CLK stopped low after a read of 0x0000 (every DOUT
       low)
     - ff
     - 57.3 uA
     -
     - standby
   * - Standby, the same after a read of 0xFFFF (every DOUT high)
     - ff
     - 43.9 uA
     -
     - standby
   * - Array leakage a bit in standby, the array alone
     - ff
     - 0.030 nA
     - at most 1 nA (stretch)
     - CI

The standby figures come from ``make standby`` on revision 5c66f6a
(2026-12-24, sense slice and VREF replica extracted, other blocks schematic).
They are the whole macro's, with the row drivers, write drivers, slices,
replicas, control and decoder included. The array itself
leaks 7.6 nA of them. The rest is subthreshold leakage of the low-Vt pMOS
pull-ups that the control and the slices use on their timed edges, and a DOUT
held low adds about 0.84 uA a slice through the low-Vt pMOS of its driver and
SR latch. The standby design note gives the breakdown. Standby was run at ff
only, with CLK stopped low. CLK stopped high was not run.

Read margins and sense offset
-----------------------------

The margins are taken at the latch input gates at the sense instant, SAE
rising through 0.1 VDD, where HOLD has stopped VREF and before the slice's
input pair draws its channel charge. The 0 margin is VREF less RBL reading a
word of zeros with every unselected row at 0, and the 1 margin RBL less VREF
reading ones with every unselected row at 1. The written margin reads a 0 in
the cycle after it was written over a 1, with the pull-up of the rising node 3
sigma slow. None of these include mismatch; the next section does.

.. list-table:: Read path at the sense instant, CI run 53f2a07
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - Margin 0, worst column
     - 487.0
     - 551.7
     - 384.1
     - 447.4
     - 535.5
     - at least 60
   * - Margin 1, worst column
     - 338.8
     - 241.2
     - 433.6
     - 324.4
     - 219.4
     - at least 60
   * - Margin 0 in the cycle after its write
     - 485.9
     - 509.4
     - 383.0
     - 431.9
     - 530.1
     - at least 60
   * - Highest RBL of a 1 less VDD
     - -12.2
     - -6.7
     - -20.7
     - -8.4
     - -11.5
     - at most 0
   * - VREF at the sense instant, TM 0
     - 846
     - 828
     - 863
     - 745
     - 845
     - 
   * - VREF shift with TM 1, read of zeros after idle cycles (section
       Margin test mode)
     - 28.2
     - 22.8
     - 32.9
     - 23.1
     - 24.0
     - 20 to 40
   * - CLK to SAE, ns
     - 1.79
     - 3.53
     - 1.20
     - 2.91
     - 2.68
     - 

The read_margin and vref testbenches place a time point every 40 ps from 0.3
to 3.8 ns after each measured CLK edge, because RBL moves by up to 2 mV/ps as
SAE rises. The dots in the plots below are the saved points.

.. figure:: datasheet_read_margin.png

   RBL of the worst column and VREF around the sense instant, reading 0 and
   reading 1 at ss (``make datasheet-runs``, 2026-12-23, whole macro with the
   extracted sense core, present design).

The sense slice has no trim. Its input offset is the RBL less VREF split, taken
as SAE rises through 0.1 VDD, at which the decision turns over. It is measured
with the slice inside its own read path: VREF from the 16 replicas and the SAE
timer, all 16 slices on VREF, and RBL through the fight resistance of a real
column, by bisection over +-40 mV in five steps (2.5 mV).

.. list-table:: Sense offset over 40 fixed-seed mismatch samples, extracted slice, CI run 53f2a07
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - Sigma
     - 5.03
     - 5.29
     - 4.87
     - 4.99
     - 5.00
     - at most 10
   * - Mean
     - +2.44
     - +0.93
     - +5.25
     - -5.42
     - -1.87
     - -20 to 20 (project row)
   * - Least and greatest
     - -5.4, +16.7
     - -7.2, +17.6
     - -1.6, +20.2
     - -12.5, +9.4
     - -9.5, +13.3
     -

The sigma row is the specification's and the mean row the project's, both from
the sense_core configuration at five corners; the least and greatest come from
the 40 per-sample figures of the same run. HOLD keeps VREF still from a stage
before SAE, and a dummy of the input's type on each input returns the charge
that the input pair draws when the tail turns on, so the latch's threshold
sits at VREF within a few mV at every corner.

Read margin over 200 mismatch seeds
-----------------------------------

``make margin200`` reads one column with mismatch on every device of its read
path and takes each margin less the offset of that seed's own slice, all at
SAE rising through 0.1 VDD, the instant at which HOLD has stopped VREF and
the offset is referenced (doc/margin200.rst gives the definition). It ran on
2026-12-23 on the present design with the extracted sense core
(doc/margin200.csv).

.. list-table:: Margins less offset, mV (margin200)
   :header-rows: 1

   * - Point
     - Seeds
     - Margin 0: worst, mean, sigma
     - Margin 1: worst, mean, sigma
     - Slice offset: mean, sigma
     - Failing seeds
   * - ss
     - 200
     - 417.9, 540.7, 33.1
     - 235.0, 250.4, 5.9
     - -8.5, 4.4
     - 0
   * - fs
     - 200
     - 355.4, 513.6, 39.5
     - 215.2, 232.6, 5.7
     - -10.7, 4.2
     - 0
   * - fs, 0 C, passives high
     - 200
     - 290.8, 524.3, 72.7
     - 194.6, 211.4, 5.8
     - -7.7, 4.4
     - 0
   * - tt
     - 40
     - 473.1, 483.7, 5.6
     - 337.6, 350.2, 4.9
     - -6.6, 3.7
     - 0
   * - ff
     - 40
     - 373.2, 383.4, 5.5
     - 438.7, 450.5, 5.0
     - -4.4, 3.7
     - 0
   * - sf
     - 40
     - 427.4, 442.4, 7.6
     - 324.4, 337.0, 5.0
     - -11.8, 3.8
     - 0

No seed read a 0 or a 1 wrong or left it undecided, and at every point each
margin's mean is at least 7.2 times its sigma (margin 0 at fs, 0 C). A bit at
4 sigma fails about once in 30,000, so at 4 sigma the 256 bits of a macro
would yield about 99%, and every point lies well beyond that. The 200 and 40
seeds show the spread, not the tails: the figure assumes that the margins
stay near normal beyond the seeds. On the earlier design the split of the
spread traced margin 0 to the read device's threshold and margin 1 to the SAE
timer (doc/margin200.rst); the split was not repeated on the present design.

.. figure:: datasheet_margin200.png

   Margins less the slice's own offset over the seeds of each point
   (doc/margin200.csv, ``make margin200``, 2026-12-23, one column's read path
   with the extracted sense core).

Sense noise
-----------

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the slice's noise is an estimate from ``.noise`` about one DC
operating point. The slice_noise testbench holds one extracted sense slice with
SAE high and both inputs at the VREF level of the sense instant, and keeps the
latch outputs near VDD through two noiseless 100 ohm resistors, as they are
while the input pair integrates its current. Left free, the latch settles at
its balanced point, where the input pair is in triode and no decision passes.
The noise is referred to RBL and integrated from 1 kHz to 1/(2T), where T is
the shorter of the times from SAE to a decided latch output for a 1 and a 0
with 100 mV at the inputs. A weaker input decides later, so the band and the
figure are upper bounds.

.. list-table:: Input-referred noise of the sense slice, ``make slice-noise``, 2026-12-23, extracted slice, present design
   :header-rows: 1

   * - Corner
     - VREF level, mV
     - Decision time, ns
     - Band, GHz
     - Density at 100 MHz, nV/rtHz
     - Noise, uV rms
   * - tt
     - 846
     - 0.358
     - 1.40
     - 10.3
     - 395
   * - ss
     - 828
     - 0.528
     - 0.95
     - 10.9
     - 344

The VREF levels are those of the sense instant in the vref testbench at tt
and ss (2026-12-23).

The noise is about a thirteenth (tt) to a fifteenth (ss) of the offset sigma, so it
moves no decision that the offset leaves clear. In the held state the input pair is still close
to triode, so we expect the estimate to be high rather than low. The design
note on the slice's noise gives the operating point.

.. figure:: datasheet_noise.png

   Input-referred noise density of the sense slice at tt and ss, with the band
   edges dotted (``make slice-noise``, 2026-12-23, extracted slice).

Margin test mode
----------------

With TM high the lowest device of each replica's diode stack is no longer
bypassed, so VREF settles higher and lies closer to the level of a read 1. A
read of 1 then has less margin by the shift, and a read of 0 gains as much. The
mode therefore screens the read of 1 only. The specification holds the shift to
20 to 40 mV at every corner, and CI run 53f2a07 gave 22.8 mV (ss) to
32.9 mV (ff). TM is static and may change only while CEN is high.

Every shift figure in this datasheet is the vref testbench's: a read of a word
of zeros, with TM 0 as the first read after power-up and with TM 1 after three
cycles without a read. The shift depends on what came before the read, and
other reads, the screen's reads of ones among them, can shift VREF slightly
less.

.. figure:: datasheet_vref_tm.png

   VREF in a read of zeros with TM 0 and with TM 1 at ss, from the CLK edge of
   each read, with the sense instants circled (``make datasheet-runs``,
   2026-12-23, whole macro with the extracted sense core, present design).

Tester procedure
~~~~~~~~~~~~~~~~

Run the pattern below at VDD = 1.08 V, the lowest supply, where the 1 margin
is least (219.4 mV at fs and 241.2 mV at ss in CI, and
202.8 mV at fs and 0 C in the crossings, against 433.6 mV at ff),
with the 20 MHz clock of the operating conditions and every input inside its
stated setup and hold. Sample DOUT at CLK plus 10 ns or later in each read.
Every word holds ones, because a read of 1 is weakest with every read device
on its bitline off. A 0 in another row would pull RBL up and hide a weak 1.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - CEN, WE
     - TM
     - Expected
   * - Idle
     - 1
     - 1, x
     - 0
     -
   * - Write 0xFFFF to words 0 to 15, WMASK 0xFFFF
     - 16
     - 0, 1
     - 0
     -
   * - Read words 0 to 15
     - 16
     - 0, 0
     - 0
     - 0xFFFF
   * - Idle, idle with TM raised 2 ns after CLK falls, idle
     - 3
     - 1, x
     - 0 to 1
     -
   * - Read words 0 to 15
     - 16
     - 0, 0
     - 1
     - 0xFFFF
   * - Idle, idle with TM lowered 2 ns after CLK falls, idle
     - 3
     - 1, x
     - 1 to 0
     -

The pattern takes 55 cycles, 2.75 us at 20 MHz. The TM change follows the vref
testbench, which raises TM 2 ns after CLK falls in an idle cycle and reads one
idle cycle later.

A bit that fails the reads with TM 0 has failed a functional read. A bit that
passes them and reads 0 with TM 1 fails the screen: its 1 margin less its own
slice's offset, the figure of the 200-seed table, is below the VREF shift at
the part's process and temperature.

.. list-table:: What a bit that fails only with TM 1 means, mV (CI run 53f2a07)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - VREF shift with TM 1, vref testbench
     - 28.2
     - 22.8
     - 32.9
     - 23.1
     - 24.0
   * - Slice offset, mean and sigma (40 samples)
     - +2.4, 5.03
     - +0.9, 5.29
     - +5.3, 4.87
     - -5.4, 4.99
     - -1.9, 5.00
   * - 1 margin below which the bit fails, mean offset and 3 sigma
     - 31 +- 15
     - 24 +- 16
     - 38 +- 15
     - 18 +- 15
     - 22 +- 15

The last row gives the screen's threshold on the 1 margin as the read_margin
testbench measures it (RBL less VREF at the sense instant): the shift plus
the column's own offset. The offset varies from slice to slice with the sigma
above, so a bit fails within about 3 sigma (15 to 16 mV) of the shift plus the
mean offset. The offset and the margins are taken at the same instant, SAE
through 0.1 VDD. The slice's noise (0.34 to 0.39 mV rms) adds less than
1.2 mV at 3 sigma.

The shift depends on where the part sits in process and temperature, and on
the read's history. In the vref testbench's read of zeros it ran from 22.2 to
32.9 mV over the corners and the seven crossings (CI run 53f2a07 and ``make
crossings``, 2026-12-23); other reads, the screen's reads of ones among them,
can shift VREF slightly less (section Margin test mode, above). A
tester that does not know the part's corner should read a failure at 1.08 V
as a 1 margin less offset below about 20 to 30 mV.

In the margin200 record the 1 margin less offset was at least 194.6 mV in
every seed at every point, more than five times the largest shift, so
mismatch alone does not fail the screen. A failure points to a defect that
costs a read of 1 well over a hundred millivolts, for instance leakage onto
the bitline or a weak precharge.

The mode cannot screen the read of 0, whose margin it raises. In the margin200
record margin 0 less offset was at least 290.8 mV in every seed, so a failing
read of 0 also points to a defect, which shows only as a functional failure.

Real-number model
-----------------

model/sram16x16.sv is a SystemVerilog model of the macro for logic
simulation. It has the macro's pins, reads and writes as the macro does, and
checks every cycle against the port table above: a cycle whose inputs move
inside their setup or hold window, whose CLK high or low phase is under
25 ns, or in which TM changes while CEN is low, drives DOUT to X, and a write
in such a cycle leaves X in the array (in every word where CEN, WE or ADDR
broke its window). In a good read DOUT holds the old word for 1.35 ns, is X
until the access time and then shows the word read.

Its read path is set by parameters that the ``model`` testbench takes from
block runs at each corner: the three stage delays whose sum is the access
time (CLK to the selected row's read virtual ground, that edge to SAE, SAE to
DOUT), RBL of a 0 and of a 1 and VREF with TM 0 and 1 at the sense instant,
and the slice offset sigma. A bit reads 1 when its RBL less VREF plus its
slice's offset is above zero, so a read whose margin less offset is negative
returns the wrong bit. The defaults are those of the slow corner.

.. list-table:: Model against the transistors (CI run 53f2a07)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Access, model, ns
     - 3.19
     - 5.84
     - 2.21
     - 5.27
     - 4.56
   * - Access, whole macro, ns
     - 3.31
     - 5.83
     - 2.24
     - 5.58
     - 4.60
   * - Difference, % of the whole macro's
     - -3.8
     - +0.2
     - -1.2
     - -5.6
     - -0.7

The specification holds the difference to 15% at every corner. The model's
offset sigma comes from 40 slices with static inputs, which gives 3.2 to
4.1 mV, against 4.9 to 5.3 mV in the 40-sample offset rows above. The model
notes give both.

Self-test controller
--------------------

rtl/march_bist.sv runs March C- on the macro from a 50 MHz clock and drives
the macro's pins from its own registers, with CLK at 12.5 MHz (40 ns high and
40 ns low), the inputs changed on the edge where CLK falls (40 ns of setup
and of hold) and DOUT taken into a register 40 ns after CLK rises. The data
background is 0x5555 and its inverse, TM stays at 0 and WMASK at 0xffff. A run
takes 641 controller cycles, 12.82 us, and ends with done high and fail high
if any read differed. The controller's design note gives its ports, its
synchronous reset and its flow results.

Runs behind the figures
-----------------------

.. list-table::
   :header-rows: 1

   * - Tag
     - Command
     - Date
     - Netlist
   * - CI
     - ``.ci/run`` on a clean clone of revision 53f2a07, which runs ``make
       check`` with ``signoff run`` on signoff/sram16x16.toml and
       signoff/sense_core.toml
     - 2026-12-23
     - whole macro with the sense slice and VREF replica extracted; offset
       rows on the extracted slice; leakage on the schematic array; the
       model's block runs with the extracted sense core; the controller in
       Icarus and through the OpenROAD flow
   * - setup-hold
     - ``make setup-hold PASSES=1`` (the setup_hold testbench, one corner a
       run)
     - 2026-12-22
     - whole macro, schematic with the extracted hd cells, before the sense
       core was drawn and before the present read path
   * - margin200
     - ``make margin200 MARGIN_JOBS=6`` on revision 34100f8
     - 2026-12-23
     - one column's read path, extracted sense core
   * - crossings
     - ``make crossings CROSSING_JOBS=2`` on a clean clone of revision
       34100f8
     - 2026-12-23
     - whole macro, extracted sense core
   * - standby
     - ``make standby`` (``signoff sim signoff/sram16x16.toml standby --corner
       ff --at dout_level=0``, and ``=1``) on revision 5c66f6a
     - 2026-12-24
     - whole macro, extracted sense core
   * - slice-noise
     - ``make slice-noise`` (``signoff sim signoff/sram16x16.toml slice_noise
       --corner tt --at vref_level=0.846``, and ``--corner ss --at
       vref_level=0.828``)
     - 2026-12-23
     - extracted sense slice, present design
   * - plots
     - ``make datasheet-runs`` (read_margin and vref at ss), then ``make
       datasheet-plots``
     - 2026-12-23
     - whole macro, extracted sense core, present design

The plots are drawn by scripts/datasheet_plots.py, and each names its run in
its own caption.
