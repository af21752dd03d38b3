Whole-macro run time
====================

What failed
   The first checkerboard pattern (138 cycles) took 1616 s of CPU at ss, over
   the 25 CPU minutes that a whole-macro run may take. The macro has 4,757
   MOSFETs, and the run held 3.6 GB of memory.

Cause
   Device evaluation dominates. In a 300 ns run at tt, KLU spent 58 s of 77 s
   in loading the matrix, about 4 us a device evaluation and 500 Newton
   iterations a 50 ns cycle. The kit's models put 48 model bins inside every
   transistor's subcircuit, so each instance carries its own copies, which is
   where the memory goes.

Fix
   * Every whole-macro deck uses KLU (``.option klu``). The same 300 ns deck
     took 94.5 s of CPU with KLU against 167.8 s with the default solver.
   * The transient step limit is 2 ns in the checkerboard and alternating
     benches and 1 ns in the shorter whole-macro benches. An eight-cycle run at
     tt took 138 s with a 0.5 ns limit and 103 s with 2 ns, and its access time
     moved from 3.47 to 3.52 ns, which is small against the 10 ns limit.
   * The checkerboard pattern is 124 cycles: the all-1 pass reads the upper
     eight words only, and there is one set of same-word write-then-read pairs.
     At 1 ns it still took 1473 s at sf with five runs side by side.
   * The 16 off MR drains on each replica bitline, and the 12 on the SAE
     timer's dummy bitline, are one device of their summed width, junction
     area and perimeter, which removes 251 of the macro's devices.
   * ``make check`` runs signoff with five jobs, so that five whole-macro runs
     at once stay inside the machine's memory.

What failed next
   With the sense core configuration beside the whole macro, ``.ci/run`` on a
   clean clone took 2186 s, over the 30 minutes that CI aims at. The
   sram16x16 spec check took 1918 s and its faults check 120 s, and the
   prelude (virtual environment, tables, tests, layout) about 150 s.

Cause
   The whole-macro runs set the time. Each holds 3.4 GB (``ps`` during the
   crossings runs), so five run side by side. The runs of sram16x16 took
   9,163 s between them in that run: checkerboard 5,643 s, read_margin
   1,535 s, disturb 542 s, vref 516 s, alternating 362 s, and 547 s for the 40
   offset samples. The sense core's 200 offset samples (3,594 s, 0.65 GB
   each) run on the other three cores and end first. The checkerboard's cost per cycle rose by
   about a third when every input began to change at both ends of its stated
   window.

   We timed the choices on scratch copies of the decks at one corner, with
   the other runs of the machine going on beside them, so the figures are
   good to about 10%:

   .. list-table::
      :header-rows: 1

      * - Change
        - Run
        - CPU before, s
        - CPU after, s
        - Effect on the figures
      * - ``.option bypass=1``
        - vref, tt
        - 115
        - 99
        - shift_mv 35.4 to 34.3 mV
      * - ``.option bypass=1``
        - read_margin, ss, registered inputs
        - 224
        - 210
        - margins within 2 mV
      * - inputs changed once a cycle, as registers drive them
        - read_margin, ss
        - 304
        - 224
        - margin0 191 to 209 mV, written0 175 to 211 mV
      * - ``method=gear``
        - vref, tt, registered inputs
        - 91
        - 105
        - shift_mv 33.8 to 29.6 mV
      * - 5 ns step limit in place of 2 ns
        - checkerboard, first 21 cycles, tt
        - 300 (wall)
        - 293 (wall)
        -

