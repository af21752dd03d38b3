.subckt rbl_precharge RBL PCH_B PCH VDD

* restores RBL from RBL0 to VDD - 20 mV in about 1.5 ns at ss and sf, and adds
* about 1.5 fF
xp RBL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58


* INJECTION DUMMY
* As PCH_B rises, the precharge device's channel and overlap push about 1 fC onto
* a floating RBL, which left a 1 up to 23 mV above VDD at the sense instant. A
* device with source and drain on RBL takes the charge back as PCH falls. Half
* the width left 4 mV at ff, so it is a little wider.
xd RBL PCH RBL VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends
