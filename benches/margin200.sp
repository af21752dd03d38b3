Read margins of one column less its own slice offset, with mismatch

.param sel_bit=0
.param rest_bit=0
.param other_bit=0
.param q_start=1

* Bypass as in the offset testbench. The runs take a 40 ps step limit where
* that testbench takes 20 ps: at ss without mismatch the margins less the
* offset moved by 0.6 mV at most, and a sample took 31 s of CPU against 48 s.
.option klu bypass=1

* SUPPLY
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.2
vgnd vss 0 0

* PINS
* CLK rises at 0.3 ns with a 200 ps edge through 300 ohm, as in the path testbench.
vclock clock_source 0 pwl(0 0 0.3n 0 0.5n {vdd})
rclock clock_source clk 300
cclk clk vss 3f ; 20 um from the pin to control
vtm tm_source 0 0
rtm tm_source tm 1k
ctm tm vss 10.5f ; 70 um from the pin across the replicas

* CONTROL
* The read path of the control block, with CEN and WE latched low. The input
* latches and the write pulse hold still in a read and are left out, except
* for the clock loads.
xclock clk clock vdd vss clock_buffer
cclock clock vss 3f ; 20 um
xlatch_clock clk pch_b enable enable_b vdd vss latch_clock
cenable enable vss 15f ; 100 um along the latches
cenable_b enable_b vss 15f ; 100 um along the latches
xcycle vss vss vdd sae active write arm vdd vss cycle_decode
cactive active vss 3f ; 20 um to pch_driver
cwrite write vss 3f ; 20 um to write_pulse
carm arm vss 3f ; 20 um to rwe_driver
xrwe clk arm rwe vdd vss rwe_driver
crwe rwe vss 10.5f ; 70 um from control along the read gates
xreplica_gate rwe vdd vdd vss vss vdd vdd rsel_replica sky130_fd_sc_hd__nand3_2
crsel_replica rsel_replica vss 1.5f ; 10 um to the driver
xreplica_driver rsel_replica rvgr_driver vdd vss rd_driver
* 64 um across the slices and 6 um to the driver, as an RVG
rrvgr_a rvgr_driver rvgr_middle 7.3
crvgr_a rvgr_middle vss 7f
rrvgr_b rvgr_middle rvgr 7.3
crvgr_b rvgr vss 7f
xdummy_precharge dummy_bitline pch_b pch vdd rbl_precharge
xtimer dummy_bitline rvgr pch_b sae hold vdd vss sae_timer
chold hold vss 10.5f ; 70 um from control across the replicas
xprecharge clk active vss rvgr pch_b pch vdd vss pch_driver
cpch_dummy pch vss 10.5f ; 70 um along the column precharges
cpch pch_b vss 190f ; 16 rows of 70 um and two 70 um lines along the slices
csae sae vss 12.6f ; 64 um across the slices and 20 um from control

* READ ROW GATES
* The decoder's final nand3_2 of each row, row 0 selected, with the
* predecoded lines at their levels for address 0.
xread0 rwe vdd vdd vss vss vdd vdd rsel_b0 sky130_fd_sc_hd__nand3_2
crsel0 rsel_b0 vss 1.5f ; 10 um from decoder to rd_driver
xread1 rwe vss vdd vss vss vdd vdd rsel_b1 sky130_fd_sc_hd__nand3_2
crsel1 rsel_b1 vss 1.5f ; 10 um from decoder to rd_driver
xread2 rwe vss vdd vss vss vdd vdd rsel_b2 sky130_fd_sc_hd__nand3_2
crsel2 rsel_b2 vss 1.5f ; 10 um from decoder to rd_driver
xread3 rwe vss vdd vss vss vdd vdd rsel_b3 sky130_fd_sc_hd__nand3_2
crsel3 rsel_b3 vss 1.5f ; 10 um from decoder to rd_driver
xread4 rwe vdd vss vss vss vdd vdd rsel_b4 sky130_fd_sc_hd__nand3_2
crsel4 rsel_b4 vss 1.5f ; 10 um from decoder to rd_driver
xread5 rwe vss vss vss vss vdd vdd rsel_b5 sky130_fd_sc_hd__nand3_2
crsel5 rsel_b5 vss 1.5f ; 10 um from decoder to rd_driver
xread6 rwe vss vss vss vss vdd vdd rsel_b6 sky130_fd_sc_hd__nand3_2
crsel6 rsel_b6 vss 1.5f ; 10 um from decoder to rd_driver
xread7 rwe vss vss vss vss vdd vdd rsel_b7 sky130_fd_sc_hd__nand3_2
crsel7 rsel_b7 vss 1.5f ; 10 um from decoder to rd_driver
xread8 rwe vdd vss vss vss vdd vdd rsel_b8 sky130_fd_sc_hd__nand3_2
crsel8 rsel_b8 vss 1.5f ; 10 um from decoder to rd_driver
xread9 rwe vss vss vss vss vdd vdd rsel_b9 sky130_fd_sc_hd__nand3_2
crsel9 rsel_b9 vss 1.5f ; 10 um from decoder to rd_driver
xread10 rwe vss vss vss vss vdd vdd rsel_b10 sky130_fd_sc_hd__nand3_2
crsel10 rsel_b10 vss 1.5f ; 10 um from decoder to rd_driver
xread11 rwe vss vss vss vss vdd vdd rsel_b11 sky130_fd_sc_hd__nand3_2
crsel11 rsel_b11 vss 1.5f ; 10 um from decoder to rd_driver
xread12 rwe vdd vss vss vss vdd vdd rsel_b12 sky130_fd_sc_hd__nand3_2
crsel12 rsel_b12 vss 1.5f ; 10 um from decoder to rd_driver
xread13 rwe vss vss vss vss vdd vdd rsel_b13 sky130_fd_sc_hd__nand3_2
crsel13 rsel_b13 vss 1.5f ; 10 um from decoder to rd_driver
xread14 rwe vss vss vss vss vdd vdd rsel_b14 sky130_fd_sc_hd__nand3_2
crsel14 rsel_b14 vss 1.5f ; 10 um from decoder to rd_driver
xread15 rwe vss vss vss vss vdd vdd rsel_b15 sky130_fd_sc_hd__nand3_2
crsel15 rsel_b15 vss 1.5f ; 10 um from decoder to rd_driver

