Self-test controller in the OpenROAD flow
=========================================

What failed
   * The first SDC allowed mem_clk to reach the macro 5 ns after clk. The
     routed controller missed it by 0.31 ns at the slow corner (ss, 1.28 V,
     -40 C): 2.0 ns of clock tree, 2.5 ns from the dfxtp clock to Q and
     0.6 ns in the port buffer.
   * The first controller held the element as a binary count and decoded the
     direction and the end address from it on every operation. Setup was met
     by only 1.29 ns at the slow corner, on a path of seven gates with a
     6.0 ns or4_4 in it.
   * Every output to the macro broke its 0.5 ns transition limit at the slow
     corner, with edges of 0.70 to 1.21 ns, and the flow left them so.

Cause
   * At 1.28 V and -40 C the hd cells are slow (2.5 ns from clock to Q in a
     dfxtp, 6.0 ns through an or4_4 with its load), and the budget was set
     before any run.
   * The platform's port buffer is clkdlybuf4s50_1, and the flow resizes only
     to cells of the same footprint (MATCH_CELL_FOOTPRINT), so repair_design
     found the 23 violations and fixed none.

Fix
   * The budget is 10 ns. The macro's pins are timed against a rise anywhere
     from 0 to 10 ns after clk, and the 40 ns windows leave room for it.
   * The element is one-hot, the direction is a register set when the element
     changes, and the address is an up and down counter that holds where the
     direction turns. The slow corner's setup slack went to 3.40 ns, with the
     worst path now on mem_clk's own port.
   * BUFFER_PORTS_ARGS puts buf_4 at the ports. The final report then shows no
     slew violation.