Fix
   * Bypass in every whole-macro deck except leakage, whose figure is a
     current of a few nA, and vref. In the crossings run bypass moved the
     TM shift from 43.8 to 48.3 mV at ff_passives_high and from 40.8 to
     32.8 mV at ff_hot_low, because VREF moves about 1.5 mV a picosecond at
     the sense instant there, so the vref deck keeps the full evaluation.
   * The checkerboard keeps the checkerboard and its inverse on all 16 words,
     read and written, with word 15 read right after its write, and one read
     that holds every bit of DOUT (65 cycles in place of 90). It drops the
     pass that wrote every word to 0, the reads of zero and one words and the
     write-then-read pairs on word 5. A read of zeros with the whole array at
     0, the rd_driver's worst load, stays in read_margin at every corner, a
     read of a 0 just written over a 1 in read_margin and write_recovery, and
     reads that hold DOUT in read_margin and alternating.
   * The alternating pattern drives its inputs as registers on the same edge
     do, so its supply current is that of a typical workload. The margin, VREF
     and disturbance testbenches keep the inputs that change at both ends of
     their windows, because that activity takes 17 to 37 mV off the 0 margins
     at ss, and the margins must hold with it.
   * Gear integration and a longer step limit were left out.

Result
   ``.ci/run`` on a clean clone took 1903 s for revision be8797d and 1677 s
   for 4430f7a (2026-12-23), with the same testbenches and the same figures
   in both: the sram16x16 spec check 1772 s and 1554 s, its faults check
   102 s in both. The runs of sram16x16 took 8,741 s and 7,644 s. The machine's
   speed moved between the runs: read_margin took 1699 s and 1390 s. The
   first run missed the 30 minutes that CI aims at and the second met them,
   so CI sits close to its aim. Six whole-macro runs side by side would hold
   20 GB, and with the sense core's runs beside them the machine's 23.5 GiB
   would be nearly full, so we keep five.

What failed next
   The model testbench at five corners, the controller's flow and two more
   planted faults took ``.ci/run`` on a clean clone of revision d030573 to
   2525 s (2026-12-23), although read_margin had been cut first. The
   sram16x16 spec check took 1727 s and its faults check 763 s.

Cause
   * The runs of the spec check took about 8,200 s between them: checkerboard
     4,396 s, model about 850 s (150 to 180 s a corner: read path, 40-slice
     offsets and a two-read whole macro), read_margin 844 s, vref 772 s,
     sa_offset 510 s, disturb 472 s, alternating 221 s and the flow about
     100 s.
   * The PWL sense windows that replaced the pulse trains (the note on the
     VREF shift and the step limit) cost time in read_margin and vref: at
     20 ps a vref run at ff took 200 s against 158 s at 40 ps.
   * signoff shares the jobs of a run out among the planted faults, and each
     fault runs its row's bench at every corner. With five jobs and three
     faults each fault had one job, so early_sae ran the model testbench at
     its five corners one after the other (763 s) and mask_on_wde the
     disturb testbench (470 s).

Fix
   * read_margin reads its word of 1s in a rerun from an array of 1s
     (``alterparam rerun=1`` and ``reset``, with the initial conditions of
     the cells that differ written as functions of the parameter), in place
     of sixteen writes: five cycles in all in place of 22. Without the new
     windows it took 103 to 122 s a corner in single runs, with the margins
     within 8 mV of the old deck, and with them 844 s over the five corners
     of CI run d030573, against 1,390 s in CI run 4430f7a.
   * The sense windows place a point every 40 ps, not 20 ps.
   * ``make check`` runs sram16x16 with six jobs and the sense core with two.
     Six whole-macro runs hold about 20 GB, and the sense core's two offset
     runs 1.3 GB, inside the machine's 23.5 GiB. Each fault then has two
     jobs.

