.subckt rwe_driver CLK ARM RWE VDD VSS

* GATE
* CLK next to the output because it arrives last
xn1 rwe_b CLK mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 mid ARM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 rwe_b CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 rwe_b ARM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* OUTPUT STAGE
* 17 nand3_2 gates and 70 um of wire, about 95 fF. Low-Vt pMOS because a
* pfet_01v8 with |Vt| 0.88 V at ss (vth table) conducts only in the last
* 0.2 V of its gate's fall.
xpa RWE rwe_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb RWE rwe_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 RWE rwe_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends rwe_driver