* ROW DRIVERS AND ROW WIRES
* RVG is 64 um of met2 and 6 um to the driver, as two segments with columns
* 0 to 7 on the near node.
xrd0 rsel_b0 rvg0 vdd vss rd_driver
rrvg0a rvg0 rvg0a 7.3
crvg0a rvg0a vss 7f
rrvg0b rvg0a rvg0b 7.3
crvg0b rvg0b vss 7f
xrd1 rsel_b1 rvg1 vdd vss rd_driver
rrvg1a rvg1 rvg1a 7.3
crvg1a rvg1a vss 7f
rrvg1b rvg1a rvg1b 7.3
crvg1b rvg1b vss 7f
xrd2 rsel_b2 rvg2 vdd vss rd_driver
rrvg2a rvg2 rvg2a 7.3
crvg2a rvg2a vss 7f
rrvg2b rvg2a rvg2b 7.3
crvg2b rvg2b vss 7f
xrd3 rsel_b3 rvg3 vdd vss rd_driver
rrvg3a rvg3 rvg3a 7.3
crvg3a rvg3a vss 7f
rrvg3b rvg3a rvg3b 7.3
crvg3b rvg3b vss 7f
xrd4 rsel_b4 rvg4 vdd vss rd_driver
rrvg4a rvg4 rvg4a 7.3
crvg4a rvg4a vss 7f
rrvg4b rvg4a rvg4b 7.3
crvg4b rvg4b vss 7f
xrd5 rsel_b5 rvg5 vdd vss rd_driver
rrvg5a rvg5 rvg5a 7.3
crvg5a rvg5a vss 7f
rrvg5b rvg5a rvg5b 7.3
crvg5b rvg5b vss 7f
xrd6 rsel_b6 rvg6 vdd vss rd_driver
rrvg6a rvg6 rvg6a 7.3
crvg6a rvg6a vss 7f
rrvg6b rvg6a rvg6b 7.3
crvg6b rvg6b vss 7f
xrd7 rsel_b7 rvg7 vdd vss rd_driver
rrvg7a rvg7 rvg7a 7.3
crvg7a rvg7a vss 7f
rrvg7b rvg7a rvg7b 7.3
crvg7b rvg7b vss 7f
xrd8 rsel_b8 rvg8 vdd vss rd_driver
rrvg8a rvg8 rvg8a 7.3
crvg8a rvg8a vss 7f
rrvg8b rvg8a rvg8b 7.3
crvg8b rvg8b vss 7f
xrd9 rsel_b9 rvg9 vdd vss rd_driver
rrvg9a rvg9 rvg9a 7.3
crvg9a rvg9a vss 7f
rrvg9b rvg9a rvg9b 7.3
crvg9b rvg9b vss 7f
xrd10 rsel_b10 rvg10 vdd vss rd_driver
rrvg10a rvg10 rvg10a 7.3
crvg10a rvg10a vss 7f
rrvg10b rvg10a rvg10b 7.3
crvg10b rvg10b vss 7f
xrd11 rsel_b11 rvg11 vdd vss rd_driver
rrvg11a rvg11 rvg11a 7.3
crvg11a rvg11a vss 7f
rrvg11b rvg11a rvg11b 7.3
crvg11b rvg11b vss 7f
xrd12 rsel_b12 rvg12 vdd vss rd_driver
rrvg12a rvg12 rvg12a 7.3
crvg12a rvg12a vss 7f
rrvg12b rvg12a rvg12b 7.3
crvg12b rvg12b vss 7f
xrd13 rsel_b13 rvg13 vdd vss rd_driver
rrvg13a rvg13 rvg13a 7.3
crvg13a rvg13a vss 7f
rrvg13b rvg13a rvg13b 7.3
crvg13b rvg13b vss 7f
xrd14 rsel_b14 rvg14 vdd vss rd_driver
rrvg14a rvg14 rvg14a 7.3
crvg14a rvg14a vss 7f
rrvg14b rvg14a rvg14b 7.3
crvg14b rvg14b vss 7f
xrd15 rsel_b15 rvg15 vdd vss rd_driver
rrvg15a rvg15 rvg15a 7.3
crvg15a rvg15a vss 7f
rrvg15b rvg15a rvg15b 7.3
crvg15b rvg15b vss 7f

