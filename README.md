# tensense-sram

A 16-word by 16-bit SRAM macro for a low-power microcontroller on SKY130
(sky130A, 1.8 V core devices), for 1.08 to 1.32 V, 0 to 70 C and a 20 MHz
clock. Each bit is a 7T cell whose read port is a single transistor with no
access device. A read pulls the selected row's read virtual ground low, the
bitline settles at an offset level set by the fight with the unselected rows,
and a StrongARM latch in every column compares it with a reference made by
sixteen replica bitlines. A pin-selected test mode moves the reference toward
the 1 level so that a tester can screen weak read margin.

```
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
```

## Results

Every figure below comes from the schematic (every block as transistors, with
estimated wire loads, nothing drawn or extracted yet) and was made by
`signoff run signoff/sram16x16.toml -j 5`, the run that `make check` and CI
make, on 2026-12-22. The worst corner is given, and the range over the corners
where the row has more than one.

| Row | Limit | Worst | Corner | Over the corners | Status |
|---|---|---|---|---|---|
| checkerboard_errors | at most 0 bits | 0 | all five | 0 | met |
| operation_errors_typical | at most 0 bits | 0 | tt | | met |
| access_time | at most 10 ns | 4.91 ns | ss | | met |
| rbl_margin_0 | at least 60 mV | 204 mV | fs | 204 to 444 mV | met |
| rbl_margin_1 | at least 60 mV | 331 mV | fs | 331 to 541 mV | met |
| sa_offset_sigma | at most 10 mV | 7.18 mV | tt, 40 samples | | met |
| vref_test_shift | 20 to 40 mV | 28.0 mV | ss | 28.0 to 34.7 mV | met |
| disturb_column | at most 0.35 VDD | 0.034 VDD | fs | 0.018 to 0.034 VDD | met |
| disturb_row | at most 0.35 VDD | 0.0007 VDD | ff | 0.0003 to 0.0007 VDD | met |
| supply_current | at most 150 uA | 67.7 uA | tt | | met |
| standby_leakage (stretch) | at most 1 nA | 0.030 nA | ff | | met |
| written_margin_0 (project row) | at least 60 mV | 205 mV | fs | 205 to 448 mV | met |
| model_access_agreement | at most 15% | | | | pending: the real-number model is not built yet |
| bist_failures, bist_reset_unknowns | 0 | | | | pending: the March C- controller is not built yet |
| bist_setup_slack, bist_hold_slack, bist_route_violations | at least 0 ns, 0 | | | | pending: the controller's flow is not built yet |

The last line of that run is `SIGNOFF OPEN`: every failure is on
signoff/pending, which also lists the parts not built yet (the drawn sense
core, the model, the self-test controller, the planted faults, the 200-sample
margin target and the datasheet).

Other figures of the same run, schematic:

| Bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| checkerboard, access time, ns | 2.52 | 4.91 | 1.71 | 4.13 | 3.72 |
| checkerboard, least time from WWL falling to precharge, ns | 2.22 | 4.19 | 1.59 | 4.16 | 3.06 |
| read_margin, CLK to SAE, ns | 1.35 | 2.87 | 0.87 | 2.13 | 2.14 |
| vref, VREF at the sense instant, mV | 869 | 859 | 869 | 792 | 859 |
| vref, VREF 100 mV fall after RVGR, ns | 0.17 | 0.49 | 0.10 | 0.36 | 0.37 |

## Run time

The whole macro has 4,486 MOSFETs. An eight-cycle run at ss
(`signoff sim signoff/sram16x16.toml macro_short --corner ss`, 550 ns with a
1 ns step limit) took 101.9 s of CPU and 3.4 GB of memory, about 9 s a cycle
with the set-up included. The wall time of each run in the signoff run above,
one thread a run and five runs at a time, from `scripts/bench_times.py`:

| Bench | Runs | Longest run, s | All runs, s |
|---|---|---|---|
| checkerboard | 5 | 1168 (sf) | 5410 |
| alternating | 1 | 230 (tt) | 230 |
| read_margin | 5 | 215 (tt) | 1015 |
| disturb | 5 | 86 (tt) | 414 |
| vref | 5 | 74 (sf) | 358 |
| leakage | 1 | 18 (ff) | 18 |
| sa_offset | 40 | 1 | 31 |

The whole signoff run took 1523 s of wall time on eight cores. `.ci/run` on a
clean clone (tables regenerated, tests, signoff run) of the revision before
took 1645 s.

## Ports

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock. The high phase is the access and the low phase precharges. |
| CEN | input | Chip enable, active low. A cycle with CEN high does nothing and DOUT holds. |
| WE | input | 1 writes, 0 reads |
| ADDR[3:0] | input | Word address |
| DIN[15:0] | input | Write data |
| WMASK[15:0] | input | Bit-write enable. A bit with 0 is not written. |
| TM | input | Margin test mode, static, changed only while CEN is high. 1 moves VREF toward the 1 level. |
| DOUT[15:0] | output | Read data. It changes only in read cycles. |
| VDD, VSS | supply | 1.08 to 1.32 V |

CEN, WE, ADDR, DIN and WMASK pass through latches that are transparent while
CLK is low, so they must be stable before CLK rises and held until it has
risen.

## Use

| Command | What it does |
|---|---|
| `make sim` | the whole macro at tt on the checkerboard pattern, printing its figures |
| `make check` | the tests, then `signoff run` on each configuration in signoff/ |
| `make bench BENCH=read_margin CORNER=ss` | one bench at one corner |
| `make tables` | the gm/ID, threshold and delay tables in tables/ |
| `make stimulus` | the pin sources of the whole-macro patterns in benches/stimulus/ |

CI (`.ci/run`) installs the Python packages in a virtual environment,
regenerates the sizing tables and compares them with the committed ones, and
runs `make check`.

## Tools

- ngspice 45 with the kit's combined models (sky130A under `$PDK_ROOT`)
- `signoff`, the sign-off command of this machine. Its last line is the
  verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  everything that failed is on signoff/pending.
- Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, leaf blocks and the levels above them |
| benches/ | ngspice testbenches, the whole-macro patterns and their generated pin sources |
| scripts/ | table generator, pattern generator and the measurements of the whole-macro runs |
| tables/ | gm/ID, threshold and delay tables, generated by scripts/tables.py |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | block ports and wire loads, the design review, design notes |
| tests/ | pytest for every measurement the project writes |
