.subckt sae_timer DBL RVGR PCH_B SAE HOLD VDD VSS

* DUMMY BITLINE
* Loaded as an RBL: the wire, a slice's input gate and its RBL dummy, both held
* in inversion as they are while the bitlines develop.
cdbl DBL VSS 9f ; 48 um of column and 12 um to the detector
xslice_input VSS DBL VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.3 ad=2.436 as=2.436 pd=17.38 ps=17.38
xslice_dummy VSS DBL VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.3 ad=1.218 as=1.218 pd=8.98 ps=8.98
* 3 read devices of the bitcell's MR size discharge it into RVGR. Their count
* sets the SAE delay: with 3 in place of 4, the mean of margin 0 less the offset
* at fs 0 C with the passives high rose from 459 to 501 mV over 40 seeds. The
* other 13 hold a 1, so the line carries the 16 drains of an RBL.
xmr0 DBL VDD RVGR VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr1 DBL VDD RVGR VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr2 DBL VDD RVGR VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The 13 off drains are one device of their summed width, junction area and
* perimeter, which loads the line as they do at a thirteenth of the simulation cost.
xmr_off DBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=10.92 l=0.3 ad=3.1668 as=3.1668 pd=29.38 ps=29.38

* DETECTOR
* Low-Vt pMOS (|Vt| 0.52 V at ss in the vth table) so that it turns on while
* the line is still falling. A pfet_01v8 (0.88 V) waits for the last 0.2 V.
* Both devices are long for their threshold spread, which moves the sense
* instant of every column at once: at 0.42/0.15 (Vt sigma about 62 mV) the
* sense instant spread by 77 to 94 ps over 40 seeds at ss and fs, about 55 mV of
* margin 0 on an RBL that falls 0.6 to 0.7 mV/ps. Over 40 seeds at fs 0 C with
* the passives high (margin200), margin 0 less the offset had a sigma of 106 mV
* with the short pair and four discharge devices, 100 mV at 1.26/0.45 and 4/0.7
* with four, and 77 mV with three, which fire SAE later.
xpd detect DBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd detect DBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.45 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* HOLD DRIVER
* 32 switch gates across the replicas and 70 um of wire, about 80 fF. HOLD falls
* with sae_b, a stage before SAE rises.
xph HOLD detect VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnh HOLD detect VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SET AND RESET
* SAE is set by the detector only while precharge is off, and is held by the
* keeper until PCH_B falls, because the dummy line creeps back up once RVGR rises.
xns1 sae_b detect ns VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xns2 ns PCH_B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr sae_b PCH_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KEEPER
* weak, so that set and reset both win
xpk sae_b SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnk sae_b SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAE DRIVER
* 16 slice clock inputs (tail, four resets and two MIM coupling capacitors) and
* 12.6 fF of wire, about 300 fF
xpsa SAE sae_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpsb SAE sae_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpsc SAE sae_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpsd SAE sae_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpse SAE sae_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnsa SAE sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsb SAE sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sae_timer