* COLUMN UNDER TEST
* Column 15, at the far end of every RVG. Write bitlines and write lines are
* held low by their drivers in a read. RBL reaches the level source only in
* the offset search.
crbl15 rbl15 vss 9f ; 48 um of array and 12 um to the slice
xpc15 rbl15 pch_b pch vdd rbl_precharge
vlevel level_s 0 0
rfight level_s rbl15 1e12
xr0c15 vss vss wvg0 rbl15 rvg0b vdd vss bitcell
xwvg0 wvg0 pch_b vss vdd vss wvg_switch
xr1c15 vss vss wvg1 rbl15 rvg1b vdd vss bitcell
xwvg1 wvg1 pch_b vss vdd vss wvg_switch
xr2c15 vss vss wvg2 rbl15 rvg2b vdd vss bitcell
xwvg2 wvg2 pch_b vss vdd vss wvg_switch
xr3c15 vss vss wvg3 rbl15 rvg3b vdd vss bitcell
xwvg3 wvg3 pch_b vss vdd vss wvg_switch
xr4c15 vss vss wvg4 rbl15 rvg4b vdd vss bitcell
xwvg4 wvg4 pch_b vss vdd vss wvg_switch
xr5c15 vss vss wvg5 rbl15 rvg5b vdd vss bitcell
xwvg5 wvg5 pch_b vss vdd vss wvg_switch
xr6c15 vss vss wvg6 rbl15 rvg6b vdd vss bitcell
xwvg6 wvg6 pch_b vss vdd vss wvg_switch
xr7c15 vss vss wvg7 rbl15 rvg7b vdd vss bitcell
xwvg7 wvg7 pch_b vss vdd vss wvg_switch
xr8c15 vss vss wvg8 rbl15 rvg8b vdd vss bitcell
xwvg8 wvg8 pch_b vss vdd vss wvg_switch
xr9c15 vss vss wvg9 rbl15 rvg9b vdd vss bitcell
xwvg9 wvg9 pch_b vss vdd vss wvg_switch
xr10c15 vss vss wvg10 rbl15 rvg10b vdd vss bitcell
xwvg10 wvg10 pch_b vss vdd vss wvg_switch
xr11c15 vss vss wvg11 rbl15 rvg11b vdd vss bitcell
xwvg11 wvg11 pch_b vss vdd vss wvg_switch
xr12c15 vss vss wvg12 rbl15 rvg12b vdd vss bitcell
xwvg12 wvg12 pch_b vss vdd vss wvg_switch
xr13c15 vss vss wvg13 rbl15 rvg13b vdd vss bitcell
xwvg13 wvg13 pch_b vss vdd vss wvg_switch
xr14c15 vss vss wvg14 rbl15 rvg14b vdd vss bitcell
xwvg14 wvg14 pch_b vss vdd vss wvg_switch
xr15c15 vss vss wvg15 rbl15 rvg15b vdd vss bitcell
xwvg15 wvg15 pch_b vss vdd vss wvg_switch
.ic v(xr0c15.q)={sel_bit*vdd} v(xr0c15.qb)={(1-sel_bit)*vdd}
.ic v(xr1c15.q)={rest_bit*vdd} v(xr1c15.qb)={(1-rest_bit)*vdd}
.ic v(xr2c15.q)={rest_bit*vdd} v(xr2c15.qb)={(1-rest_bit)*vdd}
.ic v(xr3c15.q)={rest_bit*vdd} v(xr3c15.qb)={(1-rest_bit)*vdd}
.ic v(xr4c15.q)={rest_bit*vdd} v(xr4c15.qb)={(1-rest_bit)*vdd}
.ic v(xr5c15.q)={rest_bit*vdd} v(xr5c15.qb)={(1-rest_bit)*vdd}
.ic v(xr6c15.q)={rest_bit*vdd} v(xr6c15.qb)={(1-rest_bit)*vdd}
.ic v(xr7c15.q)={rest_bit*vdd} v(xr7c15.qb)={(1-rest_bit)*vdd}
.ic v(xr8c15.q)={rest_bit*vdd} v(xr8c15.qb)={(1-rest_bit)*vdd}
.ic v(xr9c15.q)={rest_bit*vdd} v(xr9c15.qb)={(1-rest_bit)*vdd}
.ic v(xr10c15.q)={rest_bit*vdd} v(xr10c15.qb)={(1-rest_bit)*vdd}
.ic v(xr11c15.q)={rest_bit*vdd} v(xr11c15.qb)={(1-rest_bit)*vdd}
.ic v(xr12c15.q)={rest_bit*vdd} v(xr12c15.qb)={(1-rest_bit)*vdd}
.ic v(xr13c15.q)={rest_bit*vdd} v(xr13c15.qb)={(1-rest_bit)*vdd}
.ic v(xr14c15.q)={rest_bit*vdd} v(xr14c15.qb)={(1-rest_bit)*vdd}
.ic v(xr15c15.q)={rest_bit*vdd} v(xr15c15.qb)={(1-rest_bit)*vdd}

* OTHER COLUMNS
* Their read ports load every RVG as the array does, and their RBLs drive the
* other 15 slices. The storage nodes of their cells are held at the level of
* the stored bit.
vstored qb_other 0 {(1-other_bit)*vdd}
crbl0 rbl0 vss 9f ; 48 um of array and 12 um to the slice
xpc0 rbl0 pch_b pch vdd rbl_precharge
xm0c0 rbl0 qb_other rvg0a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c0 rbl0 qb_other rvg1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c0 rbl0 qb_other rvg2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c0 rbl0 qb_other rvg3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c0 rbl0 qb_other rvg4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c0 rbl0 qb_other rvg5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c0 rbl0 qb_other rvg6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c0 rbl0 qb_other rvg7a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c0 rbl0 qb_other rvg8a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c0 rbl0 qb_other rvg9a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c0 rbl0 qb_other rvg10a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c0 rbl0 qb_other rvg11a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c0 rbl0 qb_other rvg12a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c0 rbl0 qb_other rvg13a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c0 rbl0 qb_other rvg14a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c0 rbl0 qb_other rvg15a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl1 rbl1 vss 9f ; 48 um of array and 12 um to the slice
xpc1 rbl1 pch_b pch vdd rbl_precharge
xm0c1 rbl1 qb_other rvg0a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c1 rbl1 qb_other rvg1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c1 rbl1 qb_other rvg2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c1 rbl1 qb_other rvg3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c1 rbl1 qb_other rvg4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c1 rbl1 qb_other rvg5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c1 rbl1 qb_other rvg6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c1 rbl1 qb_other rvg7a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c1 rbl1 qb_other rvg8a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c1 rbl1 qb_other rvg9a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c1 rbl1 qb_other rvg10a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c1 rbl1 qb_other rvg11a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c1 rbl1 qb_other rvg12a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c1 rbl1 qb_other rvg13a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c1 rbl1 qb_other rvg14a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c1 rbl1 qb_other rvg15a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl2 rbl2 vss 9f ; 48 um of array and 12 um to the slice
xpc2 rbl2 pch_b pch vdd rbl_precharge
xm0c2 rbl2 qb_other rvg0a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c2 rbl2 qb_other rvg1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c2 rbl2 qb_other rvg2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c2 rbl2 qb_other rvg3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c2 rbl2 qb_other rvg4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c2 rbl2 qb_other rvg5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c2 rbl2 qb_other rvg6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c2 rbl2 qb_other rvg7a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c2 rbl2 qb_other rvg8a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c2 rbl2 qb_other rvg9a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c2 rbl2 qb_other rvg10a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c2 rbl2 qb_other rvg11a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c2 rbl2 qb_other rvg12a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c2 rbl2 qb_other rvg13a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c2 rbl2 qb_other rvg14a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c2 rbl2 qb_other rvg15a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl3 rbl3 vss 9f ; 48 um of array and 12 um to the slice
xpc3 rbl3 pch_b pch vdd rbl_precharge
xm0c3 rbl3 qb_other rvg0a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c3 rbl3 qb_other rvg1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c3 rbl3 qb_other rvg2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c3 rbl3 qb_other rvg3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c3 rbl3 qb_other rvg4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c3 rbl3 qb_other rvg5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c3 rbl3 qb_other rvg6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c3 rbl3 qb_other rvg7a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c3 rbl3 qb_other rvg8a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c3 rbl3 qb_other rvg9a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c3 rbl3 qb_other rvg10a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c3 rbl3 qb_other rvg11a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c3 rbl3 qb_other rvg12a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c3 rbl3 qb_other rvg13a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c3 rbl3 qb_other rvg14a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c3 rbl3 qb_other rvg15a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl4 rbl4 vss 9f ; 48 um of array and 12 um to the slice
xpc4 rbl4 pch_b pch vdd rbl_precharge
xm0c4 rbl4 qb_other rvg0a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c4 rbl4 qb_other rvg1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c4 rbl4 qb_other rvg2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c4 rbl4 qb_other rvg3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c4 rbl4 qb_other rvg4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c4 rbl4 qb_other rvg5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c4 rbl4 qb_other rvg6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c4 rbl4 qb_other rvg7a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c4 rbl4 qb_other rvg8a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c4 rbl4 qb_other rvg9a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c4 rbl4 qb_other rvg10a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c4 rbl4 qb_other rvg11a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c4 rbl4 qb_other rvg12a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c4 rbl4 qb_other rvg13a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c4 rbl4 qb_other rvg14a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c4 rbl4 qb_other rvg15a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl5 rbl5 vss 9f ; 48 um of array and 12 um to the slice
xpc5 rbl5 pch_b pch vdd rbl_precharge
xm0c5 rbl5 qb_other rvg0a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c5 rbl5 qb_other rvg1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c5 rbl5 qb_other rvg2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c5 rbl5 qb_other rvg3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c5 rbl5 qb_other rvg4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c5 rbl5 qb_other rvg5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c5 rbl5 qb_other rvg6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c5 rbl5 qb_other rvg7a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c5 rbl5 qb_other rvg8a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c5 rbl5 qb_other rvg9a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c5 rbl5 qb_other rvg10a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c5 rbl5 qb_other rvg11a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c5 rbl5 qb_other rvg12a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c5 rbl5 qb_other rvg13a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c5 rbl5 qb_other rvg14a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c5 rbl5 qb_other rvg15a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl6 rbl6 vss 9f ; 48 um of array and 12 um to the slice
xpc6 rbl6 pch_b pch vdd rbl_precharge
xm0c6 rbl6 qb_other rvg0a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c6 rbl6 qb_other rvg1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c6 rbl6 qb_other rvg2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c6 rbl6 qb_other rvg3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c6 rbl6 qb_other rvg4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c6 rbl6 qb_other rvg5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c6 rbl6 qb_other rvg6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c6 rbl6 qb_other rvg7a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c6 rbl6 qb_other rvg8a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c6 rbl6 qb_other rvg9a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c6 rbl6 qb_other rvg10a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c6 rbl6 qb_other rvg11a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c6 rbl6 qb_other rvg12a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c6 rbl6 qb_other rvg13a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c6 rbl6 qb_other rvg14a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c6 rbl6 qb_other rvg15a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl7 rbl7 vss 9f ; 48 um of array and 12 um to the slice
xpc7 rbl7 pch_b pch vdd rbl_precharge
xm0c7 rbl7 qb_other rvg0a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c7 rbl7 qb_other rvg1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c7 rbl7 qb_other rvg2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c7 rbl7 qb_other rvg3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c7 rbl7 qb_other rvg4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c7 rbl7 qb_other rvg5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c7 rbl7 qb_other rvg6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c7 rbl7 qb_other rvg7a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c7 rbl7 qb_other rvg8a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c7 rbl7 qb_other rvg9a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c7 rbl7 qb_other rvg10a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c7 rbl7 qb_other rvg11a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c7 rbl7 qb_other rvg12a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c7 rbl7 qb_other rvg13a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c7 rbl7 qb_other rvg14a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c7 rbl7 qb_other rvg15a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl8 rbl8 vss 9f ; 48 um of array and 12 um to the slice
xpc8 rbl8 pch_b pch vdd rbl_precharge
xm0c8 rbl8 qb_other rvg0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c8 rbl8 qb_other rvg1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c8 rbl8 qb_other rvg2b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c8 rbl8 qb_other rvg3b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c8 rbl8 qb_other rvg4b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c8 rbl8 qb_other rvg5b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c8 rbl8 qb_other rvg6b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c8 rbl8 qb_other rvg7b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c8 rbl8 qb_other rvg8b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c8 rbl8 qb_other rvg9b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c8 rbl8 qb_other rvg10b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c8 rbl8 qb_other rvg11b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c8 rbl8 qb_other rvg12b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c8 rbl8 qb_other rvg13b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c8 rbl8 qb_other rvg14b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c8 rbl8 qb_other rvg15b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl9 rbl9 vss 9f ; 48 um of array and 12 um to the slice
xpc9 rbl9 pch_b pch vdd rbl_precharge
xm0c9 rbl9 qb_other rvg0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c9 rbl9 qb_other rvg1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c9 rbl9 qb_other rvg2b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c9 rbl9 qb_other rvg3b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c9 rbl9 qb_other rvg4b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c9 rbl9 qb_other rvg5b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c9 rbl9 qb_other rvg6b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c9 rbl9 qb_other rvg7b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c9 rbl9 qb_other rvg8b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c9 rbl9 qb_other rvg9b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c9 rbl9 qb_other rvg10b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c9 rbl9 qb_other rvg11b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c9 rbl9 qb_other rvg12b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c9 rbl9 qb_other rvg13b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c9 rbl9 qb_other rvg14b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c9 rbl9 qb_other rvg15b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl10 rbl10 vss 9f ; 48 um of array and 12 um to the slice
xpc10 rbl10 pch_b pch vdd rbl_precharge
xm0c10 rbl10 qb_other rvg0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c10 rbl10 qb_other rvg1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c10 rbl10 qb_other rvg2b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c10 rbl10 qb_other rvg3b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c10 rbl10 qb_other rvg4b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c10 rbl10 qb_other rvg5b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c10 rbl10 qb_other rvg6b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c10 rbl10 qb_other rvg7b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c10 rbl10 qb_other rvg8b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c10 rbl10 qb_other rvg9b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c10 rbl10 qb_other rvg10b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c10 rbl10 qb_other rvg11b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c10 rbl10 qb_other rvg12b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c10 rbl10 qb_other rvg13b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c10 rbl10 qb_other rvg14b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c10 rbl10 qb_other rvg15b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl11 rbl11 vss 9f ; 48 um of array and 12 um to the slice
xpc11 rbl11 pch_b pch vdd rbl_precharge
xm0c11 rbl11 qb_other rvg0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c11 rbl11 qb_other rvg1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c11 rbl11 qb_other rvg2b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c11 rbl11 qb_other rvg3b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c11 rbl11 qb_other rvg4b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c11 rbl11 qb_other rvg5b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c11 rbl11 qb_other rvg6b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c11 rbl11 qb_other rvg7b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c11 rbl11 qb_other rvg8b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c11 rbl11 qb_other rvg9b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c11 rbl11 qb_other rvg10b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c11 rbl11 qb_other rvg11b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c11 rbl11 qb_other rvg12b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c11 rbl11 qb_other rvg13b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c11 rbl11 qb_other rvg14b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c11 rbl11 qb_other rvg15b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl12 rbl12 vss 9f ; 48 um of array and 12 um to the slice
xpc12 rbl12 pch_b pch vdd rbl_precharge
xm0c12 rbl12 qb_other rvg0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c12 rbl12 qb_other rvg1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c12 rbl12 qb_other rvg2b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c12 rbl12 qb_other rvg3b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c12 rbl12 qb_other rvg4b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c12 rbl12 qb_other rvg5b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c12 rbl12 qb_other rvg6b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c12 rbl12 qb_other rvg7b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c12 rbl12 qb_other rvg8b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c12 rbl12 qb_other rvg9b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c12 rbl12 qb_other rvg10b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c12 rbl12 qb_other rvg11b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c12 rbl12 qb_other rvg12b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c12 rbl12 qb_other rvg13b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c12 rbl12 qb_other rvg14b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c12 rbl12 qb_other rvg15b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl13 rbl13 vss 9f ; 48 um of array and 12 um to the slice
xpc13 rbl13 pch_b pch vdd rbl_precharge
xm0c13 rbl13 qb_other rvg0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c13 rbl13 qb_other rvg1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c13 rbl13 qb_other rvg2b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c13 rbl13 qb_other rvg3b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c13 rbl13 qb_other rvg4b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c13 rbl13 qb_other rvg5b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c13 rbl13 qb_other rvg6b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c13 rbl13 qb_other rvg7b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c13 rbl13 qb_other rvg8b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c13 rbl13 qb_other rvg9b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c13 rbl13 qb_other rvg10b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c13 rbl13 qb_other rvg11b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c13 rbl13 qb_other rvg12b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c13 rbl13 qb_other rvg13b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c13 rbl13 qb_other rvg14b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c13 rbl13 qb_other rvg15b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl14 rbl14 vss 9f ; 48 um of array and 12 um to the slice
xpc14 rbl14 pch_b pch vdd rbl_precharge
xm0c14 rbl14 qb_other rvg0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1c14 rbl14 qb_other rvg1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c14 rbl14 qb_other rvg2b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3c14 rbl14 qb_other rvg3b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4c14 rbl14 qb_other rvg4b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5c14 rbl14 qb_other rvg5b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6c14 rbl14 qb_other rvg6b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7c14 rbl14 qb_other rvg7b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8c14 rbl14 qb_other rvg8b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm9c14 rbl14 qb_other rvg9b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10c14 rbl14 qb_other rvg10b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11c14 rbl14 qb_other rvg11b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12c14 rbl14 qb_other rvg12b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13c14 rbl14 qb_other rvg13b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm14c14 rbl14 qb_other rvg14b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15c14 rbl14 qb_other rvg15b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REPLICAS
xrep0 vref rvgr pch_b tm hold vdd vss vref_replica
xrep1 vref rvgr pch_b tm hold vdd vss vref_replica
xrep2 vref rvgr pch_b tm hold vdd vss vref_replica
xrep3 vref rvgr pch_b tm hold vdd vss vref_replica
xrep4 vref rvgr pch_b tm hold vdd vss vref_replica
xrep5 vref rvgr pch_b tm hold vdd vss vref_replica
xrep6 vref rvgr pch_b tm hold vdd vss vref_replica
xrep7 vref rvgr pch_b tm hold vdd vss vref_replica
xrep8 vref rvgr pch_b tm hold vdd vss vref_replica
xrep9 vref rvgr pch_b tm hold vdd vss vref_replica
xrep10 vref rvgr pch_b tm hold vdd vss vref_replica
xrep11 vref rvgr pch_b tm hold vdd vss vref_replica
xrep12 vref rvgr pch_b tm hold vdd vss vref_replica
xrep13 vref rvgr pch_b tm hold vdd vss vref_replica
xrep14 vref rvgr pch_b tm hold vdd vss vref_replica
xrep15 vref rvgr pch_b tm hold vdd vss vref_replica
cbitlines vref vss 144f ; 16 replica bitlines, each 48 um of array and 12 um to its slice
cvref vref vss 10f ; 64 um across the slices

* SENSE SLICES
* 30 um to the macro edge and 20 fF of user routing on every DOUT, and a
* buf_2 on the one under test
xsa0 rbl0 vref sae dout0 vdd vss sense_slice
xsa1 rbl1 vref sae dout1 vdd vss sense_slice
xsa2 rbl2 vref sae dout2 vdd vss sense_slice
xsa3 rbl3 vref sae dout3 vdd vss sense_slice
xsa4 rbl4 vref sae dout4 vdd vss sense_slice
xsa5 rbl5 vref sae dout5 vdd vss sense_slice
xsa6 rbl6 vref sae dout6 vdd vss sense_slice
xsa7 rbl7 vref sae dout7 vdd vss sense_slice
xsa8 rbl8 vref sae dout8 vdd vss sense_slice
xsa9 rbl9 vref sae dout9 vdd vss sense_slice
xsa10 rbl10 vref sae dout10 vdd vss sense_slice
xsa11 rbl11 vref sae dout11 vdd vss sense_slice
xsa12 rbl12 vref sae dout12 vdd vss sense_slice
xsa13 rbl13 vref sae dout13 vdd vss sense_slice
xsa14 rbl14 vref sae dout14 vdd vss sense_slice
xsa15 rbl15 vref sae dout15 vdd vss sense_slice
cdout0 dout0 vss 24.5f
cdout1 dout1 vss 24.5f
cdout2 dout2 vss 24.5f
cdout3 dout3 vss 24.5f
cdout4 dout4 vss 24.5f
cdout5 dout5 vss 24.5f
cdout6 dout6 vss 24.5f
cdout7 dout7 vss 24.5f
cdout8 dout8 vss 24.5f
cdout9 dout9 vss 24.5f
cdout10 dout10 vss 24.5f
cdout11 dout11 vss 24.5f
cdout12 dout12 vss 24.5f
cdout13 dout13 vss 24.5f
cdout14 dout14 vss 24.5f
cdout15 dout15 vss 24.5f
xbuf dout15 vss vss vdd vdd dbuf sky130_fd_sc_hd__buf_2
.ic v(xsa0.q)={q_start*vdd} v(xsa0.qb)={(1-q_start)*vdd}
.ic v(xsa1.q)={q_start*vdd} v(xsa1.qb)={(1-q_start)*vdd}
.ic v(xsa2.q)={q_start*vdd} v(xsa2.qb)={(1-q_start)*vdd}
.ic v(xsa3.q)={q_start*vdd} v(xsa3.qb)={(1-q_start)*vdd}
.ic v(xsa4.q)={q_start*vdd} v(xsa4.qb)={(1-q_start)*vdd}
.ic v(xsa5.q)={q_start*vdd} v(xsa5.qb)={(1-q_start)*vdd}
.ic v(xsa6.q)={q_start*vdd} v(xsa6.qb)={(1-q_start)*vdd}
.ic v(xsa7.q)={q_start*vdd} v(xsa7.qb)={(1-q_start)*vdd}
.ic v(xsa8.q)={q_start*vdd} v(xsa8.qb)={(1-q_start)*vdd}
.ic v(xsa9.q)={q_start*vdd} v(xsa9.qb)={(1-q_start)*vdd}
.ic v(xsa10.q)={q_start*vdd} v(xsa10.qb)={(1-q_start)*vdd}
.ic v(xsa11.q)={q_start*vdd} v(xsa11.qb)={(1-q_start)*vdd}
.ic v(xsa12.q)={q_start*vdd} v(xsa12.qb)={(1-q_start)*vdd}
.ic v(xsa13.q)={q_start*vdd} v(xsa13.qb)={(1-q_start)*vdd}
.ic v(xsa14.q)={q_start*vdd} v(xsa14.qb)={(1-q_start)*vdd}
.ic v(xsa15.q)={q_start*vdd} v(xsa15.qb)={(1-q_start)*vdd}

