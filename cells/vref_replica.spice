.subckt vref_replica VREF RVGR PCH_B TM HOLD VDD VSS

* PRECHARGE
* The bitline's 9 fF of wire belongs to the level above, which routes it.
xpc VREF PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as in rbl_precharge

* DUMMY READ DEVICES
* The 16 off MR drains of an RBL, with their sources at VDD as on unselected rows,
* are one device of their summed width, junction area and perimeter, which loads
* VREF as they do at a sixteenth of the simulation cost.
xdummy VREF VSS VDD VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.8976 as=3.8976 pd=36.16 ps=36.16

* DIODE
* Three 1.5/0.15 devices in series with their gates on VREF, the lowest one
* bypassed unless TM is set. TM lengthens the stack by half at the same current
* density, so the step stays near 30 mV whatever the inversion level at the
* sense instant. One width for every device keeps them in one model bin, and
* 1.5 um keeps that bin clear of its 1 um edge.
xd1 VREF VREF d1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd2 held VREF d2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd3 d2 VREF RVGR VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* The bypass is longer than the stack so that it shorts the third device less
* well. At 0.15 the whole macro's shift reached 42 mV at ff once VREF was
* sampled every 20 ps, before HOLD. With HOLD in the stack, 0.25 left 17.9 mV at
* sf (CI), and 0.2 gives 22.8 (ss) to 32.9 mV (ff) over the corners (CI run
* 53f2a07) and 22.2 to 32.9 mV at the seven crossings (vref testbench, extracted
* replica, 2026-12-23).
xbypass d2 tm_b RVGR VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* HOLD
* HOLD falls just before SAE rises and stops the discharge, so that VREF stands
* still while the latches decide and their threshold is the VREF of that
* instant. The switch sits below the saturated top device, where its gate sees
* nearly VDD, and leaves only node d1 to charge from VREF once it is off.
xhold1 d1 HOLD held VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold2 d1 HOLD held VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* TM INVERTER
xtip tm_b TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtin tm_b TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
