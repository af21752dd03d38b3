.subckt clock_buffer CLK CLK_BUF VDD VSS

* INPUT STAGE
xn1 clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCH AND WRITE CLOCK
* 38 latch gates, the write pulse gates and about 100 um of wire, some 90 fF.
* Low-Vt pMOS, as in every custom stage here whose rise is timed at ss.
xn2 CLK_BUF clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 CLK_BUF clk_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends clock_buffer
