.subckt rbl_precharge RBL PCH_B VDD

* restores RBL from RBL0 to VDD - 20 mV in about 1.5 ns at ss and sf, and adds
* about 1.5 fF
xp RBL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
