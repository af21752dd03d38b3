March C- self-test controller
=============================

The controller (rtl/march_bist.sv) runs the March C- test on the macro from a
50 MHz clock and reports a single pass or fail. It drives every pin of the
macro from its own registers and takes DOUT back into a register, so it sits
beside the macro as ordinary synchronous logic. It takes no part in the
transistor testbenches or in the supply current.

Algorithm
---------

The six elements run in the order below. A 0 is the data background 0x5555
and a 1 its inverse 0xaaaa. Every write has WMASK at 0xffff, and TM is held
at 0.

.. list-table::
   :header-rows: 1

   * - Element
     - Address order
     - Operations
   * - 0
     - up
     - w0
   * - 1
     - up
     - r0, w1
   * - 2
     - up
     - r1, w0
   * - 3
     - down
     - r0, w1
   * - 4
     - down
     - r1, w0
   * - 5
     - up
     - r0

That is 10 operations a word, 160 in all. Element 0 and element 5 may run in
either order, and we run both up.

We use a checkerboard within the word rather than a solid background. Bit c
sits in column c of the array, so neighbouring bits are neighbouring columns,
the closest pairs in the layout. A write sets all 16 bits at once, and with a
solid background every neighbour would hold the same value as the bit beside
it. A short or coupling that pulls a bit toward its neighbour's value would
then never be seen. With the checkerboard every write gives neighbours
opposite values, so such a fault is read back as an error. Between words each
column still sees March C- or its complement, which finds the same faults.

Two kinds of fault within a word are missed by one background, and the
testbench lists one of each:

* a neighbour forced to the opposite of the aggressor's new value, which it
  already holds,
* any fault between bits two columns apart, which always hold the same value.

Clocking
--------

The macro is clocked at a quarter of the controller clock, 12.5 MHz, from a
register (mem_clk). A 2-bit phase counter splits each macro cycle into four
controller cycles:

.. list-table::
   :header-rows: 1

   * - Edge entering phase
     - Action
   * - 0
     - mem_clk rises
   * - 1
     -
   * - 2
     - mem_clk falls, DOUT of a read is taken into read_data, and the next
       operation is loaded into the pin registers
   * - 3
     - read_data is compared with the expected word, and fail is set on a
       difference

At the macro this gives the timing below. Every figure is a whole number of
controller cycles, less the skew between registers on one clock.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Controller
     - Macro's limit
   * - CLK high and low
     - 40 ns each
     - at least 25 ns
   * - Setup of CEN, WE, ADDR, DIN, WMASK
     - 40 ns
     - 2.0, 2.0, 8.0, 1.0, 1.0 ns
   * - Hold of every input
     - 40 ns
     - 0.3 ns
   * - DOUT taken after CLK rises
     - 40 ns
     - access at most 10 ns, old word held 1.35 ns after the next rise

The first operation is loaded on the edge that takes start, two cycles before
the first rise, so it meets the same setup as the rest.

Control and status
------------------

The reset is synchronous and active low, so the clock must run while rst_n is
low. Reset clears every register that drives an output. A reset during a run
can cut a high phase of mem_clk short, and leaves the array undefined, which
the next run overwrites in element 0.

start is sampled on every rising clk edge while the controller is idle. A run
clears done and fail, and done rises once the last read has been compared.
done and fail then hold until the next start or reset. A start held high
starts a new run right after done.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - 50 MHz clock
   * - rst_n
     - input
     - 1
     - synchronous reset, active low
   * - start
     - input
     - 1
     - starts a run when the controller is idle
   * - done
     - output
     - 1
     - the run has ended, held until the next start
   * - fail
     - output
     - 1
     - a read differed from the expected word, valid with done
   * - mem_clk
     - output
     - 1
     - macro CLK, 12.5 MHz with 40 ns high and low while running, low when idle
   * - mem_cen
     - output
     - 1
     - macro CEN, low for each of the 160 operations
   * - mem_we
     - output
     - 1
     - macro WE
   * - mem_addr
     - output
     - 4
     - macro ADDR
   * - mem_din
     - output
     - 16
     - macro DIN, the background or its inverse, also during reads
   * - mem_wmask
     - output
     - 16
     - macro WMASK, tied to 0xffff
   * - mem_tm
     - output
     - 1
     - macro TM, tied to 0
   * - mem_dout
     - input
     - 16
     - macro DOUT

Test time
---------

A run takes 160 macro cycles of 80 ns and one more controller cycle for the
last compare. done is high 641 clk cycles after the edge that takes start,
12.82 us at 50 MHz. The testbench measures this figure in each good run.

Testbench
---------

benches/march_bist_tb.sv runs the controller against the real-number model
(model/sram16x16.sv) with the model's default parameters, which are its slow
corner figures. It holds its own copy of March C-, written in the usual
notation and expanded by the testbench itself. Every rising edge of mem_clk
with CEN low is one operation, compared in order with that copy for WE, ADDR,
DIN and WMASK (the last two on writes) and for TM. The testbench counts as a
failure:

* each field that differs, an operation past the 160th, an operation after
  done, and done before the 160th operation,
* done that has not come 700 clk cycles after start, done or fail that is X
  during the run, and done or fail that does not hold after the run,
* fail with done on a good model,
* DOUT that is X, or a word other than the expected one on a good model,
  sampled 20 ns after CLK rises and again as CLK falls,
* a word of the array other than the background after a run on a good model,
* a CLK phase shorter than 25 ns, and an input that changes inside its setup
  or hold window or TM that changes while CEN is low, as measured by the
  testbench at the model's pins.

The model turns a broken input window into X on DOUT or in the array, and the
X checks above catch that independently of the testbench's own window check.

