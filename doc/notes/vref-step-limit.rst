VREF shift and the step limit
=============================

What failed
   After the supply fix, the vref bench gave a TM shift of 40.85 mV at sf,
   over the 40 mV limit, against 30.76 mV before. The supply level itself
   moved the sense instant by 16 ps and the shift by less than 0.1 mV.

Cause
   VREF at the sense instant sits on the step that the slices' MIM capacitors
   couple onto it as SAE rises, and the kickback of the decision follows
   within 0.3 ns. With a 1 ns step limit the run places about one point every
   0.17 ns on that edge, and which points it takes depends on everything that
   came before. A change in the initial state moves VREF at the instant by
   10 mV or more. Reads with the same DOUT history before both of them (a
   scratch pattern with a read of word 7 first) gave 26.28 mV at sf against
   26.22 mV with the committed pattern, both at a 0.1 ns limit, so the DOUT
   history is not the cause.

Runs
   ``signoff sim signoff/sram16x16.toml vref --corner C`` on the schematic
   (2026-12-22). The 0.1 ns and 0.05 ns columns are scratch copies of the deck
   with only the step limit of ``.tran`` changed.

   .. list-table:: vref shift_mv
      :header-rows: 1

      * - Corner
        - VDD from the first point, 1 ns
        - Committed deck, 1 ns
        - 0.1 ns
        - 0.05 ns
      * - tt
        - 34.70
        - 36.34
        - 34.70
        -
      * - ss
        - 27.96
        - 25.07
        - 25.81
        -
      * - ff
        - 32.02
        - 30.72
        - 40.82
        - 40.29
      * - sf
        - 30.76
        - 40.85
        - 26.22
        - 27.07
      * - fs
        - 30.16
        - 38.09
        - 30.75
        -

   At 0.1 ns a run takes about 3.5 times the CPU of the 1 ns run (255 s
   against 70 s at sf).

Fix
   The vref and read_margin decks place a time point every 20 ps from 0.3 ns
   before to 3.8 ns after each measured rising edge, with pulse sources that
   drive nothing but their own load. On the schematic slice the shift was then
   45.2 mV at ff, 27.1 mV at ss, 29.5 mV at sf and 39.0 mV at fs, still over
   the limit at ff. With the drawn sense_slice and vref_replica extracted, the
   shift lies inside the limit at every corner (29.97 mV at ff, ``signoff sim
   signoff/sram16x16.toml vref --corner ff``, 2026-12-22; the other corners
   are in the README's results table).

   At three crossings outside the corners the shift is still over 40 mV (see
   the crossings note), and that miss is listed in signoff/pending.

What failed next
   The pulse trains did not place the points. ngspice sets a breakpoint only
   at the first pulse of a train, so after 0.3 ns the saved points around the
   sense instant were again 150 to 300 ps apart (read_margin at sf), and the
   figures above still came from interpolation across the SAE step. With PWL
   windows that have a corner every 20 ps (scripts/sense_window.py), the TM
   shift of the extracted core was 42.06 mV at ff, over the limit, and 34.99
   (tt), 27.58 (ss), 28.38 (sf) and 29.20 mV (fs). The 0 margin at fs fell
   from 125.6 to 116.0 mV and the written 0 margin from 132.5 to 115.9 mV.

Fix
   The windows are PWL sources with a corner every 40 ps. At ff, 40 ps gave
   a shift of 32.64 mV against 32.70 mV at 20 ps, and the run took 158 s
   against 200 s (both with the longer bypass below, side by side on the
   same machine). The TM bypass in the replica is 1.5/0.25 in place of 1.5/0.15, in the
   schematic and the drawn cell (DRC and LVS clean). It shorts the third
   diode less well, which raises VREF with TM at 0 and shrinks the step. On
   the schematic replica set alone (vref_replicas) it took the shift from
   37.3 to 32.6 mV at ff and from 27.5 to 24.4 mV at ss, and 0.30 took off
   about a sixth.

Result
   ``signoff sim signoff/sram16x16.toml vref --corner C`` and the same for
   read_margin, extracted core, PWL windows at 20 ps, bypass 1.5/0.25
   (2026-12-23):

   .. list-table::
      :header-rows: 1

      * - Corner
        - TM shift, mV
        - VREF at the sense instant, mV
        - margin 0, mV
        - margin 1, mV
        - written 0, mV
      * - tt
        - 28.45
        - 938.7
        - 391.5
        - 451.0
        - 387.4
      * - ss
        - 23.66
        - 926.2
        - 163.7
        - 343.0
        - 151.6
      * - ff
        - 32.70
        - 947.8
        - 394.4
        - 564.9
        - 393.4
      * - sf
        - 22.15
        - 832.2
        - 466.7
        - 415.0
        - 459.0
      * - fs
        - 24.44
        - 937.8
        - 121.4
        - 319.0
        - 121.3

   The shift now spans 22.1 to 32.7 mV. The low side, sf, is 2.1 mV above
   its limit.

Later
   The MIM capacitors were replaced by dummy devices on the inputs, and
   HOLD now stops VREF before SAE rises (the design notes on the channel
   charge of the input pair and on VREF held through the decision).
