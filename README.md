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

The sense slice and the VREF replica are drawn (layout/sense_core.py) and
pass DRC, LVS and extraction. Every whole-macro testbench simulates both
extracted with capacitance, and the kit's hd cells extracted from the kit's
own layouts. Every other block is a hand-written schematic with estimated
wire capacitors.

## Results

The figures below come from `.ci/run` on a clean clone of revision d030573
(2026-12-23), which ran `make check` with `signoff run
signoff/sram16x16.toml -j 5` beside `signoff run signoff/sense_core.toml -j 3`.
Clean-clone runs on revisions fe3aa70 (the job counts 6 and 2, and documents)
and 24fe582 (model defaults, the model testbench's windows from the shared
generator, and documents) gave the same figures in both configurations. Every whole-macro figure
includes the drawn sense slice and VREF replica, extracted; the offset rows
simulate the extracted slice, and the leakage row the array alone. The model
rows compare the real-number model, whose parameters come from block runs with
the extracted sense core, with a whole-macro read. The controller rows come
from Icarus and from the routed controller. signoff's own table calls the
transistor figures "schematic", because the configuration is of kind models
and most blocks are not drawn. The worst corner is given, and the range over
the corners where the row has more than one. The rows path_margin_0 and
disturb_row_ff were added after that run, for the planted faults, and their
figures come from `signoff sim` on 2026-12-23 with the testbenches as they
now are. The same changes cut the run time (below) and moved the other
figures by as much as the run-time design note gives for each testbench (the
TM shift at sf from 22.1 to 22.4 mV, for example), so the table stands until
the next CI run. sram16x16 no longer runs its own copy of the offset row,
which the sense core holds.

| Row | Limit | Worst | Corner | Over the corners | Netlist | Status |
|---|---|---|---|---|---|---|
| checkerboard_errors | at most 0 bits | 0 | all five | 0 | extracted core | met |
| operation_errors_typical | at most 0 bits | 0 | tt | | extracted core | met |
| access_time | at most 10 ns | 5.55 ns | ss | | extracted core | met |
| rbl_margin_0 | at least 60 mV | 122.5 mV | fs | 122.5 to 468.3 mV | extracted core | met |
| rbl_margin_1 | at least 60 mV | 319.6 mV | fs | 319.6 to 564.6 mV | extracted core | met |
| sa_offset_sigma | at most 10 mV | 8.61 mV | ss, 40 samples | 7.13 to 8.61 mV | extracted slice | met |
| vref_test_shift | 20 to 40 mV | 22.1 mV | sf | 22.1 to 32.6 mV | extracted core | met |
| disturb_column | at most 0.35 VDD | 0.0271 VDD | fs | 0.0159 to 0.0271 VDD | extracted core | met |
| disturb_row | at most 0.35 VDD | 0.00068 VDD | ff | 0.00016 to 0.00068 VDD | extracted core | met |
| supply_current | at most 150 uA | 85.0 uA | tt | | extracted core | met |
| standby_leakage (stretch) | at most 1 nA | 0.030 nA | ff | | schematic array | met |
| model_access_agreement | at most 15% | 2.56% | fs | 0.14 to 2.56% | model against the whole macro | met |
| bist_failures | at most 0 | 0 | | | model in Icarus | met |
| bist_reset_unknowns | at most 0 outputs | 0 | | | controller in Icarus | met |
| bist_setup_slack | at least 0 ns | 3.26 ns | slow Liberty | 3.26 (slow), 9.24 ns (fast) | routed controller | met |
| bist_hold_slack | at least 0 ns | 0.21 ns | fast Liberty | 0.21 (fast), 2.29 ns (slow) | routed controller | met |
| bist_route_violations | at most 0 | 0 | | | routed controller | met |
| written_margin_0 (project row) | at least 60 mV | 122.3 mV | fs | 122.3 to 461.4 mV | extracted core | met |
| wwl_precharge_gap (project row) | at least 1 ns | 1.63 ns | ff | 1.63 to 4.26 ns | extracted core | met |
| model_tm_shift (project row) | 20 to 40 mV | 22.0 mV | sf | 22.0 to 33.2 mV | model's read path run, extracted core | met |
| model_margin0 (project row) | at least 60 mV | 140.2 mV | fs | 140.2 to 471.2 mV | model's read path run, extracted core | met |
| path_margin_0 (project row) | at least 60 mV | 127.1 mV | fs | 127.1 (fs), 168.9 mV (ss) | read path netlist, extracted core | met, `signoff sim` |
| disturb_row_ff (project row) | at most 0.35 VDD | 0.00066 VDD | ff | | extracted core | met, `signoff sim` |