Result
   ``.ci/run`` on a clean clone of revision fe3aa70 (2026-12-23) took
   2473 s, with the same figures as d030573. The sram16x16 spec check took
   1637 s and its faults check 669 s, and the sense core's spec check 2186 s
   on its two jobs, which made it the longer of the two. Each run was slower
   than in the run on five and three jobs (checkerboard 4,766 s against
   4,396 s, the sense core's offsets 4,317 s against 3,502 s), so the sixth
   job gained little. The least free memory was 2.0 GiB. CI therefore misses
   the 30 minutes that it aims at, by about 11 minutes, well inside its
   120-minute limit. A third run, of revision 24fe582 with the same figures,
   took 2897 s, with the sense core's spec check at 2622 s.

   The CPU of one CI run is over 14,000 s on eight cores, so no sharing
   of jobs brings it under 30 minutes. What is left to cut is in the
   benches: the model command's three runs (the offset run has a 0.1 ns step
   limit over 400 ns, the read path runs without bypass), the offset
   bisection's nine transients a sample, and the faults, which rerun whole
   benches at every corner. None of these was changed here.

What failed next
   A clean-clone ``.ci/run`` took about 12,300 s of CPU on eight cores,
   against the 7,000 s that we now aim at, so that CI fits 30 minutes on eight
   cores and 120 minutes on two. The runs of that CI run were:

   .. list-table::
      :header-rows: 1

      * - Runs
        - CPU, s
      * - checkerboard, five corners
        - 4,105
      * - sense core offsets, 40 samples at five corners
        - 3,270
      * - read_margin
        - 833
      * - model command, five corners
        - about 750
      * - vref
        - 726
      * - sram16x16's copy of the offset row, 40 samples at tt
        - 496
      * - disturb
        - 467
      * - alternating
        - 236
      * - faults check: early_sae reran the model command, mask_on_wde the
          disturb testbench, each at five corners
        - about 1,200

   ``make sim``, the README's first command, also stopped at once on a fresh
   clone, because only ``.ci/run`` made the virtual environment.

