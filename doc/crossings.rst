Crossings
=========

The five corners of the configuration pair slow process with cold and low
supply, and fast process with hot and high supply, each with its passives at
the matching extreme (res and cap high at ss, low at ff). The operating range
also allows the crossings below, which the corners leave out. Slow process,
cold, at 1.08 V is the corner ss itself.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD, V
     - Temperature, C
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.08
     - 70
     - low
   * - ff_cold_high
     - ff
     - 1.32
     - 0
     - low
   * - ss_hot
     - ss
     - 1.08
     - 70
     - high
   * - ss_passives_low
     - ss
     - 1.08
     - 0
     - low
   * - ff_passives_high
     - ff
     - 1.32
     - 70
     - high

Each block's shortest testbench ran once at each crossing with
``make crossings`` (benches/crossings.toml, ``signoff sim`` with three runs at
a time), outside CI, on 2026-12-22 and 2026-12-23. The drawn sense_slice and
vref_replica are simulated extracted with capacitance in every whole-macro
testbench, and the hd cells extracted from the kit's layouts; everything else
is the schematic with its wire capacitors. The macro_short, read_margin and
disturb runs were made with the decks that carry ``.option bypass=1`` (disturb
still with a 1 ns step limit, which at ff gave the same fractions as the
present 2 ns), the others with the decks as they stand.

Results
-------

Every whole-macro run read and wrote without a bit error or an SAE fault.
Every row of the configuration that these testbenches measure is met at every
crossing. The TM shift was first over its limit at the three fast crossings,
and is inside it since the sense windows and the replica's bypass were
repaired (below).

.. list-table:: Whole macro
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_cold_high
     - ss_hot
     - ss_passives_low
     - ff_passives_high
   * - macro_short access, ns
     - 3.62
     - 2.15
     - 4.97
     - 5.76
     - 2.08
   * - read_margin margin 0, mV
     - 416.6
     - 418.7
     - 211.4
     - 223.5
     - 392.6
   * - read_margin margin 1, mV
     - 388.9
     - 557.2
     - 378.3
     - 349.8
     - 582.9
   * - read_margin written 0, mV
     - 414.5
     - 422.4
     - 205.7
     - 204.7
     - 394.8
   * - read_margin CLK to SAE, ns
     - 1.62
     - 0.96
     - 2.78
     - 3.23
     - 1.06
   * - vref VREF at the sense instant, mV
     - 842.9
     - 937.3
     - 898.6
     - 885.1
     - 952.3
   * - vref TM shift, mV (limit 20 to 40)
     - 40.8
     - 40.2
     - 24.2
     - 26.8
     - 43.8
   * - disturb column, VDD
     - 0.0218
     - 0.0172
     - 0.0174
     - 0.0159
     - 0.0244
   * - disturb row, VDD
     - 0.00040
     - 0.00069
     - 0.00021
     - 0.00016
     - 0.00068
   * - leakage, nA a bit
     - 0.0236
     - 0.0108
     - 0.0099
     - 0.0086
     - 0.0296

.. list-table:: Blocks
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_cold_high
     - ss_hot
     - ss_passives_low
     - ff_passives_high
   * - path CLK to RVG, ns
     - 0.89
     - 0.52
     - 1.48
     - 1.86
     - 0.54
   * - path CLK to DOUT falling, ns
     - 3.62
     - 2.10
     - 4.91
     - 5.69
     - 2.08
   * - path split at SAE, 0 and 1, mV
     - 423, 382
     - 427, 557
     - 197, 373
     - 238, 341
     - 399, 581
   * - path WWL fall to precharge, ns
     - 2.90
     - 1.73
     - 4.23
     - 5.22
     - 1.81
   * - write_recovery, write of 0 and its recovery, ns
     - 0.74, 2.68
     - 0.36, 1.44
     - 1.16, 4.47
     - 2.31, 11.1
     - 0.29, 1.15
   * - sense_decision, SAE to decision of a 1, ns
     - 0.45
     - 0.25
     - 0.56
     - 0.52
     - 0.29
   * - sense_decision, SAE to decision of a 0, VREF 0.78 V, ns
     - 0.62
     - 0.57
     - 0.86
     - 1.03
     - 0.47
   * - vref_replicas TM shift, one replica set, mV
     - 31.5
     - 34.3
     - 30.1
     - 26.6
     - 39.0

The slow crossings give nothing new. ss_passives_low differs from ss only in
its passives and gave the figures of ss within a few percent: the path run at
ss (``signoff sim signoff/sram16x16.toml path --corner ss``, 2026-12-23) gave
1.88 ns from CLK to RVG and 5.48 ns from CLK to a falling DOUT, and the
write_recovery run at ss gave the same 2.31 ns write and 11.1 ns recovery
of a 0. ss_hot is faster than ss, as the temperature inversion of the kit's devices
at 1.08 V would make it. In sense_decision, a 0 with VREF held
at 0.70 V did not decide within the run at ss_passives_low, and did not at ss
either. VREF at the sense instant lies at 0.80 V or above at every corner and
crossing, so that case lies outside the operating range.

TM shift at the fast crossings
------------------------------

The table above gave the shift as 40.8 mV at ff_hot_low, 40.2 mV at
ff_cold_high and 43.8 mV at ff_passives_high, over the 40 mV limit. Those
runs read VREF between saved points 150 to 300 ps apart, because the pulse
trains meant to place a point every 20 ps set one only at their first pulse
(the design note on the VREF shift and the step limit). With PWL windows that
do place the points, the shift at ff itself was 42.1 mV, and the replica's TM
bypass was lengthened from 0.15 to 0.25 um to take about an eighth off it.

``make crossings CROSSING_BENCHES=vref`` with both changes, extracted core,
windows at 20 ps (2026-12-23), gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_cold_high
     - ss_hot
     - ss_passives_low
     - ff_passives_high
   * - vref TM shift, mV (limit 20 to 40)
     - 24.9
     - 31.2
     - 25.5
     - 23.0
     - 34.1
   * - vref VREF at the sense instant, mV
     - 863.6
     - 959.4
     - 909.0
     - 899.2
     - 977.7

The shift now lies inside its limit at every crossing, from 23.0 to 34.1 mV,
and at the five corners from 22.1 (sf) to 32.6 mV (ff) with the windows at
40 ps (CI run d030573). The other benches of
the table above were not run again after the two changes.