Both configurations end `SIGNOFF PASS`. sense_core holds DRC by KLayout and
Magic, LVS and extraction of both cells, the offset at five corners and the
layout fault. The faults check of sram16x16 catches the other three planted
faults: mask_on_wde, a write driver whose mask input is wired to WDE so that
masked columns are written (disturb_row_ff, row_frac 1.02 at ff on a scratch
copy); early_sae, an SAE timer whose detector is wired to RVGR so that SAE
fires before the bitlines have split (path_margin_0, 15.5 mV at ss and
-3.7 mV at fs on a scratch copy, and 4.1 mV of margin 0 in the model at fs,
the model note); and bist_direction, a controller that sets its address direction from the
element it leaves (bist_failures, 168). open_tail, a sense slice layout
without the contact on its tail drain, fails LVS in sense_core.
signoff/pending holds one open item found outside CI, the 200-seed read
margin, below.

The slow and fast Liberty corners of the controller's flow are those of the
kit's hd library at 1.28 V, -40 C and 1.95 V, -40 C, because its slow
Liberty stops at 1.28 V, so the controller's timing below 1.28 V is not
analysed (the controller's design note).

Other figures of the same run:

| Bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| checkerboard, access time, ns | 3.05 | 5.55 | 2.19 | 5.20 | 4.41 |
| checkerboard, least time from WWL falling to precharge, ns | 2.29 | 4.26 | 1.63 | 4.20 | 3.15 |
| read_margin, margin 0, mV | 393.6 | 167.3 | 394.6 | 468.3 | 122.5 |
| read_margin, margin 1, mV | 451.1 | 343.4 | 564.6 | 415.2 | 319.6 |
| read_margin, CLK to SAE, ns | 1.55 | 3.23 | 1.00 | 2.54 | 2.36 |
| vref, TM shift, mV | 28.4 | 23.7 | 32.6 | 22.1 | 24.4 |
| vref, VREF at the sense instant, mV | 939 | 926 | 948 | 832 | 938 |
| vref, VREF 100 mV fall after RVGR, ns | 0.13 | 0.35 | 0.07 | 0.29 | 0.26 |
| sa_offset (sense_core), sigma of 40 samples, mV | 7.27 | 8.61 | 7.69 | 7.13 | 8.50 |
| model, access time of the model, ns | 3.01 | 5.47 | 2.18 | 5.15 | 4.27 |
| model, access time of the whole macro, ns | 3.02 | 5.48 | 2.20 | 5.19 | 4.38 |
| model, TM shift of its read path, mV | 28.6 | 23.7 | 33.2 | 22.0 | 24.6 |
| model, offset sigma of 40 slices at static inputs, mV | 4.02 | 3.93 | 4.26 | 4.00 | 4.51 |

The controller runs March C- in 641 cycles of its 50 MHz clock (12.82 us) and
flags 26 of the 28 single faults that its testbench injects into the model's
array; the two it misses are intra-word coupling faults that one data
background cannot show (the controller's design note).

The sense-instant figures (margins, VREF, TM shift) moved in this revision
because the read_margin and vref testbenches now place a time point every
40 ps at the sense instant, which their earlier pulse sources never did, and
because the replica's TM bypass was lengthened to bring the shift at ff
back inside its limit (the design note on the VREF shift and the step limit).

Runs outside CI, each with the extracted core:

* `make margin200` (2026-12-22 and 23, before the bypass change): 200
  mismatch seeds of one column's read path at tt, ss and fs. A read of 0 was
  wrong or undecided in 0, 12 and 17 seeds. This is the macro's most serious
  open problem, listed in signoff/pending; doc/margin200.rst gives the
  figures and what is known of the cause, and doc/margin200.csv the per-seed
  table.
* `make margin-split` (2026-12-23): the same column at ss and fs with seeded
  threshold shifts on one group of devices at a time and the kit's mismatch
  off. The selected cell's read device alone gives about four fifths of the
  variance of margin 0, and the SAE timer most of that of margin 1
  ("Read margin over 200 mismatch seeds", section "Where the spread comes
  from").
* `make crossings` (2026-12-22 and 23): every block's shortest testbench at
  five crossings of the operating range, every row met. The TM shift, first
  over 40 mV at three fast crossings, was run again after the window and
  bypass changes (`make crossings CROSSING_BENCHES=vref`, 2026-12-23) and
  lies at 23.0 to 34.1 mV (doc/crossings.rst).
* `make setup-hold` (2026-12-22, before the core was drawn): the setup and
  hold of every input class at the five corners, in the port table below.
* `make standby` (2026-12-23, before the bypass change): the whole macro in
  standby at ff, CEN high and CLK stopped low, draws 49.0 uA after a read of
  0x0000 and 35.6 uA after a read of 0xFFFF, of which the array is 7.6 nA
  (doc/notes/standby-current.rst).
* `make slice-noise` (2026-12-23): the input-referred noise of the extracted
  slice, a .noise estimate with SAE high and the latch held, is 422 uV rms at
  tt and 426 uV rms at ss (doc/notes/slice-noise.rst).

## Run time

Each whole-macro run holds 3.4 GB, and an offset sample 0.65 GB. `make check`
takes its job counts from the machine: three eighths of the cores for the
sense core, and for sram16x16 one job for every 3.4 GB of free memory beside
it, no more than the cores. Eight cores with 20 GB free give five and three.
`.ci/run` prints its own CPU time, user and system of itself and every child,
beside its wall time. The wall time of each run in the CI run of fe3aa70, on
six and two jobs, from `scripts/bench_times.py`:

| Bench | Runs | Longest run, s | All runs, s |
|---|---|---|---|
| checkerboard | 5 | 986 (tt) | 4766 |
| read_margin | 5 | 207 (ss) | 968 |
| vref | 5 | 185 (sf) | 884 |
| sa_offset | 40 | 25 (tt) | 635 |
| disturb | 5 | 119 (tt) | 567 |
| alternating | 1 | 253 (tt) | 253 |
| leakage | 1 | 21 (ff) | 21 |
| sa_offset (sense_core) | 200 | 38 (ss) | 4317 |

That run took 2473 s of wall time, and a clean-clone CI run of the same
testbenches took about 12,300 s of CPU. Since then the
sense windows of read_margin and vref end at the sense instant, the junk
changes of the inputs come with the falling clock edge, the model command's
offset run has breakpoints in place of a 0.1 ns step limit, sram16x16 no
longer runs the offset testbench, and the planted faults early_sae and
mask_on_wde are aimed at rows that rerun one or two short runs. From runs of
each testbench before and after (the run-time design note), one CI run should
take about 10,300 s of CPU, over the 7,000 s that we aim at, and about 30
minutes on eight cores. The checkerboard (about 3,900 s) and the sense core's
offsets (3,270 s) take most of it. On two cores with less than about 9 GB free
the whole macro gets one job and CI would take close to its 120 minutes.
This is listed in signoff/pending.

## Ports

Timing figures are from the CLK crossing at VDD/2 to the pin's crossing, with
0.2 ns edges. An input must hold its value from its setup time before CLK
rises until its hold time after it, and may change freely outside that
window, so registers clocked on the same rising edge can drive every input.

| Pin | Direction | Function | Setup, ns | Hold, ns |
|---|---|---|---|---|
| CLK | input | Clock. The high phase is the access and the low phase precharges. | | |
| CEN | input | Chip enable, active low. A cycle with CEN high does nothing and DOUT holds. | 2.0 | 0.3 |
| WE | input | 1 writes, 0 reads | 2.0 | 0.3 |
| ADDR[3:0] | input | Word address | 8.0 | 0.3 |
| DIN[15:0] | input | Write data | 1.0 | 0.3 |
| WMASK[15:0] | input | Bit-write enable. A bit with 0 is not written. | 1.0 | 0.3 |
| TM | input | Margin test mode, static, changed only while CEN is high. 1 moves VREF toward the 1 level. | | |
| DOUT[15:0] | output | Read data. It changes only in read cycles, and holds the last word for at least 1.35 ns after CLK rises (setup_hold run, ff). | | |
| VDD, VSS | supply | 1.08 to 1.32 V | | |

The setup and hold figures were measured on the whole macro at the five
corners by the setup_hold testbench (`make setup-hold`, outside CI, schematic
with the extracted hd cells, 2026-12-22) and rounded up by at least 0.3 ns;
the control design note gives every corner. The worst measured setups were
1.5 ns (CEN, WE), 7.0 ns (ADDR, at ss and sf) and 0.5 ns (DIN, WMASK), and no
hold above 0 ns. The checkerboard and the short pattern drive every input to
the complement of its value outside exactly these windows, so the checkerboard
checks them at every corner in CI. The access time is at most 10 ns, so DOUT
can be captured on the falling CLK edge or on the next rising edge.

## Use

| Command | What it does |
|---|---|
| `make sim` | the first command to run: eight whole-macro cycles at tt (writes to neighbouring rows with inverse data, a read after a write, a write after a read, every input held only inside its stated setup and hold window), printing bit errors and access time, in about two minutes after `make venv` has made build/venv |
| `make check` | the tests, the layout, and `signoff run` on both configurations in signoff/, with the sizing tables regenerated and compared beside them |
| `make venv` | build/venv with numpy, scipy, matplotlib, pytest and gdstk from PyPI; every target that runs Python makes it first |
| `make test` | the tests alone (`python3 -m pytest -q tests`) |
| `make layout` | build/gds/ with the sense slice and the VREF replica |
| `make pictures` | the PNGs of both cells in doc/ |
| `make bench BENCH=read_margin CORNER=ss` | one bench at one corner |
| `make setup-hold` | setup and hold of every input class on the whole macro, outside CI |
| `make crossings` | each block's shortest bench at the crossings of benches/crossings.toml, outside CI |
| `make margin200` | read margin of one column over 200 mismatch seeds at tt, ss and fs, and doc/margin200.csv, outside CI (about 75 minutes on five cores) |
| `make margin-split` | the same column with seeded Vt shifts on one group of devices at a time (selected read device, unselected read devices, replicas, sense slice, SAE timer), 40 draws a group at ss and fs, and doc/margin_split.csv, outside CI (about 90 minutes on three cores) |
| `make tables` | the gm/ID, threshold and delay tables in tables/ |
| `make stimulus` | the pin sources of the whole-macro patterns and the sense-instant windows in benches/stimulus/ |
| `make bench BENCH=model CORNER=ss` | the model's block runs, the model in Icarus and the two-read whole-macro run at one corner, about three CPU minutes |
| `make bist` | the March C- controller against the model in Icarus, with the reset test and the injected faults, in a few seconds |
| `make bist-flow` | the controller through the OpenROAD flow on sky130hd at 50 MHz, slack and routing violations, about 100 s on one core |
| `make standby` | the whole macro's standby current at ff with CLK stopped, outside CI |
| `make slice-noise` | the sense slice's input-referred noise from .noise at tt and ss, outside CI |
| `make datasheet-runs`, `make datasheet-plots` | read_margin and vref at ss, and the datasheet's plots from them |

CI (`.ci/run`) makes the virtual environment with `make venv`, runs `make
check`, and prints its CPU and wall time. The test command is `make check`.

## Tools

- ngspice 45 with the kit's combined models (sky130A under `$PDK_ROOT`)
- `signoff`, the sign-off command of this machine, which also runs KLayout,
  Magic and netgen for DRC, LVS and extraction of the drawn cells. Its last
  line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
  means that everything that failed is on signoff/pending.
- Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk, from PyPI
- Icarus Verilog 13 (`iverilog -g2012`) for the model and the self-test
  benches
- Yosys with yosys-slang, OpenROAD and the OpenROAD flow scripts under
  `$FLOW_HOME`, with the kit's sky130_fd_sc_hd library, for the controller

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, leaf blocks and the levels above them |
| layout/ | the gdstk script of the sense slice and the VREF replica, and its picture script |
| model/ | the real-number SystemVerilog model of the macro |
| rtl/ | the March C- self-test controller |
| flow/ | the controller's OpenROAD flow settings and constraints |
| benches/ | ngspice testbenches, the model's block runs, the Icarus testbench of the controller, the whole-macro patterns and their generated pin sources, the crossings and margin200 configurations |
| scripts/ | table and pattern generators and the measurements of the testbenches |
| tables/ | gm/ID, threshold and delay tables, generated by scripts/tables.py |
| signoff/ | the locked limits, both configurations and the pending list |
| doc/ | the datasheet and its plots, block ports and wire loads, the design review, the model, the controller, the crossings, the 200-seed margin, design notes, pictures of the drawn cells |
| tests/ | pytest for every measurement the project writes, its cases and the planted faults |