Cause
   We counted Newton iterations and time points with ``rusage all`` on
   scratch copies of the decks. Every whole-macro run costs about 20 ms of
   CPU an iteration (24,329 equations, two thirds of the time in loading the
   kit's BSIM4 devices), so time points are what can be cut. In the
   checkerboard at tt (10,667 points, 55,319 iterations) a cycle has about
   160 points, and the stretches between events, at the 2 ns step limit, hold
   only 9% of them. The rest follow input and clock edges. Each PWL corner
   is a breakpoint, after which ngspice cuts the step to a tenth of the last
   one and drops to first order, so every input edge costs ten or more points
   whether or not the circuit moves.

   * The sense windows of read_margin and vref, corners every 40 ps from 0.3
     to 3.8 ns after each measured edge, held 390 points each, against about
     40 for the rest of such a cycle. Only the part up to the sense instant
     (1.0 ns after the edge at ff, 3.2 ns at ss) is measured.
   * The windowed inputs change three times a cycle away from their window
     edges: ADDR 21.15 ns, CEN and WE 24.15 ns and DIN and WMASK 24.65 ns
     after the rising edge, each pair of corners with its own burst of
     points (11% of the checkerboard's points).
   * A planted fault reruns its row's bench at each of the row's corners, so
     a fault aimed at a row of a long bench at five corners costs five long
     runs.

Fix
   * ``make venv`` builds build/venv with numpy, scipy, matplotlib, pytest
     and gdstk from PyPI, and every Makefile target that runs Python, signoff's
     post scripts and the model command included, depends on it and finds
     python3 there first. ``.ci/run`` runs ``make venv`` and prints its own
     CPU time (user and system of itself and every child, from bash's
     ``times``) beside its wall time on every exit.
   * ``make check`` takes its job counts from the machine: the sense core
     three eighths of the cores and at least one, the whole macro one job
     for every 3.4 GB of free memory beside the sense core's samples and
     1 GB of headroom, at least one and no more than the cores. Eight cores
     with 20 GB free give five and three, two cores with 6.5 GB free one and
     one.
   * sram16x16 no longer runs the sa_offset testbench. Its row is held by
     the sense core alone, on the same testbench.
   * Each sense window is cut once SAE has passed the sense instant: the run
     stops as the window opens and again when SAE is above 0.9 V, and the
     window source is then made flat (scripts/sense_window.py writes the
     control lines, which the decks repeat and a test compares). The step
     limit of read_margin and vref is 2 ns, as in the other whole-macro
     decks. read_margin sets DOUT high at the start, because left to the uic
     start it came up low at fs with the new input timing, and the first run,
     which reads only 0s, then turned no DOUT over.
   * Each input's change to the complement of the next cycle's value, which
     came halfway between its windows, now comes with the falling CLK edge
     and shares its breakpoints. Inside the stated windows nothing changed.
   * The model's read path cuts its windows in the same way. Its offset run
     takes breakpoints every 0.5 ns from 0.5 ns before each SAE rise to
     2.5 ns after it and a 1 ns step limit elsewhere, in place of a 0.1 ns
     limit over the whole 420 ns.
   * early_sae is aimed at a new project row, path_margin_0: margin 0 of a
     word of 0s on the model's read path netlist with the real control, at
     ss and fs. mask_on_wde is aimed at disturb_row_ff, a copy of disturb_row
     at ff, whose disturb run the spec check makes anyway. Each fault then
     reruns its bench at one or two corners.

   Runs before and after, ``signoff sim`` on scratch copies of the decks
   with ``rusage all`` added, extracted core, 2026-12-23. Other workers ran on
   the machine at the same time, so the CPU figures are good to about 15%;
   the iteration counts do not depend on the load.

   .. list-table::
      :header-rows: 1

      * - Change
        - Run
        - Before
        - After
        - Figures before and after
      * - windows cut
        - vref, tt
        - 7,584 iterations
        - 6,440 iterations
        - shift_mv 28.427 and 28.427, vref_mv 938.65 and 938.65
      * - windows cut
        - read_margin, tt
        - 10,704 iterations
        - 8,422 iterations
        - margin0_mv 393.64 and 393.64, margin1_mv 451.06 and 451.06
      * - junk at the falling clock
        - macro_short, tt
        - 7,653 iterations
        - 7,240 iterations
        - access_ns 3.0548 and 3.0561
      * - junk at the falling clock
        - checkerboard, tt
        - 55,319 iterations, 1,211 s
        - 52,364 iterations, 1,152 s
        - access_ns 3.047 and 3.045, wwl_to_pch_ns 2.285 and 2.283
      * - junk at the falling clock
        - checkerboard, ss
        - CI run of fe3aa70
        - 50,566 iterations, 1,077 s
        - access_ns 5.55 and 5.548, wwl_to_pch_ns 4.26 and 4.263
      * - junk at the falling clock
        - checkerboard, ff
        - CI run of fe3aa70
        - 51,571 iterations, 1,190 s
        - access_ns 2.19 and 2.188, wwl_to_pch_ns 1.63 and 1.636
      * - all three
        - vref, sf
        - 7,735 iterations, 264 s
        - 6,884 iterations, 248 s
        - shift_mv 22.145 and 22.442
      * - all three
        - vref, ff
        - CI run of fe3aa70
        - 169 s
        - shift_mv 32.6 and 32.644
      * - all three
        - read_margin, fs
        - 261 s
        - 215 s
        - margin0_mv 122.49 and 122.52, margin1_mv 319.58 and 319.68,
          written0_mv 122.32 and 122.31
      * - read path cuts, offset breakpoints, junk timing
        - model, tt
        - 263 s (read path 82, offsets 104, macro 72)
        - 224 s (65, 71, 82)
        - offset sigma 4.025 and 4.061 mV, offset mean -4.77 and -4.52 mV,
          access error 0.39 and 0.62%, TM shift 28.604 and 28.604 mV
      * - junk at the falling clock
        - disturb, ff
        - 5,615 iterations, 187 s
        - 5,413 iterations, 180 s
        - column_frac 0.02435 and 0.02412, row_frac 0.00068 and 0.00066

   In the model run the offset run's time points fell from 4,708 to 2,678.
   The read path's DOUT edges now come after its windows are cut, so
   T_SAE_DOUT_NS moved from 1.477 to 1.470 ns and the model's access time
   with it, 7 ps at tt.

   The new testbench path_margin takes about 40 s of CPU a corner and gives
   margin 0 of 168.9 mV at ss and 127.1 mV at fs (read_margin: 167.3 and
   122.5 mV). On a scratch copy with early_sae applied it gives 15.5 mV at ss
   and -3.7 mV at fs, and mask_on_wde takes row_frac at ff from 0.00066 to
   1.02. Each fault was caught by ``signoff run --only spec,faults`` on a
   scratch configuration that holds the fault and its row alone.

Result
   From the runs above, scaled to the corners of the CI run, one ``.ci/run``
   should take about 10,300 s of CPU:

   .. list-table::
      :header-rows: 1

      * - Runs
        - CPU before, s
        - CPU after, s
      * - checkerboard
        - 4,105
        - 3,890
      * - sense core offsets
        - 3,270
        - 3,270
      * - read_margin
        - 833
        - 690
      * - vref
        - 726
        - 650
      * - model command
        - 750
        - 640
      * - sram16x16's offset copy
        - 496
        - 0
      * - disturb
        - 467
        - 450
      * - alternating
        - 236
        - 236
      * - path_margin, two corners
        -
        - 80
      * - faults check
        - about 1,200
        - about 200
      * - tables, tests, layout, DRC, LVS, flow
        - about 200
        - about 200

   That misses the 7,000 s aim by about 3,300 s. The checkerboard and the
   sense core's offsets alone take 7,160 s, and neither could be cut further
   without losing coverage or accuracy (below). On eight cores with five and
   three jobs the sram16x16 spec check should take about 1,350 s of wall time
   and the sense core's about 1,100 s, so CI should come close to its
   30 minutes. On two cores with less than 8 GB free the whole macro gets one
   job, and its runs alone take about 115 minutes, too close to the 120-minute
   limit. Two cores need about 9 GB free for two macro jobs, which brings CI
   to about 90 minutes. Neither machine was tried here: CI is run once, on
   all of these changes together.

Tried and left out
   .. list-table::
      :header-rows: 1

      * - Change
        - Run
        - Result
      * - sa_offset step limit 40 ps in place of 20 ps
        - 6 samples, tt
        - 42% less CPU, offsets moved by -0.25 to -1.52 mV
      * - sa_offset 100 ps with trtol=1
        - 6 samples, tt
        - offsets moved by +0.74 to +1.32 mV
      * - sa_offset 40 ps with reltol=1e-4
        - 6 samples, tt
        - offsets moved by -1.09 to +0.61 mV
      * - sa_offset 100 ps until 0.4 ns before SAE, then breakpoints every
          80 ps
        - 6 samples, tt
        - SAE 8 ps earlier, offsets moved by -1.10 to +0.30 mV
      * - sa_offset breakpoints every 100 ps until 0.3 ns after SAE, then
          40 ps
        - 6 samples, tt
        - 26% less CPU, offsets moved by -1.01 to -0.09 mV
      * - sa_offset precharge and RWE 0.28 ns earlier
        - 6 samples, tt and ss
        - tt within 0.16 mV but one sample 0.36 mV; ss moved by -0.65 to
          +0.49 mV, because the nodes held by .ic during the operating
          point have less time to settle
      * - trtol=14
        - macro_short, tt
        - 10% fewer iterations, access time 3.055 to 3.104 ns
      * - reltol=2e-3
        - macro_short, tt
        - 11% fewer iterations, access time 3.055 to 3.115 ns
      * - trtol=14 and reltol=2e-3
        - macro_short, tt
        - 27% fewer iterations, 8 bit errors
      * - itl4=25
        - macro_short, tt
        - the same iterations: the rejected points fail on truncation
          error, not on Newton
      * - inputs from tanh edges in B sources, no breakpoints
        - macro_short, tt
        - 29% fewer iterations, but the solver steps over the 0.16 ns edges
          with 1 ns steps, because the pin nodes hold too little charge for
          the truncation check

   The offset bisection needs its nine steps: the offset must be found for
   slice means from -150 to +50 mV with samples 5 sigma around them, 300 mV
   in all, and nine halvings leave 0.59 mV of it, eight 1.17 mV. Each step
   runs from time 0 because ngspice can resume a stopped run but not go
   back to it, and its snapshot (``snsave``, ``snload``) parses the deck
   again, about 3 s, more than the part of a step that it would save. Every
   other change moved offsets by more than the 0.3 mV that we hold them to.

   What is left: the steady-supply decks spend 150 ns, a sixth to a half of
   their points, before their first clock edge (the input ramp and a
   power-up cycle), which a pattern-level first edge would cut by about
   400 s; vref reads no word that it writes and could run on the read path
   netlist with the unselected rows lumped, as the model does, for about
   300 s more.

What failed next
   The CI run of the commit that put HOLD in the replicas (2026-12-23) took
   29,164 s of CPU (user 28,765 s) and 4654 s of wall time on eight cores,
   with six whole-macro jobs beside the sense core's three. Its runs took
   (bench_times): checkerboard 10,229 s over five corners (2,139 s at ff),
   sense core offsets 12,565 s for 200 samples (63 s a sample, nine steps),
   read_margin 1,994 s, vref 1,688 s, disturb 1,342 s, alternating 599 s,
   path_margin 97 s and leakage 65 s. The sense core's spec check (4,239 s)
   set the wall time.

Cause
   The same runs are about half as long here: a checkerboard at tt took
   942 s of CPU with three to eight other runs on the machine (``signoff
   sim``, 2026-12-23), against 2,046 s a corner in that CI run, and an
   offset sample with seven steps about 19 s against 63 s with nine. The
   testbenches themselves did not grow by that much; the CI machine ran
   each of them slower, most likely because nine runs of up to 3.5 GB share
   its memory bandwidth. The checkerboard at five corners alone then takes
   more than the 7,000 s aimed at.

Fix
   * With HOLD and the channel charge dummies the offset means lie within
     about 10 mV of zero (the design note on the sense instant spread), so
     the offset testbench bisects over +-40 mV in five steps (2.5 mV
     resolution, about 0.7 mV rms on a sample) in place of +-240 mV in
     nine. Under the same load a sample took 18.7 s of wall time in place
     of 25 s with seven steps.
   * The margin200 seed searches its offset over +-60 mV in six steps in
     place of +-120 mV in eight: 49 s a seed in place of 50 to 55 s.

   The checkerboard, read_margin, vref, disturb and alternating are as
   they were. Every cut tried on them (this note, above) moved their
   figures or lost coverage, so CI stays over its 7,000 s aim, which
   signoff/pending holds.

Result
   ``.ci/run`` on a clean clone of revision 53f2a07 with an empty HOME
   (2026-12-23, eight cores, sram16x16 on four jobs and the sense core on
   three, two crossings runs beside it for its first 25 minutes) took
   14,363 s of CPU and 2536 s of wall time, both configurations ending
   SIGNOFF PASS. Its runs took: checkerboard 5,384 s, sense core offsets
   4,410 s (22 s a sample), read_margin 909 s, vref 833 s, disturb 598 s,
   alternating 290 s, path_margin 56 s and leakage 24 s; the sense core's
   spec check took 1493 s in place of 4,239 s. CI therefore still misses
   its 7,000 s and its 30 minutes, which signoff/pending holds.

   A second clean-clone run, of revision 59627b4 (documents only since
   53f2a07), alone on the machine with sram16x16 on six jobs, took 13,383 s
   of CPU and 1830 s of wall time, both configurations SIGNOFF PASS. With
   six whole-macro runs and three offset samples the machine had under 1 GB
   free, and a further whole-macro run started beside them was killed for
   memory.
