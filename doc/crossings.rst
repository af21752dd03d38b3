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
   * - fs_cold_passives_high
     - fs
     - 1.08
     - 0
     - high
   * - sf_hot
     - sf
     - 1.08
     - 70
     - nominal

fs at 0 C is the worst read point that the design review found (margin 0 of
the read path was least there), and sf at 70 C the other pairing of a mixed
process with a temperature that the corners leave out.

Each block's shortest testbench ran once at each crossing with ``make
crossings CROSSING_JOBS=2`` (benches/crossings.toml, ``signoff sim``), outside
CI, on a clean clone of revision 34100f8, 2026-12-23 from 20:52 to about
22:15, beside the margin200 record and then the CI run. The drawn sense_slice
and vref_replica are simulated extracted with capacitance in every
whole-macro testbench, and the hd cells extracted from the kit's layouts;
everything else is the schematic with its wire capacitors.

Results
-------

Every whole-macro run read and wrote without a bit error or an SAE fault, and
every row of the configurations, as these testbenches measure it, is met at
every crossing: rbl_margin_0 384.1 to 556.7 mV, rbl_margin_1 202.8 to
433.6 mV, written_margin_0 383.0 to 534.8 mV, rbl1_at_vdd -20.7 to -6.7 mV,
vref_test_shift 22.2 to 32.9 mV, disturb_column 0.0159 to 0.0244 VDD and
disturb_row 0.00027 to 0.00070 VDD. The shift is that of the vref testbench's
read of zeros after idle cycles; other reads, the screen's reads of ones among
them, can shift VREF slightly less (sram16x16 datasheet, section Margin test
mode).

.. list-table:: Whole macro
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_cold_high
     - ss_hot
     - ss_passives_low
     - ff_passives_high
     - fs_cold_passives_high
     - sf_hot
   * - macro_short access, ns
     - 3.74
     - 2.10
     - 5.26
     - 5.79
     - 2.22
     - 4.77
     - 4.63
   * - read_margin margin 0, mV
     - 460.6
     - 438.5
     - 513.2
     - 551.7
     - 384.1
     - 556.7
     - 399.6
   * - read_margin margin 1, mV
     - 282.9
     - 425.0
     - 259.2
     - 241.2
     - 433.6
     - 202.8
     - 333.5
   * - read_margin written 0, mV
     - 458.3
     - 437.3
     - 509.1
     - 509.4
     - 383.0
     - 534.8
     - 396.1
   * - read_margin RBL of a 1 less VDD, mV (limit 0)
     - -12.8
     - -16.9
     - -9.1
     - -6.7
     - -20.7
     - -8.4
     - -10.7
   * - read_margin CLK to SAE, ns
     - 1.94
     - 1.12
     - 3.01
     - 3.53
     - 1.20
     - 2.91
     - 2.37
   * - vref VREF at the sense instant, mV
     - 780.7
     - 875.7
     - 808.8
     - 828.3
     - 863.4
     - 864.8
     - 733.6
   * - vref TM shift, mV (limit 20 to 40)
     - 25.6
     - 31.6
     - 24.5
     - 22.8
     - 32.9
     - 22.2
     - 25.6
   * - disturb column, VDD
     - 0.0216
     - 0.0212
     - 0.0220
     - 0.0159
     - 0.0244
     - 0.0178
     - 0.0174
   * - disturb row, VDD
     - 0.00056
     - 0.00068
     - 0.00036
     - 0.00027
     - 0.00070
     - 0.00034
     - 0.00044
   * - leakage, nA a bit
     - 0.0236
     - 0.0108
     - 0.0100
     - 0.0086
     - 0.0297
     - 0.0086
     - 0.0272

.. list-table:: Blocks
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_cold_high
     - ss_hot
     - ss_passives_low
     - ff_passives_high
     - fs_cold_passives_high
     - sf_hot
   * - path CLK to RVG, ns
     - 0.90
     - 0.52
     - 1.53
     - 1.88
     - 0.54
     - 1.63
     - 1.07
   * - path CLK to DOUT falling, ns
     - 3.53
     - 2.10
     - 5.18
     - 5.70
     - 2.26
     - 4.79
     - 4.45
   * - path split at SAE, 0 and 1, mV
     - 543, 217
     - 497, 356
     - 588, 190
     - 645, 184
     - 449, 367
     - 676, 145
     - 458, 262
   * - write_recovery, write of 0 and its recovery, ns
     - 0.75, 3.02
     - 0.37, 1.61
     - 1.18, 4.98
     - 2.32, 12.53
     - 0.30, 1.25
     - 1.44, 4.94
     - 0.86, 5.95
   * - sense_decision, SAE to decision of a 1, ns
     - 0.46
     - n/a
     - 0.57
     - 0.54
     - n/a
     - 0.57
     - 0.46
   * - sense_decision, SAE to decision of a 0, VREF 0.78 V, ns
     - 0.64
     - 0.63
     - 0.90
     - 1.06
     - 0.56
     - 1.32
     - 0.56
   * - sense_decision, SAE to decision of a 0, VREF 0.70 V, ns
     - 1.08
     - 1.49
     - 1.69
     - n/a
     - 1.04
     - n/a
     - 0.87
   * - vref_replicas TM shift, one replica set, mV
     - 30.8
     - 35.6
     - 29.1
     - 26.7
     - 38.4
     - 26.7
     - 30.7

The kit's resistor and capacitor corners no longer move anything: the slice
lost its MIM capacitors, so no kit passive is left in the macro, and
ss_passives_low gives the read_margin and vref figures of ss, and
ff_passives_high those of ff, to the last digit (``signoff sim
signoff/sram16x16.toml read_margin`` and ``vref`` at ss and ff on the same
design, 2026-12-23). fs_cold_passives_high therefore stands for fs at 0 C.
ss_hot is faster than ss, as the temperature inversion of the kit's devices
at 1.08 V makes it. In sense_decision a 0 with VREF held at 0.70 V did not
decide within the run at ss_passives_low and fs_cold_passives_high. VREF at
the sense instant lies at 0.73 V (sf_hot) or above at every crossing, and at
0.74 V at sf (vref, 2026-12-23), so that case lies below the operating range
by 30 mV or more; the case at 0.78 V decides in 0.56 to 1.32 ns everywhere.

Case one of sense_decision, RBL at VDD and VREF 60 mV below it, printed "no
decision within the run" at the two crossings at 1.32 V (ff_cold_high and
ff_passives_high), where it decided in 0.25 and 0.29 ns before the slice
lost its MIM capacitors. Both inputs then sit at 1.26 V and above, far over
the VREF of 0.86 to 0.96 V that any read at 1.32 V presents, and the whole
macro reads every 1 right at those crossings (macro_short, read_margin,
vref, disturb). We have not found why the slice does not resolve that input
pair; it is open in the design review (U18).

Earlier runs
------------

The crossings were first run on 2026-12-22 and 23 at the five crossings
before fs_cold_passives_high and sf_hot were added, on the design before
HOLD, the 0.84/0.3 read device and the present SAE timer, with every row met
except the TM shift at the three fast crossings (40.8, 40.2 and 43.8 mV),
which the sense windows and a longer bypass brought to 24.9 to 34.1 mV. Those
figures are in this file's history. The TM shift under HOLD is in its own
design note.
