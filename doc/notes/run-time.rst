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