The reset test starts with clk, rst_n, start and DOUT at X (DOUT is forced at
the controller's input). The clock then starts, rst_n goes low for three
edges, and the 42 output bits are sampled once while rst_n is low and once two
cycles after it is released with start at 0. A bit that is X or Z at either
sample is counted.

Four good runs follow: two back to back, one after a reset, and one after the
fault runs, from an array those left disturbed. Each fault run resets the
controller, sets one fault and runs the test. A fault acts on the model's
array from the testbench at each falling edge of mem_clk, after the write of
that cycle and well before the next read. A stuck-at fault deposits its value,
a transition fault puts back the old value of a bit whose write would have
moved it in the faulty direction, and a coupling fault inverts or forces its
victim when its aggressor bit makes the given transition. The names give the
aggressor first (w7b1 is word 7, bit 1).

Results
-------

From ``make bist`` (``signoff sim signoff/sram16x16.toml bist``) on
2026-12-23, the controller against the model:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0
   * - reset_unknowns
     - 0
   * - test time
     - 641 cycles, 12.82 us
   * - faults flagged
     - 26 of 28

.. list-table::
   :header-rows: 1

   * - Faults
     - Injected
     - Flagged
   * - stuck-at 0 and 1, two bits
     - 4
     - 4
   * - transition up and down, three bits
     - 4
     - 4
   * - inversion across words, same bit, both transitions, both orders
     - 4
     - 4
   * - forcing across words, same bit, both values, both transitions, both orders
     - 8
     - 8
   * - forcing across words, neighbouring bits
     - 2
     - 2
   * - inversion within a word, neighbouring bits
     - 2
     - 2
   * - forcing within a word
     - 4
     - 2

The two missed are force0_up_w6b4_w6b5 (bit 5 forced to 0 when bit 4 rises,
while bit 5 is written 0) and force1_up_w6b4_w6b6 (bit 6 forced to 1 when
bit 4 rises, while bit 6 is written 1). Both follow from the background, as
described above.

Flow
----

scripts/bist_flow.py runs the stock OpenROAD flow ($FLOW_HOME) on the
controller with flow/config.mk and flow/march_bist.sdc, on sky130hd at
50 MHz. Its work folders are in $SIGNOFF_DIR under signoff, and in
build/bist_flow otherwise. The settings that differ from the platform's are:

* CORNERS = slow fast, with sky130_fd_sc_hd__ss_n40C_1v28 and
  sky130_fd_sc_hd__ff_n40C_1v95 from the PDK's hd Liberty,
* HOLD_SLACK_MARGIN = 0.1 ns,
* port buffers of buf_4 (BUFFER_PORTS_ARGS), because the platform's default
  delay cell gave edges of 0.7 to 1.2 ns at the macro's pins at the slow
  corner, above their 0.5 ns limit, and footprint matching kept the flow from
  resizing it,
* the yosys-slang front end for the SystemVerilog,
* a script after the final report (flow/corner_slack.tcl) that writes the worst
  setup and hold slack of each corner on the final database.

The hd Liberty stops at 1.28 V, so the slow corner is ss at 1.28 V and
-40 C. The controller's timing between 1.08 and 1.28 V is not analysed.

The SDC sets 5% derates, early and late, on cells and nets, and a clock
uncertainty of 0.2 ns for setup and 0.05 ns for hold. Every port delay counts
from the ideal edge at the clk port, and the clock tree's latency is part of
the register paths. The port budgets are:

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget
   * - rst_n, start (inputs), done, fail (outputs)
     - registers of the same clock outside the block, 6 ns (30% of the
       period) each way, 0 ns at least
   * - mem_clk
     - reaches the macro at most 10 ns after clk
   * - mem_cen, mem_we, mem_addr, mem_din
     - the macro's setup (2.0, 2.0, 8.0 and 1.0 ns) before the rise two
       periods after launch, and its hold (0.3 ns) after a rise up to 10 ns
       late, two periods before launch
   * - mem_dout
     - valid 10 ns plus 10 ns of mem_clk lateness after the rise, held
       1.35 ns after the next rise, taken two periods after the rise
   * - mem_wmask, mem_tm
     - tied, no path

The two-period setup and the hold against the earlier rise are multicycle
exceptions (-setup 2, -hold 3) on the macro's ports alone. They hold because
the pin registers load only on the edge where mem_clk falls and read_data only
on that edge too. The loads are 10 fF on every output and 20 fF on mem_clk,
the macro's input gates with a short wire, and the inputs are driven by
buf_2. Every output to the macro has a 0.5 ns transition limit, because the
macro's pin figures were measured with 0.2 ns edges and the 40 ns windows
absorb the difference.

From ``make bist-flow`` (``signoff sim signoff/sram16x16.toml bist_flow``) on
2026-12-23, timed by the flow's own final report on the routed controller with
the parasitics that the flow extracts:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Worst
   * - setup slack, ns
     - 3.26
     - 9.24
     - 3.26
   * - hold slack, ns
     - 2.29
     - 0.21
     - 0.21
   * - detailed routing violations
     -
     -
     - 0
   * - cells after synthesis
     -
     -
     - 209
   * - run time (one core)
     -
     -
     - 99 s

The worst setup path runs from start through two hold buffers that the flow
added for the fast corner, because start may change at the clk edge itself.
The flow's own reports of slew, capacitance and fanout show no violation.
Nothing the flow writes is committed.

Planted fault
-------------

tests/faults/bist_direction.patch sets the descending flag from the element
being left instead of the one being entered. Elements 3 and 4 then start at an
address that already ends them, and the controller reports done after 85
operations. On a copy of the project with the patch applied,
``python3 scripts/bist.py`` gave 168 failures (2026-12-23), so the row
bist_failures catches it.