* FIGHT OF A COLUMN READING 0
* As in the offset testbench, the fight resistance that the level source
* drives RBL through is measured on a column of its own, selected cell at 0
* and RVG at VSS.
* Its selected read port has its gate on VDD, the level of a stored 0, because
* a bitcell there can settle at the other state in the operating point.
iprobe vss fight 0
cfight fight vss 9f ; 48 um of array and 12 um to the slice
xfight_selected fight vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row1 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row2 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row3 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row4 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row5 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row6 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row7 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row8 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row9 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row10 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row11 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row12 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row13 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row14 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfight_row15 fight vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PRECHARGE STATE
* Guesses for the operating point of every run, in which CLK is low and
* precharge is on. They cut its iterations from about 380 to 60.
.nodeset v(vdd)={vdd} v(vref)={vdd} v(pch_b)=0 v(sae)=0 v(rwe)=0 v(arm)={vdd}
.nodeset v(rvgr)={vdd} v(rvgr_driver)={vdd} v(dummy_bitline)={vdd}
.nodeset v(rbl0)={vdd} v(rbl1)={vdd} v(rbl2)={vdd} v(rbl3)={vdd} v(rbl4)={vdd} v(rbl5)={vdd} v(rbl6)={vdd} v(rbl7)={vdd} v(rbl8)={vdd} v(rbl9)={vdd} v(rbl10)={vdd} v(rbl11)={vdd} v(rbl12)={vdd} v(rbl13)={vdd} v(rbl14)={vdd} v(rbl15)={vdd}
.nodeset v(rvg0)={vdd} v(rsel_b0)={vdd} v(rvg1)={vdd} v(rsel_b1)={vdd} v(rvg2)={vdd} v(rsel_b2)={vdd} v(rvg3)={vdd} v(rsel_b3)={vdd}
.nodeset v(rvg4)={vdd} v(rsel_b4)={vdd} v(rvg5)={vdd} v(rsel_b5)={vdd} v(rvg6)={vdd} v(rsel_b6)={vdd} v(rvg7)={vdd} v(rsel_b7)={vdd}
.nodeset v(rvg8)={vdd} v(rsel_b8)={vdd} v(rvg9)={vdd} v(rsel_b9)={vdd} v(rvg10)={vdd} v(rsel_b10)={vdd} v(rvg11)={vdd} v(rsel_b11)={vdd}
.nodeset v(rvg12)={vdd} v(rsel_b12)={vdd} v(rvg13)={vdd} v(rsel_b13)={vdd} v(rvg14)={vdd} v(rsel_b14)={vdd} v(rvg15)={vdd} v(rsel_b15)={vdd}

