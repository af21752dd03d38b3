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

The figures below come from `.ci/run` on a clean clone of revision 53f2a07
(2026-12-23) with an empty HOME, which ran `make check` with `signoff run
signoff/sram16x16.toml -j 4` beside `signoff run signoff/sense_core.toml -j 3`
and ended both configurations with `SIGNOFF PASS`. The clone lay outside the
folder that holds the shared lock, so its lock check was not applicable; the
lock check of both configurations passed in the working tree of the same
revision (`signoff run --only lock`). Every whole-macro figure includes the
drawn sense slice and VREF replica, extracted; the offset rows simulate the
extracted slice, and the leakage row the array alone. The model rows compare
the real-number model, whose parameters come from block runs with the
extracted sense core, with a whole-macro read. The controller rows come from
Icarus and from the routed controller. signoff's own table calls the
transistor figures "schematic", because the configuration is of kind models
and most blocks are not drawn. The worst corner is given, and the range over
the corners where the row has more than one.

| Row | Limit | Worst | Corner | Over the corners | Netlist | Status |
|---|---|---|---|---|---|---|
| checkerboard_errors | at most 0 bits | 0 | all five | 0 | extracted core | met |
| operation_errors_typical | at most 0 bits | 0 | tt |  | extracted core | met |
| access_time | at most 10 ns | 5.80 ns | ss |  | extracted core | met |
| rbl_margin_0 | at least 60 mV | 384.1 mV | ff | 384.1 to 551.7 mV | extracted core | met |
| rbl_margin_1 | at least 60 mV | 219.4 mV | fs | 219.4 to 433.6 mV | extracted core | met |
| sa_offset_sigma | at most 10 mV | 5.29 mV | ss, 40 samples | 4.87 to 5.29 mV | extracted slice | met |
| vref_test_shift | 20 to 40 mV | 22.8 mV | ss | 22.8 to 32.9 mV | extracted core | met |
| disturb_column | at most 0.35 VDD | 0.0253 VDD | fs | 0.0159 to 0.0253 VDD | extracted core | met |
| disturb_row | at most 0.35 VDD | 0.00070 VDD | ff | 0.00027 to 0.00070 VDD | extracted core | met |
| supply_current | at most 150 uA | 98.2 uA | tt |  | extracted core | met |
| standby_leakage (stretch) | at most 1 nA | 0.0297 nA | ff |  | schematic array | met |
| model_access_agreement | at most 15% | 5.55% | sf | 0.24 to 5.55% | model against the whole macro | met |
| bist_failures | at most 0 | 0 |  |  | model in Icarus | met |
| bist_reset_unknowns | at most 0 outputs | 0 |  |  | controller in Icarus | met |
| bist_setup_slack | at least 0 ns | 3.26 ns | slow Liberty | 3.26 (slow), 9.24 ns (fast) | routed controller | met |
| bist_hold_slack | at least 0 ns | 0.21 ns | fast Liberty | 0.21 (fast), 2.29 ns (slow) | routed controller | met |
| bist_route_violations | at most 0 | 0 |  |  | routed controller | met |
| sa_offset_mean (project row) | -20 to 20 mV | -5.42 mV | sf, 40 samples | -5.42 to 5.25 mV | extracted slice | met |
| written_margin_0 (project row) | at least 60 mV | 383.0 mV | ff | 383.0 to 530.1 mV | extracted core | met |
| rbl1_at_vdd (project row) | at most 0 mV | -6.70 mV | ss | -20.7 to -6.70 mV | extracted core | met |
| wwl_precharge_gap (project row) | at least 1 ns | 1.64 ns | ff | 1.64 to 4.29 ns | extracted core | met |
| model_tm_shift (project row) | 20 to 40 mV | 23.1 mV | ss | 23.1 to 34.4 mV | model's read path run, extracted core | met |
| model_margin0 (project row) | at least 60 mV | 377.5 mV | ff | 377.5 to 545.0 mV | model's read path run, extracted core | met |
| path_margin_0 (project row) | at least 60 mV | 526.5 mV | fs | 526.5 (fs), 530.9 mV (ss) | read path netlist, extracted core | met |
| disturb_row_ff (project row) | at most 0.35 VDD | 0.00070 VDD | ff |  | extracted core | met |

vref_test_shift is taken in the vref testbench's read of zeros after idle
cycles. Other reads, the tester's reads of ones among them, can shift VREF
slightly less (datasheet, section Margin test mode).

