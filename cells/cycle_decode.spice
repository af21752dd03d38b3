* Cycle decode from the latched CEN and WE
.subckt cycle_decode CEN_Q WE_Q WE_QB SAE ACTIVE WRITE ARM VDD VSS

* ACTIVE
* pch_driver's ACTIVE gates and wire, about 17 fF
xpa ACTIVE CEN_Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna ACTIVE CEN_Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WRITE
* NOR of CEN and the WE latch's inner node, into write_pulse, about 12 fF
xpw1 pw CEN_Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpw2 WRITE WE_QB pw VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnw1 WRITE CEN_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnw2 WRITE WE_QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ARM
* NOR3 into rwe_driver, about 10 fF. SAE drops it to end the read pulse, and
* it stays low until the next precharge resets SAE.
xpr1 pr1 CEN_Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpr2 pr2 WE_Q pr1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpr3 ARM SAE pr2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnr1 ARM CEN_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnr2 ARM WE_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnr3 ARM SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cycle_decode