.save v(vdd) v(sae) v(vref) v(rbl15) v(dout15) v(xsa15.outp) v(xsa15.outn) v(rvg0) v(fight)
.tran 40p 13.3n

.control
* FIGHT RESISTANCE
* RBL0 moves by the fight's resistance times a 1 uA probe current.
op
let rbl0 = v(fight)
set rbl0_s = "$&rbl0"
let vdd_op = v(vdd)
set vdd_s = "$&vdd_op"
alter iprobe dc = 1u
op
let fight_r = (v(fight) - $rbl0_s)/1e-6
set fight_s = "$&fight_r"
alter iprobe dc = 0
echo "fight $rbl0_s $fight_s" > margin_steps.txt

* DECISION LEVELS
* From the supply of the operating point, which is settled in a run without
* uic. A decided read has one latch output within 0.2 VDD of VSS, the other
* within 0.2 VDD of VDD, and DOUT within 0.1 VDD of its rail. A search step
* only needs the latch, with one output below 0.5 VDD and the other above
* 0.7 VDD.
let rail_low = 0.2*$vdd_s
let rail_high = 0.8*$vdd_s
let dout_low = 0.1*$vdd_s
let dout_high = 0.9*$vdd_s
let sae_half = 0.5*$vdd_s
let rvg_high = 0.9*$vdd_s
let latch_low = 0.5*$vdd_s
let latch_high = 0.7*$vdd_s
set limits = ( "$&rail_low" "$&rail_high" "$&dout_low" "$&dout_high" "$&sae_half" "$&rvg_high" "$&latch_low" "$&latch_high" )