Both configurations end `SIGNOFF PASS`. sense_core holds DRC by KLayout and
Magic, LVS and extraction of both cells, the offset sigma and mean at five
corners and the layout fault. The faults check of sram16x16 catches the other
three planted faults: mask_on_wde, a write driver whose mask input is wired to
WDE so that masked columns are written (disturb_row_ff); early_sae, an SAE
timer whose detector input is tied to VSS so that SAE fires as precharge ends,
before any RBL has moved (path_margin_0, 36.5 mV at ss and 36.8 mV at fs on a
scratch copy, and 24 wrong bits in the model's read path at ss, the model
note); and bist_direction, a controller that sets its address direction from
the element it leaves (bist_failures). open_tail, a sense slice layout
without the contact on its tail drain, fails LVS in sense_core.
signoff/pending holds one open item, the CI time, below.

The slow and fast Liberty corners of the controller's flow are those of the
kit's hd library at 1.28 V, -40 C and 1.95 V, -40 C, because its slow
Liberty stops at 1.28 V, so the controller's timing below 1.28 V is not
analysed (the controller's design note).

Other figures of the same run:

| Bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| checkerboard, access time, ns | 3.33 | 5.80 | 2.27 | 5.71 | 4.66 |
| checkerboard, least time from WWL falling to precharge, ns | 2.30 | 4.29 | 1.64 | 4.27 | 3.17 |
| read_margin, margin 0, mV | 487.0 | 551.7 | 384.1 | 447.4 | 535.5 |
| read_margin, margin 1, mV | 338.8 | 241.2 | 433.6 | 324.4 | 219.4 |
| read_margin, written 0, mV | 485.9 | 509.4 | 383.0 | 431.9 | 530.1 |
| read_margin, highest RBL of a 1 less VDD, mV | -12.2 | -6.7 | -20.7 | -8.4 | -11.5 |
| read_margin, CLK to SAE, ns | 1.79 | 3.53 | 1.20 | 2.91 | 2.68 |
| vref, TM shift, mV | 28.2 | 22.8 | 32.9 | 23.1 | 24.0 |
| vref, VREF at the sense instant, mV | 846 | 828 | 863 | 745 | 845 |
| vref, VREF 100 mV fall after RVGR, ns | 0.21 | 0.52 | 0.12 | 0.40 | 0.44 |
| sa_offset (sense_core), mean of 40 samples, mV | +2.44 | +0.93 | +5.25 | -5.42 | -1.87 |
| sa_offset (sense_core), sigma of 40 samples, mV | 5.03 | 5.29 | 4.87 | 4.99 | 5.00 |
| model, access time of the model, ns | 3.19 | 5.84 | 2.21 | 5.27 | 4.56 |
| model, access time of the whole macro, ns | 3.31 | 5.83 | 2.24 | 5.58 | 4.60 |
| model, TM shift of its read path, mV | 28.5 | 23.1 | 34.4 | 23.5 | 23.9 |
| model, offset sigma of 40 slices at static inputs, mV | 3.78 | 4.11 | 3.24 | 3.48 | 3.91 |

The controller runs March C- in 641 cycles of its 50 MHz clock (12.82 us) and
flags 26 of the 28 single faults that its testbench injects into the model's
array; the two it misses are intra-word coupling faults that one data
background cannot show (the controller's design note).

Since the previous revisions the read device is 0.84/0.3, VREF is held by
HOLD from a stage before SAE, the slice returns its inputs' channel charge
through dummies in place of MIM capacitors, the SAE timer has a long detector
and three discharge devices, the TM bypass is 1.5/0.2, and every sense-instant
figure is taken at SAE through 0.1 VDD (doc/design_review.rst, rows U1 to U18).

Runs outside CI, each with the extracted core:

* `make margin200 MARGIN_JOBS=6` (2026-12-23, revision 34100f8): one
  column's read path with mismatch on every device, 200 seeds at ss, fs and
  fs at 0 C with the passives high, 40 at tt, ff and sf. No seed read a 0 or
  a 1 wrong or undecided, and the margins less the seed's own offset have a
  mean at least 7.2 times their sigma at every point (margin 0 at fs, 0 C:
  524.3 mV mean, 72.7 mV sigma, worst 290.8 mV). doc/margin200.rst gives the
  definition and the figures, doc/margin200.csv the per-seed table. The
  earlier record, with the minimum read device, failed 12 and 17 of 200 seeds
  at ss and fs.
* `make margin-split` (2026-12-23, on the earlier design): the same column
  at ss and fs with seeded threshold shifts on one group of devices at a time
  and the kit's mismatch off. The selected cell's read device gave about four
  fifths of the variance of margin 0, and the SAE timer most of that of
  margin 1, which led to the resized read device and timer ("Read margin over
  200 mismatch seeds", section "Where the spread came from").
* `make crossings CROSSING_JOBS=2` (2026-12-23, revision 34100f8): every
  block's shortest testbench at seven crossings of the operating range, fs at
  0 C with the passives high and sf at 70 C among them; every row met
  (doc/crossings.rst). One block case without a row, sense_decision's read of
  1 with VREF 60 mV below VDD, does not decide at 1.32 V and is open.
* `make setup-hold` (2026-12-22, before the core was drawn): the setup and
  hold of every input class at the five corners, in the port table below.
* `make standby` (2026-12-24, revision 5c66f6a): the whole macro in standby
  at ff, CEN high and CLK stopped low, draws 57.3 uA after a read of 0x0000
  and 43.9 uA after a read of 0xFFFF, of which the array is 7.6 nA (design
  note "Standby current of the whole macro").
* `make slice-noise` (2026-12-23, present design): the input-referred noise
  of the extracted slice at the VREF of the sense instant, a .noise estimate
  with SAE high and the latch held (doc/notes/slice-noise.rst, and the
  datasheet).

## Run time

Each whole-macro run holds 3.4 GB, and an offset sample 0.65 GB. `make check`
takes its job counts from the machine: three eighths of the cores for the
sense core, and for sram16x16 one job for every 3.4 GB of free memory beside
it, no more than the cores. `.ci/run` prints its own CPU time, user and system
of itself and every child, beside its wall time.

The CI run of revision 53f2a07 took 14,363 s of CPU (user 14,100 s, system
263 s) and 2536 s of wall time on eight cores, with sram16x16 on four jobs and
the sense core on three; two runs of `make crossings` shared the machine for
its first 25 minutes. The sram16x16 spec check took 2367 s and its faults
check 123 s, the sense core's spec check 1493 s. The wall time of each run,
from `scripts/bench_times.py`:

| Bench | Runs | Longest run, s | All runs, s |
|---|---|---|---|
| checkerboard | 5 | 1162 (ff) | 5384 |
| sa_offset (sense_core) | 200 | 39 (ss) | 4410 |
| read_margin | 5 | 201 (ss) | 909 |
| vref | 5 | 187 (sf) | 833 |
| disturb | 5 | 131 (ff) | 598 |
| alternating | 1 | 290 (tt) | 290 |
| path_margin | 2 | 29 (fs) | 56 |
| leakage | 1 | 24 (ff) | 24 |

A second clean-clone run with an empty HOME, of revision 59627b4 (the same
design and testbenches, documents only), with nothing else on the machine and
sram16x16 on six jobs, ended both configurations with `SIGNOFF PASS`, its lock
check included, in 13,383 s of CPU (user 13,100 s, system 284 s) and 1830 s
of wall time; its runs took checkerboard 5,557 s, sense core offsets 4,290 s,
read_margin 1,023 s, vref 882 s, disturb 600 s and alternating 356 s. Six
whole-macro runs beside the sense core's three left under 1 GB of memory free;
a seventh whole-macro run started beside them was killed by the kernel for
memory, so nothing should run beside `make check`.

The model command (five corners, about 200 s each), the tables, the tests,
the layout checks and the controller's flow take the rest. CI misses the
7,000 s of CPU that we aim at, and meets the 30 minutes on eight cores only
narrowly: the
checkerboard at five corners alone takes over 5,000 s. The run of the
previous revision took 29,164 s of CPU and 4654 s of wall time on the CI
machine, where each run took about twice as long as here; since then the
offset bisection takes five steps in place of nine. On two cores CI would
take about two hours. This is listed in signoff/pending, and the run-time
design note gives what was tried.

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
| `make sim` | the first command to run: it makes build/venv, then runs eight whole-macro cycles at tt (writes to neighbouring rows with inverse data, a read after a write, a write after a read, every input held only inside its stated setup and hold window) and prints bit errors and access time; on a fresh clone with an empty HOME it took 3 minutes and printed bit_errors=0 and access_ns=3.2993 (2026-12-23, revision 59627b4) |
| `make check` | the tests, the layout, and `signoff run` on both configurations in signoff/, with the sizing tables regenerated and compared beside them |
| `make venv` | build/venv with numpy, scipy, matplotlib, pytest and gdstk from PyPI; every target that runs Python makes it first |
| `make test` | the tests alone (`python3 -m pytest -q tests`) |
| `make layout` | build/gds/ with the sense slice and the VREF replica |
| `make pictures` | the PNGs of both cells in doc/ |
| `make bench BENCH=read_margin CORNER=ss` | one bench at one corner |
| `make setup-hold` | setup and hold of every input class on the whole macro, outside CI |
| `make crossings` | each block's shortest bench at the crossings of benches/crossings.toml, outside CI |
| `make margin200` | read margin of one column over 200 mismatch seeds at ss, fs and fs at 0 C with the passives high and 40 at tt, ff and sf, and doc/margin200.csv, outside CI (about 95 minutes on six cores) |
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
