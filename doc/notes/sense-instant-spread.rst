Sense instant spread from the SAE timer
=======================================

What failed
   With MR at 0.84/0.3, HOLD and the channel charge dummies, 40 seeds of
   make margin200 at fs 0 C with the passives high (extracted sense core,
   2026-12-23) gave margin 0 less the seed's offset a mean of 371.6 mV and a
   sigma of 106.2 mV: 3.50 sigma, short of the 4 that the reads need. Margin
   1 had 28 sigma and no seed failed.

Cause
   The sense instant of the seeds spread by 77 to 94 ps at ss and fs. The
   timer's detector was a 0.42/0.15 nMOS (Vt sigma about 62 mV) and a
   2/0.35 low-Vt pMOS, and an RBL of 0 still falls by 0.6 to 0.7 mV a
   picosecond at the sense instant, so the detector's threshold alone moved
   margin 0 by about 55 mV. The read device's residual spread adds 64 to
   79 mV.

Fix
   Tried at fs 0 C with the passives high, 40 seeds each, margin200 with the
   timer as a schematic:

   .. list-table::
      :header-rows: 1

      * - Timer
        - Margin 0 less offset, mean, mV
        - Sigma, mV
        - Sigmas
      * - detector 0.42/0.15 and 2/0.35, four discharge devices
        - 371.6
        - 106.2
        - 3.50
      * - detector 0.42/0.15 and 2/0.35, three discharge devices
        - 403.5
        - 103.9
        - 3.88
      * - detector 1.26/0.45 and 4/0.7, four discharge devices
        - 458.7
        - 100.1
        - 4.58
      * - detector 1.26/0.45 and 4/0.7, three discharge devices
        - 501.2
        - 77.0
        - 6.51

   The second row ran with the replica's TM bypass at 0.2 um long, the
   others at 0.25 um (the note on the TM shift under HOLD), which moves VREF
   by a few mV; all ran with xdv at 5.1 um.

   The timer keeps the long detector and three discharge devices; the 13
   off drains of the dummy bitline are one 10.92/0.3 device. SAE comes
   later, where the RBL of a 0 falls more slowly, and margin 1 less offset
   kept 226 mV with a sigma of 4.9 mV in the same run.

What failed next
   The long detector moved the slice's offset mean: 40 samples of the offset
   testbench gave -11.1 (tt), -11.2 (ss) and -11.4 mV (ff), and 14 samples at
   sf -18.8 mV, against the 20 mV of the offset mean row. With the short
   detector and three discharge devices 8 samples at tt gave -3.0 mV.

Cause
   Not traced in waveforms. The likely cause is that the detector's larger
   devices slow its output edge, which drives both HOLD and SAE's set device,
   so the timing between HOLD and SAE moves; the short detector with three
   discharge devices gave -3.0 mV at tt in 8 samples, which points to the
   detector rather than the later sense instant.

Fix
   The VREF channel charge dummy in the slice, xdv, is 5.7 um in place of
   5.1 um (about 20 mV a micron). Eight samples at each corner gave -4.7 mV
   (sf), -1.5 mV (fs) and +6.4 mV (ff), and 5.5 um gave -8.0, -5.0 and
   +1.9 mV (offset testbench, extracted slice, 2026-12-23). The datasheet's
   offset table gives the CI run's 40 samples at the five corners.