* READS
* Read 0 with the other rows of the column at 0 and a word of zeros, then
* read 1 with every cell at 1, each from the other DOUT level. A read runs
* until the read pulse has ended (RVG0 back above 0.9 VDD) and the slice has
* decided, or 13 ns after CLK, so that a decision still resolving when RVG
* rises sees RBL move. The sense instant is SAE through VDD/2. The split is
* also taken at SAE through 0.1 VDD, where the offset search takes it.
delete all
stop when v(sae) > $limits[5] when v(rvg0) > $limits[6] when v(xsa15.outn) < $limits[1] when v(xsa15.outp) > $limits[2] when v(dout15) > $limits[4]
stop when v(sae) > $limits[5] when v(rvg0) > $limits[6] when v(xsa15.outp) < $limits[1] when v(xsa15.outn) > $limits[2] when v(dout15) < $limits[3]
tran 40p 13.3n
let half = 0.5*v(vdd)[0]
let edge = 0.1*v(vdd)[0]
let last = length(time) - 1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_edge when v(sae)=$&edge rise=1
meas tran vref_sense find v(vref) at=$&t_sae
meas tran rbl_sense find v(rbl15) at=$&t_sae
meas tran vref_edge find v(vref) at=$&t_edge
meas tran rbl_edge find v(rbl15) at=$&t_edge
let rvg_up = vecmax(time*(v(rvg0) lt half))
let t_end = time[last]
let dout_end = v(dout15)[last]
let outn_end = v(xsa15.outn)[last]
let outp_end = v(xsa15.outp)[last]
echo "read0 $vdd_s $&t_edge $&vref_edge $&rbl_edge $&t_sae $&vref_sense $&rbl_sense $&rvg_up $&t_end $&dout_end $&outn_end $&outp_end" >> margin_steps.txt

alterparam sel_bit = 1
alterparam rest_bit = 1
alterparam other_bit = 1
alterparam q_start = 0
reset
delete all
stop when v(sae) > $limits[5] when v(rvg0) > $limits[6] when v(xsa15.outn) < $limits[1] when v(xsa15.outp) > $limits[2] when v(dout15) > $limits[4]
stop when v(sae) > $limits[5] when v(rvg0) > $limits[6] when v(xsa15.outp) < $limits[1] when v(xsa15.outn) > $limits[2] when v(dout15) < $limits[3]
tran 40p 13.3n
let half = 0.5*v(vdd)[0]
let edge = 0.1*v(vdd)[0]
let last = length(time) - 1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_edge when v(sae)=$&edge rise=1
meas tran vref_sense find v(vref) at=$&t_sae
meas tran rbl_sense find v(rbl15) at=$&t_sae
meas tran vref_edge find v(vref) at=$&t_edge
meas tran rbl_edge find v(rbl15) at=$&t_edge
let rvg_up = vecmax(time*(v(rvg0) lt half))
let t_end = time[last]
let dout_end = v(dout15)[last]
let outn_end = v(xsa15.outn)[last]
let outp_end = v(xsa15.outp)[last]
echo "read1 $vdd_s $&t_edge $&vref_edge $&rbl_edge $&t_sae $&vref_sense $&rbl_sense $&rvg_up $&t_end $&dout_end $&outn_end $&outp_end" >> margin_steps.txt
set first = ( "$&t_sae" "$&vref_edge" "$&rbl_edge" )

* OFFSET SEARCH
* The method of the offset testbench, on the same slice in the same sample:
* RBL driven from the test level through the fight resistance, the selected
* cell at 1 and the other slices reading 1. The array keeps the state of the
* read of 1, which saves a reset. The offset testbench holds the other rows
* of the column at 0, whose read ports are then in weak inversion at most
* (gate and source at VDD, drain near VREF). Each step moves the last level by
* the distance from the last split to the new target, the middle of the
* bracket, and runs until the latch has decided or 20 ns after the sense
* instant. A step stops there, without waiting for the rails and DOUT as the
* reads do, because the losing output of a latch deciding 0 creeps through
* its last 0.3 VDD. The first level comes from the read of 1. The split is recorded at
* SAE through 0.1 VDD, where the search works, and at SAE through VDD/2, the
* sense instant of the reads. The range is +-60 mV in 6 steps, a resolution of
* 1.9 mV: the offsets of the 720 seeds of the six-point record lay within
* -23.0 and +5.6 mV (doc/margin200.csv). Eight steps over +-120 mV took about a
* tenth more time.
alter rfight = $fight_s
set range = ( "-0.06" "0.06" "6" )
echo "range $range[1] $range[2] $range[3]" >> margin_steps.txt
let tstop = $first[1] + 20e-9
let level_v = $first[2] - ($first[3] - $vdd_s)
set deadline = "$&tstop"
set keep = ( $range[1] $range[2] "0" "$&level_v" "0" )
delete all
stop when v(xsa15.outn) < $limits[7] when v(xsa15.outp) > $limits[8]
stop when v(xsa15.outp) < $limits[7] when v(xsa15.outn) > $limits[8]
let step = 0
while step lt $range[3]
  let low = $keep[1]
  let high = $keep[2]
  let split = $keep[3]
  let level_v = $keep[4]
  let target = (low + high)/2
  let level_v = level_v + target - split
  set keep = ( $keep[1] $keep[2] $keep[3] "$&level_v" $keep[5] "$&target" )
  alter vlevel dc = $keep[4]
  tran 40p $deadline
  let half = 0.5*v(vdd)[0]
  let edge = 0.1*v(vdd)[0]
  let last = length(time) - 1
  let split_v = v(rbl15) - v(vref)
  meas tran t_step when v(sae)=$&edge rise=1
  meas tran split find split_v at=$&t_step
  let t_end = time[last]
  let dout_end = v(dout15)[last]
  let outn_end = v(xsa15.outn)[last]
  let outp_end = v(xsa15.outp)[last]
  echo "step $keep[6] $keep[4] $&t_step $&split $&t_end $&dout_end $&outn_end $&outp_end" >> margin_steps.txt
  let low = $keep[1]
  let high = $keep[2]
  if outp_end gt outn_end
    if split lt high
      let high = split
    end
  else
    if split gt low
      let low = split
    end
  end
  let step = $keep[5] + 1
  set keep = ( "$&low" "$&high" "$&split" $keep[4] "$&step" )
end
.endc
.end
