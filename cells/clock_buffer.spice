.subckt clock_buffer CLK CLK_BUF VDD VSS

* INPUT STAGE
xn1 clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WRITE CLOCK
* The write pulse gates and 20 um of wire, some 15 fF. Low-Vt pMOS, as in
* every custom stage here whose rise is timed at ss.
xn2 CLK_BUF clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 CLK_BUF clk_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends clock_buffer
