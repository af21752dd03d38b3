* 7T bitcell with a single-transistor read port
.subckt bitcell WBL WBLB WVG RBL RVG VDD VSS

* PULL-UPS
* L 0.5 is as long as recovery allows. At sf 0 C the device has |Vt| 1.04 V (vth
* table, W 1) and 0.58 uA/um at 1.08 V (gm/ID table), against 0.21 uA/um at L 1,
* which left QB short of 0.97 VDD for 49 ns after a write with MPR 3 sigma slow.
xmpl q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpr qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PULL-DOWNS
xmnl q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice MWL against write-through
xmnr qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WRITE DEVICES
* Minimum width, so the pull-down ratio is 2 by width and 2.6 in current at fs,
* where narrow nMOS lose most.
xmwl q WBLB WVG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwr qb WBL WVG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* READ PORT
* Its threshold sets the 0 level at the sense instant, about 3 mV for every mV
* (make margin-split), so it is sized for mismatch. The kit gives 55 mV of Vt
* sigma at 0.42/0.15 and 12 mV at 0.84/0.3, where the current is about that of
* the minimum device.
xmr RBL qb RVG VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends bitcell
