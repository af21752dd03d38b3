Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, each working concrete failing cases through it.
The plan was then fixed. A second reading of the plan and the specification
found one more case (S1). The table keeps each finding, its failing case, the
fix, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A read at ss or sf 1.08 V 0 C. A pMOS input pair (|Vt| 0.88 to 0.93 V)
       sees inputs of 0.2 to 0.7 V and is nearly off, and transmission gates in
       front of it pass nothing between 0.26 and 0.88 V, where RBL0 and VREF sit.
     - fatal
     - nMOS input pair of nfet_01v8, no input switches, VREF near one nMOS
       gate-source voltage.
     - sense_decision bench; read_margin measures at the latch input gates.
   * - R2
     - A read of 1 at ss. MR in series with a diode needs two thresholds
       (about 1.5 V), so VREF stays at VDD. Three shared replicas also carry 16
       slice inputs, so VREF falls 2 to 3.5 times slower than an RBL.
     - fatal
     - One replica bitline a slice with the load of an RBL, discharged by a
       diode-connected nfet_01v8 alone, the 16 joined at VREF.
     - vref bench (VREF and its 100 mV fall time); read_margin margin1.
   * - R3
     - Access at ss. Hd cells pull up through pfet_01v8_hvt, dfxtp_1 takes
       3.4 ns clock to Q and a register, decoder and buffers take 10 to 15 ns.
     - fatal
     - Inputs latched while CLK is low, the edge only enables the final row
       gate, and the clock buffer, SAE timing, SR latch and DOUT driver are
       custom stages sized at ss.
     - path bench; checkerboard access_ns at ss.
   * - R4
     - Write 0, then read the same word in the next cycle at sf 0 C. QB rises
       only through a long pull-up with |Vt| 1.03 V and takes 14 to 180 ns to
       turn MR on, so the old bit is read.
     - serious
     - Pull-up length limited by recovery at sf 0 C for a device 3 sigma slow
       (sharpened by S1), write device sized for write-ability at fs.
     - checkerboard, which reads word 15 right after writing it, and March C-
       turnarounds; read_margin's read of a 0 just written over a 1;
       write_recovery bench.
   * - R5
     - Read 0x0000 with every other row at 0 at ff. One rd_driver carries
       1.4 mA, and RBL0 rises about 15 mV for every 10 ohm of its pull-down.
     - serious
     - rd_driver sized for the full row at ff.
     - read_margin reads all 16 columns at 0 with the array at 0 at every
       corner; all-zero reads in the alternating bench.
   * - R6
     - TM shift at ff. Switching off a fraction of the diode moves VREF by
       27 mV at ss and 40 to 75 mV at ff, wider than 20 to 40 mV.
     - serious
     - The shift mechanism is shown at the sense instant at all five corners
       before anything depends on it.
     - vref bench shift_mv.
   * - R7
     - The whole-macro run was budgeted at 15 CPU minutes a corner, but 4,800
       devices over the planned cycles take 25 to 90 CPU minutes.
     - serious
     - Faults go on block benches, the alternating bench has at most 24
       cycles, and every whole-macro run is timed and held to 25 CPU minutes.
     - bench times in the CI log; the short run at ss in the README.
   * - R8
     - Margin 1 at fs. An hd delay chain changes 3.7 to 6.3 times a stage over
       the corners while the bitlines change about 3 times.
     - serious
     - SAE from a replica of the read path.
     - read_margin and vref benches, both on the whole macro with its real
       control.
   * - R9
     - A write at ss or sf. Precharging WVG at CLK low while WWL is still high
       pulls the new 0 node back up.
     - serious
     - Precharge starts only after every WWL has fallen and the read pulse
       has ended, as an interlock.
     - checkerboard prints the least time from WWL falling to precharge.
   * - S1
     - At sf 1.08 V 0 C, write 0 over a 1 in a cell whose pull-up is 3 sigma
       slow and read it in the next cycle. The plan's target of 0.8 VDD on QB
       leaves MR a third of its current, RBL falls about 70 mV and reads 1,
       while every bench of the plan passes.
     - serious
     - The 0.8 VDD target is replaced: a 0 read in the cycle after its write
       keeps the 60 mV margin with a 3 sigma slow pull-up.
     - read_margin bench (written0_mv, the project's row written_margin_0),
       which writes a 0 over a 1 with every pull-up of the word 3 sigma slow
       and reads it in the next cycle; write_recovery bench.

Second review of the first cut
------------------------------

The landed netlists were reviewed again as an integrator would use the macro,
with inputs launched from registers on the same clock edge and DOUT captured
by registers. The findings are T1 to T8; T9 was found while repairing T4,
and T10 while plotting the sense instant for the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - At ff 1.32 V 70 C, the next write's inputs changed 2 ns after CLK rose.
       DATA0 changed 41 ps before WDE crossed half of VDD and A0 535 ps before
       WWL9 fell, because the input latches reopened on the falling edge of the
       CLK_BUF that also ends WDE.
     - serious
     - The latches open only while CLK and PCH_B are both low, that is after
       the precharge interlock has seen every write line fall and RVGR rise.
       In an idle cycle CLK alone opens them, never while CLK is high.
     - macro_short, whose inputs change at their 0.3 ns hold after every
       rising edge (writes to neighbouring rows with inverse data, a read
       after a write, a write after a read), at all five corners. The
       checkerboard, read_margin, vref and disturb patterns drive the inputs
       to their complement from the hold on.
   * - T2
     - WE settled 10.7 ns after its change at sf, and the port table gave no
       setup or hold. Inputs changed 10 ns before the edge gave 48 bit errors
       at sf, and 5 ns gave 661 at sf and 793 at ss.
     - serious
     - Custom input latches and cycle decode with low-Vt pull-ups. Setup and
       hold of every input class measured on the whole macro at all five
       corners and stated in the port table.
     - setup_hold testbench (make setup-hold), recorded in the control notes.
       The checkerboard holds each input only from its stated setup to its
       stated hold, at every corner in the signoff run.
   * - T3
     - RWE (70 um, on the access path), WWE, CLK_BUF, the latched address and
       the DATA and MASK lines carried no wire capacitor, and the hd cells,
       simulated from the kit's SPICE, had no drain junctions.
     - serious
     - A wire capacitor with its length on every control and decoder net,
       listed in the block list. Every hd cell of the macro and its harness
       simulated from the kit's layout, extracted with capacitance.
     - hd_cells testbench (output capacitance of each cell); path,
       setup_hold, macro_short and checkerboard runs with the loads in place.
   * - T4
     - read_margin, vref and disturb run with ``uic`` and no ``.ic`` on VDD,
       which starts at 0 V and charges through the 0.5 ohm supply resistor,
       and each deck took VDD from its first saved point (0.96 V for 1.2 V
       in a small deck of that shape, 1.004 V for 1.08 V in vref and
       read_margin at ss). That value set the SAE level that
       defines the sense instant, the VDD - 100 mV level of the VREF fall and
       the denominator of both disturbance fractions.
     - serious
     - ``.ic`` at VDD on VDD and on the supply side of the resistor. The
       scripts take VDD as its mean over the 10 ns before the first CLK edge,
       which must be flat to 1 mV, and print it as ``vdd_v``.
     - vdd_v of read_margin, vref and disturb; tests that feed each script a
       supply starting at 0.96 V.
   * - T5
     - The offset testbench held both inputs near 0.70 V, the VREF of an
       earlier design, while VREF at the sense instant lies at 0.79 to 0.87 V.
       Its 5 kOhm sources restored kickback within 28 to 70 ps, which VREF
       and a floating RBL cannot, and a DOUT still undecided at the 4 ns
       sample was taken as a decision.
     - serious
     - The testbench measures VREF at the sense instant in the same run, from
       the 16 replicas discharged by an rd_driver and timed by the SAE timer,
       with all 16 slices on VREF. RBL is driven through the fight resistance
       of a real column, measured in the same run, onto the column's own load.
       A step whose slice has not decided prints no offset.
     - sa_offset bench (signoff/sense_core.toml, five corners, 40 samples);
       tests/test_sa_offset.py for the bisection's reduction.
   * - T6
     - The pattern check judged a read that returns the value DOUT already
       holds only by its level 0.5 ns before the next edge, so a dip, a late
       recovery or a sense amplifier that never fired passed, and 360 of the
       928 read bits of the checkerboard are of this kind. DOUT0 wrong from 2
       to 30 ns of such a read gave no error.
     - serious
     - Any crossing in a cycle in which a bit should hold is an error; every
       bit is also sampled at CLK plus 10 ns; every sample after the first read
       must be a logic level; a read needs exactly one SAE pulse and any other
       cycle none, and every whole-macro deck writes v(xdut.sae).
     - test_check_pattern, a case for each rule that the old check passed;
       every whole-macro bench prints sae_faults.
   * - T7
     - The reductions in the decks (the worst-column loops of read_margin, the
       two-sided excursion of disturb, the sign of the VREF shift and its
       100 mV fall time, the sign and scale of idd_ua and of the leakage) had
       no test. Swapping ``lt`` for ``gt`` in the read_margin loop passed every
       test.
     - serious
     - The decks only run and write named vectors with ``wrdata``. The
       reductions are Python scripts (read_margin.py, vref_shift.py,
       disturb.py, supply_current.py) that fail and print no figure when a
       file, a vector or an edge is missing. Figure names are unchanged.
     - test_read_margin, test_vref_shift, test_disturb, test_supply_current
       (known answers, worst in both orders, broken inputs), and test_decks,
       which holds each deck's saved and written vectors to what its scripts
       read.
   * - T8
     - check_pattern.py printed ``wwl_to_pch_ns`` and R9 names it as its cover,
       but no row held it, so a precharge that starts while a write line is
       still up would pass as long as no bit failed.
     - minor
     - Project row wwl_precharge_gap: at least 1 ns from the written WWL at
       VDD/2 to PCH_B at VDD/2, so that WWL is below 0.1 VDD and the
       wvg_switch nMOS is off when the precharge pMOS turns on.
     - checkerboard at every corner, which also prints the WWL fall from
       VDD/2 to 0.1 VDD (wwl_fall_ns).
   * - T9
     - The vref and read_margin decks ran with a 1 ns step limit, so VREF at
       the sense instant was read from about one point every 0.17 ns on the
       step that the slices' capacitors couple onto it as SAE rises. A change
       of the initial state moved the TM shift by 10 mV (40.85 mV at sf after
       the supply fix of T4, 30.76 mV before it).
     - serious
     - Both decks place a time point every 40 ps from 0.3 to 3.8 ns after
       each measured edge. The pulse trains first used for this did not do
       it (T10); generated PWL sources do.
     - vref at every corner (shift_mv, vref_test_shift); the design note on
       the VREF shift and the step limit.
   * - T10
     - The pulse trains of T9 set a time point only at their first pulse,
       so the points around the sense instant stayed 150 to 300 ps apart.
       With a point every 20 ps the TM shift of the extracted core was
       42.1 mV at ff, over its 40 mV limit, where the coarse points had
       given 30.0 mV, and the 0 margin at fs fell from 125.6 to 116.0 mV.
     - serious
     - The windows are PWL sources with a corner every 40 ps
       (scripts/sense_window.py), which gave the shift at ff within 0.1 mV
       of 20 ps in four fifths of the time. The replica's TM bypass is 1.5/0.25 in
       place of 1.5/0.15, which shorts the third diode less well and takes
       about an eighth off the shift at every corner.
     - vref and read_margin at every corner; test_sense_window (a corner
       every 40 ps, windows on the measured cycles); the design note on
       the VREF shift and the step limit.

Review of the read path under mismatch
--------------------------------------

The read path was reviewed against the kit's mismatch at every legal
operating point, with block runs at points the corners leave out, and the
CI run was reviewed for its CPU time. The findings are U1 to U7. U8 to U17
were found while repairing them, U18 in the crossings, U19 in the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - make margin200: a read of 0 wrong or undecided in 12 of 200 seeds at
       ss and 17 at fs, the 0 level at the sense instant spread by a sigma of
       129 to 185 mV. A macro has 16 such columns.
     - fatal
     - make margin-split traced 76 to 81% of the margin 0 variance to the
       selected read device (0.42/0.15, 55 mV of Vt sigma). MR is 0.84/0.3
       (12 mV), and the SAE timer's read devices follow it.
     - make margin200 at six points, the design note on the read device size.
   * - U2
     - The offset testbench's mean was -15 mV (ss) to -138 mV (ff): the
       latch's threshold was not VREF and moved with the corner, so the
       margin rows measured against a threshold the latch did not use.
     - serious
     - VREF is held by a switch in every replica from HOLD, a stage before
       SAE rises, and the slice returns its inputs' channel charge through
       dummies of the input's type in place of the MIM capacitors.
     - project row sa_offset_mean (within 20 mV of zero, five corners) in
       the sense core configuration; the design notes on HOLD and on the
       channel charge.
   * - U3
     - fs at 0 C is the worst read point (margin 0 of the read path 118.9 mV
       against 140.2 mV at fs 70 C), and no run covered it.
     - serious
     - fs at 0 C with the passives high and sf at 70 C are crossings, and
       fs at 0 C with the passives high is a margin200 point with 200 seeds.
     - make crossings; make margin200.
   * - U4
     - The SAE timer's dummy bitline carried the earlier 6.72/0.15 input
       device and no kickback element, while an RBL carried an 8.4/0.3 input
       and a MIM capacitor, so the sense instant did not follow the RBL's
       load.
     - serious
     - The dummy bitline carries a slice's input device and its RBL dummy,
       both in inversion as on an RBL, and discharges through read devices
       of the new MR size.
     - read_margin and vref at every corner; make crossings.
   * - U5
     - At fs 0 C with the capacitors high, offset sample 19 decided 2.58 ns
       after SAE and DOUT reached only 0.972 of 1.080 V by the deadline, so
       the offset could not be measured there.
     - serious
     - The threshold fix of U2 shortens the decision near the threshold
       (slowest 2.3 ns at fs 0 C on the schematic without mismatch).
     - offset testbench at fs 0 C with the passives high, 40 samples.
   * - U6
     - .ci/run took about 12,300 CPU s, about 105 of CI's 120 minutes on a
       machine with two cores.
     - serious
     - The run-time design note: inputs that change with the clock edges,
       sense windows cut after the sense instant, the model command's offset
       run on breakpoints, faults aimed at short benches, the offset copy
       dropped, job counts from the cores and memory.
     - .ci/run prints its CPU time; the run-time design note.
   * - U7
     - make sim on a fresh clone stopped at once with ModuleNotFoundError
       for gdstk, because only .ci/run made the virtual environment.
     - moderate
     - make venv builds build/venv with the Python packages, every target
       that runs Python depends on it, and .ci/run uses it.
     - make sim in a fresh clone; .ci/run.
   * - U8
     - With the offset testbench's RBL held by the fight, VREF kept falling
       for 0.3 to 1 ns after the sense instant while the latch decided near
       its threshold, so the threshold was the VREF of a later time.
     - serious
     - HOLD (U2). Ending the replica row's read pulse from SAE stopped VREF
       0.5 to 1 ns too late; a switch at the foot of the stack let VREF
       charge the stack's inner nodes.
     - offset testbench; the design note on HOLD.
   * - U9
     - A floating RBL of a 1 sat 0.2 V above VDD at the sense instant (the
       MIM capacitors), and 13 to 23 mV above it without them (precharge
       turn-off).
     - moderate
     - No capacitor on RBL, the RBL dummy on SAE delayed by two stages, and
       an injection dummy on PCH in every column precharge.
     - project row rbl1_at_vdd on read_margin at every corner.
   * - U10
     - control with a 101st port powered up with its supply unconnected in
       ngspice, every node between 0.2 and 0.45 V.
     - serious
     - control keeps 100 ports; PCH is made at the macro's top level.
     - macro_short and checkerboard from a supply ramp.
   * - U11
     - With VREF held and the dummies in place, VREF between SAE through 0.1
       VDD and VDD/2 rises by the dummy's return (60 to 90 mV), so margins
       taken at VDD/2 would again use a VREF that the latch does not compare
       against.
     - serious
     - The sense instant is SAE through 0.1 VDD in every measurement, where
       the offset testbench takes its split.
     - test_read_margin, test_margin200, test_model_bench (the instant's
       share of VDD).
   * - U12
     - A low-Vt tail decided sooner but shortened the integration, and the
       offset sigma rose from 9.4 to 15.9 mV at ss (schematic, 40 samples).
     - serious
     - The tail stays nfet_01v8 6/0.3.
     - offset sigma row at five corners.
   * - U13
     - With MR resized and VREF held, margin 0 less the offset at fs 0 C
       with the passives high had 3.50 sigma over 40 seeds (371.6 mV mean,
       106.2 mV sigma): the sense instant spread by 77 to 94 ps through the
       SAE timer's minimum detector.
     - serious
     - The detector is 1.26/0.45 and 4/0.7, and the dummy bitline
       discharges through three read devices in place of four (6.51 sigma
       over the same 40 seeds).
     - make margin200 at six points; the design note on the sense instant
       spread.
   * - U14
     - The long detector moved the offset mean to -11 mV (tt, ss, ff) and
       -18.8 mV (sf), close to the offset mean row's 20 mV.
     - moderate
     - The VREF channel charge dummy xdv is 5.7 um in place of 5.1 um.
     - sa_offset_mean at five corners; the design note on the sense instant
       spread.
   * - U15
     - In the CI run of the commit that added HOLD, vref_test_shift gave
       17.865 mV at sf and model_tm_shift 18.2245 mV, under their 20 mV.
     - serious
     - The replica's TM bypass is 1.5/0.2 in place of 1.5/0.25.
     - vref and model at every corner; make crossings; the design note on
       the TM shift under HOLD.
   * - U16
     - The planted fault early_sae, the detector wired to RVGR, no longer
       failed path_margin_0 in that CI run: SAE came 0.34 ns early, and
       margin 0 stayed at 270.8 (ss) and 286.6 mV (fs), every bit right.
     - moderate
     - The design tolerates that fault. The planted bug is now a detector
       input tied to VSS, which fires SAE as precharge ends (36.5 and
       36.8 mV in path_margin).
     - faults check of sram16x16; the model note's section on the planted
       fault.
   * - U17
     - The same CI run took 29,164 s of CPU and 4654 s of wall time: the
       sense core's 200 offset samples 12,565 s and the checkerboard
       10,229 s, about twice what the same runs take on this machine.
     - serious
     - The offset testbench bisects in five steps over +-40 mV, and the
       margin200 seed in six over +-60 mV. The rest is left open in
       signoff/pending.
     - .ci/run's CPU line; the run-time design note.
   * - U18
     - make crossings: sense_decision's case one, RBL at VDD and VREF 60 mV
       below it, did not decide within the run at ff_cold_high and
       ff_passives_high (1.32 V), where it decided in 0.25 and 0.29 ns
       before the MIM capacitors were removed.
     - minor
     - Open: no read presents VREF above 0.96 V at 1.32 V, and every
       whole-macro read of 1 at those crossings is right. The cause has not
       been analysed.
     - make crossings; doc/crossings.rst.
   * - U19
     - Standby figures came from an earlier design; the TM shift was stated
       for one read only.
     - minor
     - Standby rerun; the read stated.
     - make standby; datasheet, Margin test mode.
