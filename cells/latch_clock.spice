* Input latch enable, open only while CLK is low and precharge is on
.subckt latch_clock CLK PCH_B EN EN_B VDD VSS

* EN
* NOR of CLK and PCH_B. The CLK nMOS closes the latches, so it is wide.
* 38 latch inputs and about 100 um of wire, some 55 fF.
xpc pn CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp EN PCH_B pn VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc EN CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp EN PCH_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EN_B
* 38 low-Vt input gates and the same wire, some 115 fF. Its rise ends the
* latches' last open path, so it sets the hold time.
xpb EN_B EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends latch_clock
