.subckt decoder A0 A1 A2 A3 RWE WWE
+ RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 RSEL_B4 RSEL_B5 RSEL_B6 RSEL_B7 RSEL_B8 RSEL_B9 RSEL_B10 RSEL_B11 RSEL_B12 RSEL_B13 RSEL_B14 RSEL_B15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS

* ADDRESS COMPLEMENTS
xinv0 A0 VSS VSS VDD VDD a0_b sky130_fd_sc_hd__inv_1
xinv1 A1 VSS VSS VDD VDD a1_b sky130_fd_sc_hd__inv_1
xinv2 A2 VSS VSS VDD VDD a2_b sky130_fd_sc_hd__inv_1
xinv3 A3 VSS VSS VDD VDD a3_b sky130_fd_sc_hd__inv_1
ca0_b a0_b VSS 1.5f ; 10 um to the predecoders
ca1_b a1_b VSS 1.5f ; 10 um to the predecoders
ca2_b a2_b VSS 1.5f ; 10 um to the predecoders
ca3_b a3_b VSS 1.5f ; 10 um to the predecoders

* PREDECODERS
* and2_2 because each line fans out to eight final gates and about 48 um
* of wire, and its rise through the hvt pull-up sets the address setup at ss.
xpre_low0 a0_b a1_b VSS VSS VDD VDD low0 sky130_fd_sc_hd__and2_2
xpre_low1 A0 a1_b VSS VSS VDD VDD low1 sky130_fd_sc_hd__and2_2
xpre_low2 a0_b A1 VSS VSS VDD VDD low2 sky130_fd_sc_hd__and2_2
xpre_low3 A0 A1 VSS VSS VDD VDD low3 sky130_fd_sc_hd__and2_2
xpre_high0 a2_b a3_b VSS VSS VDD VDD high0 sky130_fd_sc_hd__and2_2
xpre_high1 A2 a3_b VSS VSS VDD VDD high1 sky130_fd_sc_hd__and2_2
xpre_high2 a2_b A3 VSS VSS VDD VDD high2 sky130_fd_sc_hd__and2_2
xpre_high3 A2 A3 VSS VSS VDD VDD high3 sky130_fd_sc_hd__and2_2

* PREDECODE WIRES
* 48 um along the final gates at 0.15 fF/um
clow0 low0 VSS 7f
clow1 low1 VSS 7f
clow2 low2 VSS 7f
clow3 low3 VSS 7f
chigh0 high0 VSS 7f
chigh1 high1 VSS 7f
chigh2 high2 VSS 7f
chigh3 high3 VSS 7f

* READ ROW GATES
* RWE on pin A, next to the output, because it arrives last. The _2 size
* halves the fall into the rd_driver predriver, which is on the access path.
xread0 RWE low0 high0 VSS VSS VDD VDD RSEL_B0 sky130_fd_sc_hd__nand3_2
xread1 RWE low1 high0 VSS VSS VDD VDD RSEL_B1 sky130_fd_sc_hd__nand3_2
xread2 RWE low2 high0 VSS VSS VDD VDD RSEL_B2 sky130_fd_sc_hd__nand3_2
xread3 RWE low3 high0 VSS VSS VDD VDD RSEL_B3 sky130_fd_sc_hd__nand3_2
xread4 RWE low0 high1 VSS VSS VDD VDD RSEL_B4 sky130_fd_sc_hd__nand3_2
xread5 RWE low1 high1 VSS VSS VDD VDD RSEL_B5 sky130_fd_sc_hd__nand3_2
xread6 RWE low2 high1 VSS VSS VDD VDD RSEL_B6 sky130_fd_sc_hd__nand3_2
xread7 RWE low3 high1 VSS VSS VDD VDD RSEL_B7 sky130_fd_sc_hd__nand3_2
xread8 RWE low0 high2 VSS VSS VDD VDD RSEL_B8 sky130_fd_sc_hd__nand3_2
xread9 RWE low1 high2 VSS VSS VDD VDD RSEL_B9 sky130_fd_sc_hd__nand3_2
xread10 RWE low2 high2 VSS VSS VDD VDD RSEL_B10 sky130_fd_sc_hd__nand3_2
xread11 RWE low3 high2 VSS VSS VDD VDD RSEL_B11 sky130_fd_sc_hd__nand3_2
xread12 RWE low0 high3 VSS VSS VDD VDD RSEL_B12 sky130_fd_sc_hd__nand3_2
xread13 RWE low1 high3 VSS VSS VDD VDD RSEL_B13 sky130_fd_sc_hd__nand3_2
xread14 RWE low2 high3 VSS VSS VDD VDD RSEL_B14 sky130_fd_sc_hd__nand3_2
xread15 RWE low3 high3 VSS VSS VDD VDD RSEL_B15 sky130_fd_sc_hd__nand3_2

* WRITE ROW GATES
* _4 size because the rise into 16 wvg_switch gates and 10.5 fF leads the
* write sequence, and hd pull-ups are slow at ss.
xwrite0 WWE low0 high0 VSS VSS VDD VDD WWL0 sky130_fd_sc_hd__and3_4
xwrite1 WWE low1 high0 VSS VSS VDD VDD WWL1 sky130_fd_sc_hd__and3_4
xwrite2 WWE low2 high0 VSS VSS VDD VDD WWL2 sky130_fd_sc_hd__and3_4
xwrite3 WWE low3 high0 VSS VSS VDD VDD WWL3 sky130_fd_sc_hd__and3_4
xwrite4 WWE low0 high1 VSS VSS VDD VDD WWL4 sky130_fd_sc_hd__and3_4
xwrite5 WWE low1 high1 VSS VSS VDD VDD WWL5 sky130_fd_sc_hd__and3_4
xwrite6 WWE low2 high1 VSS VSS VDD VDD WWL6 sky130_fd_sc_hd__and3_4
xwrite7 WWE low3 high1 VSS VSS VDD VDD WWL7 sky130_fd_sc_hd__and3_4
xwrite8 WWE low0 high2 VSS VSS VDD VDD WWL8 sky130_fd_sc_hd__and3_4
xwrite9 WWE low1 high2 VSS VSS VDD VDD WWL9 sky130_fd_sc_hd__and3_4
xwrite10 WWE low2 high2 VSS VSS VDD VDD WWL10 sky130_fd_sc_hd__and3_4
xwrite11 WWE low3 high2 VSS VSS VDD VDD WWL11 sky130_fd_sc_hd__and3_4
xwrite12 WWE low0 high3 VSS VSS VDD VDD WWL12 sky130_fd_sc_hd__and3_4
xwrite13 WWE low1 high3 VSS VSS VDD VDD WWL13 sky130_fd_sc_hd__and3_4
xwrite14 WWE low2 high3 VSS VSS VDD VDD WWL14 sky130_fd_sc_hd__and3_4
xwrite15 WWE low3 high3 VSS VSS VDD VDD WWL15 sky130_fd_sc_hd__and3_4

.ends decoder
