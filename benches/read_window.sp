Read margin of a full word, all 16 columns, with the unselected rows adversarial

.param tm=0
.param dq=0
.param sae_r=6k

.include $ROOT/cells/array16x16.spice

* SUPPLY
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.2
vgnd vss 0 0

* STAND-IN CONTROL
* Replaced by the control block when the read path is joined. PCH_B and RWE come
* from sources through real impedances with 200 ps edges. SAE is taken from the
* dummy row's RVGR through an RC delay and three inverters with low-Vt pull-ups,
* so that it follows the row driver and varies little over the corners.
vpch pch_s 0 pwl(0 0 1n 0 1.2n {vdd} 10.5n {vdd} 10.7n 0)
rpch pch_s pch_b 200
vpch_dummy pch_dummy_s 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 10.5n 0 10.7n {vdd})
rpch_dummy pch_dummy_s pch 200
cpch_dummy pch 0 10.5f ; 70 um along the column precharges
cpch pch_b 0 190f ; 16 rows of 70 um and two 70 um lines
vrwe rwe_s 0 pwl(0 0 2n 0 2.2n {vdd} 7n {vdd} 7.2n 0)
rrwe rwe_s rwe 500
vtm tm_s 0 {tm*vdd}
rtm tm_s tm 1k
xgr rwe vdd vss vss vdd vdd rselr_b sky130_fd_sc_hd__nand2_2
crselr rselr_b vss 1.5f ; 10 um to the driver
xdrvr rselr_b rvgr vdd vss rd_driver
rsd rvgr sd1 {sae_r}
csd sd1 vss 90f
xsi1p sd2 sd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi1n sd2 sd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi2p sd3 sd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsi2n sd3 sd2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsi3p sae sd3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=65.58 ps=65.58
xsi3n sae sd3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
csae sae vss 12.6f ; 64 um across the slices and 20 um from control
* HOLD from the stage before SAE's driver, as the timer makes it
xhp hold sd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhn hold sd2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
chold hold vss 10.5f ; 70 um from control across the replicas

* ROW DECODE AND DRIVERS
* Row 0 is selected. Each final gate is the decoder's hd nand2_2.
xg0 rwe vdd vss vss vdd vdd rsel_b0 sky130_fd_sc_hd__nand2_2
crsel0 rsel_b0 vss 1.5f
xdrv0 rsel_b0 rvg0 vdd vss rd_driver
xg1 rwe vss vss vss vdd vdd rsel_b1 sky130_fd_sc_hd__nand2_2
crsel1 rsel_b1 vss 1.5f
xdrv1 rsel_b1 rvg1 vdd vss rd_driver
xg2 rwe vss vss vss vdd vdd rsel_b2 sky130_fd_sc_hd__nand2_2
crsel2 rsel_b2 vss 1.5f
xdrv2 rsel_b2 rvg2 vdd vss rd_driver
xg3 rwe vss vss vss vdd vdd rsel_b3 sky130_fd_sc_hd__nand2_2
crsel3 rsel_b3 vss 1.5f
xdrv3 rsel_b3 rvg3 vdd vss rd_driver
xg4 rwe vss vss vss vdd vdd rsel_b4 sky130_fd_sc_hd__nand2_2
crsel4 rsel_b4 vss 1.5f
xdrv4 rsel_b4 rvg4 vdd vss rd_driver
xg5 rwe vss vss vss vdd vdd rsel_b5 sky130_fd_sc_hd__nand2_2
crsel5 rsel_b5 vss 1.5f
xdrv5 rsel_b5 rvg5 vdd vss rd_driver
xg6 rwe vss vss vss vdd vdd rsel_b6 sky130_fd_sc_hd__nand2_2
crsel6 rsel_b6 vss 1.5f
xdrv6 rsel_b6 rvg6 vdd vss rd_driver
xg7 rwe vss vss vss vdd vdd rsel_b7 sky130_fd_sc_hd__nand2_2
crsel7 rsel_b7 vss 1.5f
xdrv7 rsel_b7 rvg7 vdd vss rd_driver
xg8 rwe vss vss vss vdd vdd rsel_b8 sky130_fd_sc_hd__nand2_2
crsel8 rsel_b8 vss 1.5f
xdrv8 rsel_b8 rvg8 vdd vss rd_driver
xg9 rwe vss vss vss vdd vdd rsel_b9 sky130_fd_sc_hd__nand2_2
crsel9 rsel_b9 vss 1.5f
xdrv9 rsel_b9 rvg9 vdd vss rd_driver
xg10 rwe vss vss vss vdd vdd rsel_b10 sky130_fd_sc_hd__nand2_2
crsel10 rsel_b10 vss 1.5f
xdrv10 rsel_b10 rvg10 vdd vss rd_driver
xg11 rwe vss vss vss vdd vdd rsel_b11 sky130_fd_sc_hd__nand2_2
crsel11 rsel_b11 vss 1.5f
xdrv11 rsel_b11 rvg11 vdd vss rd_driver
xg12 rwe vss vss vss vdd vdd rsel_b12 sky130_fd_sc_hd__nand2_2
crsel12 rsel_b12 vss 1.5f
xdrv12 rsel_b12 rvg12 vdd vss rd_driver
xg13 rwe vss vss vss vdd vdd rsel_b13 sky130_fd_sc_hd__nand2_2
crsel13 rsel_b13 vss 1.5f
xdrv13 rsel_b13 rvg13 vdd vss rd_driver
xg14 rwe vss vss vss vdd vdd rsel_b14 sky130_fd_sc_hd__nand2_2
crsel14 rsel_b14 vss 1.5f
xdrv14 rsel_b14 rvg14 vdd vss rd_driver
xg15 rwe vss vss vss vdd vdd rsel_b15 sky130_fd_sc_hd__nand2_2
crsel15 rsel_b15 vss 1.5f
xdrv15 rsel_b15 rvg15 vdd vss rd_driver

* ARRAY
* write bitlines and write word lines are held low by their drivers during a read
xarray vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rvg0 rvg1 rvg2 rvg3 rvg4 rvg5 rvg6 rvg7 rvg8 rvg9 rvg10 rvg11 rvg12 rvg13 rvg14 rvg15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_b vdd vss array16x16
xpc0 rbl0 pch_b pch vdd rbl_precharge
xpc1 rbl1 pch_b pch vdd rbl_precharge
xpc2 rbl2 pch_b pch vdd rbl_precharge
xpc3 rbl3 pch_b pch vdd rbl_precharge
xpc4 rbl4 pch_b pch vdd rbl_precharge
xpc5 rbl5 pch_b pch vdd rbl_precharge
xpc6 rbl6 pch_b pch vdd rbl_precharge
xpc7 rbl7 pch_b pch vdd rbl_precharge
xpc8 rbl8 pch_b pch vdd rbl_precharge
xpc9 rbl9 pch_b pch vdd rbl_precharge
xpc10 rbl10 pch_b pch vdd rbl_precharge
xpc11 rbl11 pch_b pch vdd rbl_precharge
xpc12 rbl12 pch_b pch vdd rbl_precharge
xpc13 rbl13 pch_b pch vdd rbl_precharge
xpc14 rbl14 pch_b pch vdd rbl_precharge
xpc15 rbl15 pch_b pch vdd rbl_precharge

* REPLICAS AND SENSE SLICES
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

* OUTPUT LOADS
* 30 um to the macro edge, 20 fF of user routing and a buf_2 input
cdw0 dout0 vss 24.5f
xbuf0 dout0 vss vss vdd vdd dbuf0 sky130_fd_sc_hd__buf_2
cdw1 dout1 vss 24.5f
xbuf1 dout1 vss vss vdd vdd dbuf1 sky130_fd_sc_hd__buf_2
cdw2 dout2 vss 24.5f
xbuf2 dout2 vss vss vdd vdd dbuf2 sky130_fd_sc_hd__buf_2
cdw3 dout3 vss 24.5f
xbuf3 dout3 vss vss vdd vdd dbuf3 sky130_fd_sc_hd__buf_2
cdw4 dout4 vss 24.5f
xbuf4 dout4 vss vss vdd vdd dbuf4 sky130_fd_sc_hd__buf_2
cdw5 dout5 vss 24.5f
xbuf5 dout5 vss vss vdd vdd dbuf5 sky130_fd_sc_hd__buf_2
cdw6 dout6 vss 24.5f
xbuf6 dout6 vss vss vdd vdd dbuf6 sky130_fd_sc_hd__buf_2
cdw7 dout7 vss 24.5f
xbuf7 dout7 vss vss vdd vdd dbuf7 sky130_fd_sc_hd__buf_2
cdw8 dout8 vss 24.5f
xbuf8 dout8 vss vss vdd vdd dbuf8 sky130_fd_sc_hd__buf_2
cdw9 dout9 vss 24.5f
xbuf9 dout9 vss vss vdd vdd dbuf9 sky130_fd_sc_hd__buf_2
cdw10 dout10 vss 24.5f
xbuf10 dout10 vss vss vdd vdd dbuf10 sky130_fd_sc_hd__buf_2
cdw11 dout11 vss 24.5f
xbuf11 dout11 vss vss vdd vdd dbuf11 sky130_fd_sc_hd__buf_2
cdw12 dout12 vss 24.5f
xbuf12 dout12 vss vss vdd vdd dbuf12 sky130_fd_sc_hd__buf_2
cdw13 dout13 vss 24.5f
xbuf13 dout13 vss vss vdd vdd dbuf13 sky130_fd_sc_hd__buf_2
cdw14 dout14 vss 24.5f
xbuf14 dout14 vss vss vdd vdd dbuf14 sky130_fd_sc_hd__buf_2
cdw15 dout15 vss 24.5f
xbuf15 dout15 vss vss vdd vdd dbuf15 sky130_fd_sc_hd__buf_2

* ARRAY STATE
* dq=0 stores 0 everywhere (read 0, every unselected row pulling RBL up), and
* dq=1 stores 1 everywhere (read 1, no unselected row holding RBL up).
.ic v(xarray.xr0c0.q)={dq*vdd} v(xarray.xr0c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c1.q)={dq*vdd} v(xarray.xr0c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c2.q)={dq*vdd} v(xarray.xr0c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c3.q)={dq*vdd} v(xarray.xr0c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c4.q)={dq*vdd} v(xarray.xr0c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c5.q)={dq*vdd} v(xarray.xr0c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c6.q)={dq*vdd} v(xarray.xr0c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c7.q)={dq*vdd} v(xarray.xr0c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c8.q)={dq*vdd} v(xarray.xr0c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c9.q)={dq*vdd} v(xarray.xr0c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c10.q)={dq*vdd} v(xarray.xr0c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c11.q)={dq*vdd} v(xarray.xr0c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c12.q)={dq*vdd} v(xarray.xr0c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c13.q)={dq*vdd} v(xarray.xr0c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c14.q)={dq*vdd} v(xarray.xr0c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr0c15.q)={dq*vdd} v(xarray.xr0c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c0.q)={dq*vdd} v(xarray.xr1c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c1.q)={dq*vdd} v(xarray.xr1c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c2.q)={dq*vdd} v(xarray.xr1c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c3.q)={dq*vdd} v(xarray.xr1c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c4.q)={dq*vdd} v(xarray.xr1c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c5.q)={dq*vdd} v(xarray.xr1c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c6.q)={dq*vdd} v(xarray.xr1c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c7.q)={dq*vdd} v(xarray.xr1c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c8.q)={dq*vdd} v(xarray.xr1c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c9.q)={dq*vdd} v(xarray.xr1c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c10.q)={dq*vdd} v(xarray.xr1c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c11.q)={dq*vdd} v(xarray.xr1c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c12.q)={dq*vdd} v(xarray.xr1c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c13.q)={dq*vdd} v(xarray.xr1c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c14.q)={dq*vdd} v(xarray.xr1c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr1c15.q)={dq*vdd} v(xarray.xr1c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c0.q)={dq*vdd} v(xarray.xr2c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c1.q)={dq*vdd} v(xarray.xr2c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c2.q)={dq*vdd} v(xarray.xr2c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c3.q)={dq*vdd} v(xarray.xr2c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c4.q)={dq*vdd} v(xarray.xr2c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c5.q)={dq*vdd} v(xarray.xr2c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c6.q)={dq*vdd} v(xarray.xr2c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c7.q)={dq*vdd} v(xarray.xr2c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c8.q)={dq*vdd} v(xarray.xr2c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c9.q)={dq*vdd} v(xarray.xr2c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c10.q)={dq*vdd} v(xarray.xr2c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c11.q)={dq*vdd} v(xarray.xr2c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c12.q)={dq*vdd} v(xarray.xr2c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c13.q)={dq*vdd} v(xarray.xr2c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c14.q)={dq*vdd} v(xarray.xr2c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr2c15.q)={dq*vdd} v(xarray.xr2c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c0.q)={dq*vdd} v(xarray.xr3c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c1.q)={dq*vdd} v(xarray.xr3c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c2.q)={dq*vdd} v(xarray.xr3c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c3.q)={dq*vdd} v(xarray.xr3c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c4.q)={dq*vdd} v(xarray.xr3c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c5.q)={dq*vdd} v(xarray.xr3c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c6.q)={dq*vdd} v(xarray.xr3c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c7.q)={dq*vdd} v(xarray.xr3c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c8.q)={dq*vdd} v(xarray.xr3c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c9.q)={dq*vdd} v(xarray.xr3c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c10.q)={dq*vdd} v(xarray.xr3c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c11.q)={dq*vdd} v(xarray.xr3c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c12.q)={dq*vdd} v(xarray.xr3c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c13.q)={dq*vdd} v(xarray.xr3c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c14.q)={dq*vdd} v(xarray.xr3c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr3c15.q)={dq*vdd} v(xarray.xr3c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c0.q)={dq*vdd} v(xarray.xr4c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c1.q)={dq*vdd} v(xarray.xr4c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c2.q)={dq*vdd} v(xarray.xr4c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c3.q)={dq*vdd} v(xarray.xr4c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c4.q)={dq*vdd} v(xarray.xr4c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c5.q)={dq*vdd} v(xarray.xr4c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c6.q)={dq*vdd} v(xarray.xr4c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c7.q)={dq*vdd} v(xarray.xr4c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c8.q)={dq*vdd} v(xarray.xr4c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c9.q)={dq*vdd} v(xarray.xr4c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c10.q)={dq*vdd} v(xarray.xr4c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c11.q)={dq*vdd} v(xarray.xr4c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c12.q)={dq*vdd} v(xarray.xr4c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c13.q)={dq*vdd} v(xarray.xr4c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c14.q)={dq*vdd} v(xarray.xr4c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr4c15.q)={dq*vdd} v(xarray.xr4c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c0.q)={dq*vdd} v(xarray.xr5c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c1.q)={dq*vdd} v(xarray.xr5c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c2.q)={dq*vdd} v(xarray.xr5c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c3.q)={dq*vdd} v(xarray.xr5c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c4.q)={dq*vdd} v(xarray.xr5c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c5.q)={dq*vdd} v(xarray.xr5c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c6.q)={dq*vdd} v(xarray.xr5c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c7.q)={dq*vdd} v(xarray.xr5c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c8.q)={dq*vdd} v(xarray.xr5c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c9.q)={dq*vdd} v(xarray.xr5c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c10.q)={dq*vdd} v(xarray.xr5c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c11.q)={dq*vdd} v(xarray.xr5c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c12.q)={dq*vdd} v(xarray.xr5c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c13.q)={dq*vdd} v(xarray.xr5c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c14.q)={dq*vdd} v(xarray.xr5c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr5c15.q)={dq*vdd} v(xarray.xr5c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c0.q)={dq*vdd} v(xarray.xr6c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c1.q)={dq*vdd} v(xarray.xr6c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c2.q)={dq*vdd} v(xarray.xr6c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c3.q)={dq*vdd} v(xarray.xr6c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c4.q)={dq*vdd} v(xarray.xr6c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c5.q)={dq*vdd} v(xarray.xr6c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c6.q)={dq*vdd} v(xarray.xr6c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c7.q)={dq*vdd} v(xarray.xr6c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c8.q)={dq*vdd} v(xarray.xr6c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c9.q)={dq*vdd} v(xarray.xr6c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c10.q)={dq*vdd} v(xarray.xr6c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c11.q)={dq*vdd} v(xarray.xr6c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c12.q)={dq*vdd} v(xarray.xr6c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c13.q)={dq*vdd} v(xarray.xr6c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c14.q)={dq*vdd} v(xarray.xr6c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr6c15.q)={dq*vdd} v(xarray.xr6c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c0.q)={dq*vdd} v(xarray.xr7c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c1.q)={dq*vdd} v(xarray.xr7c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c2.q)={dq*vdd} v(xarray.xr7c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c3.q)={dq*vdd} v(xarray.xr7c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c4.q)={dq*vdd} v(xarray.xr7c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c5.q)={dq*vdd} v(xarray.xr7c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c6.q)={dq*vdd} v(xarray.xr7c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c7.q)={dq*vdd} v(xarray.xr7c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c8.q)={dq*vdd} v(xarray.xr7c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c9.q)={dq*vdd} v(xarray.xr7c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c10.q)={dq*vdd} v(xarray.xr7c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c11.q)={dq*vdd} v(xarray.xr7c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c12.q)={dq*vdd} v(xarray.xr7c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c13.q)={dq*vdd} v(xarray.xr7c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c14.q)={dq*vdd} v(xarray.xr7c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr7c15.q)={dq*vdd} v(xarray.xr7c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c0.q)={dq*vdd} v(xarray.xr8c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c1.q)={dq*vdd} v(xarray.xr8c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c2.q)={dq*vdd} v(xarray.xr8c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c3.q)={dq*vdd} v(xarray.xr8c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c4.q)={dq*vdd} v(xarray.xr8c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c5.q)={dq*vdd} v(xarray.xr8c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c6.q)={dq*vdd} v(xarray.xr8c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c7.q)={dq*vdd} v(xarray.xr8c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c8.q)={dq*vdd} v(xarray.xr8c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c9.q)={dq*vdd} v(xarray.xr8c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c10.q)={dq*vdd} v(xarray.xr8c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c11.q)={dq*vdd} v(xarray.xr8c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c12.q)={dq*vdd} v(xarray.xr8c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c13.q)={dq*vdd} v(xarray.xr8c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c14.q)={dq*vdd} v(xarray.xr8c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr8c15.q)={dq*vdd} v(xarray.xr8c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c0.q)={dq*vdd} v(xarray.xr9c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c1.q)={dq*vdd} v(xarray.xr9c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c2.q)={dq*vdd} v(xarray.xr9c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c3.q)={dq*vdd} v(xarray.xr9c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c4.q)={dq*vdd} v(xarray.xr9c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c5.q)={dq*vdd} v(xarray.xr9c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c6.q)={dq*vdd} v(xarray.xr9c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c7.q)={dq*vdd} v(xarray.xr9c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c8.q)={dq*vdd} v(xarray.xr9c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c9.q)={dq*vdd} v(xarray.xr9c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c10.q)={dq*vdd} v(xarray.xr9c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c11.q)={dq*vdd} v(xarray.xr9c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c12.q)={dq*vdd} v(xarray.xr9c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c13.q)={dq*vdd} v(xarray.xr9c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c14.q)={dq*vdd} v(xarray.xr9c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr9c15.q)={dq*vdd} v(xarray.xr9c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c0.q)={dq*vdd} v(xarray.xr10c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c1.q)={dq*vdd} v(xarray.xr10c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c2.q)={dq*vdd} v(xarray.xr10c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c3.q)={dq*vdd} v(xarray.xr10c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c4.q)={dq*vdd} v(xarray.xr10c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c5.q)={dq*vdd} v(xarray.xr10c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c6.q)={dq*vdd} v(xarray.xr10c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c7.q)={dq*vdd} v(xarray.xr10c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c8.q)={dq*vdd} v(xarray.xr10c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c9.q)={dq*vdd} v(xarray.xr10c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c10.q)={dq*vdd} v(xarray.xr10c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c11.q)={dq*vdd} v(xarray.xr10c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c12.q)={dq*vdd} v(xarray.xr10c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c13.q)={dq*vdd} v(xarray.xr10c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c14.q)={dq*vdd} v(xarray.xr10c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr10c15.q)={dq*vdd} v(xarray.xr10c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c0.q)={dq*vdd} v(xarray.xr11c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c1.q)={dq*vdd} v(xarray.xr11c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c2.q)={dq*vdd} v(xarray.xr11c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c3.q)={dq*vdd} v(xarray.xr11c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c4.q)={dq*vdd} v(xarray.xr11c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c5.q)={dq*vdd} v(xarray.xr11c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c6.q)={dq*vdd} v(xarray.xr11c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c7.q)={dq*vdd} v(xarray.xr11c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c8.q)={dq*vdd} v(xarray.xr11c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c9.q)={dq*vdd} v(xarray.xr11c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c10.q)={dq*vdd} v(xarray.xr11c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c11.q)={dq*vdd} v(xarray.xr11c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c12.q)={dq*vdd} v(xarray.xr11c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c13.q)={dq*vdd} v(xarray.xr11c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c14.q)={dq*vdd} v(xarray.xr11c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr11c15.q)={dq*vdd} v(xarray.xr11c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c0.q)={dq*vdd} v(xarray.xr12c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c1.q)={dq*vdd} v(xarray.xr12c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c2.q)={dq*vdd} v(xarray.xr12c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c3.q)={dq*vdd} v(xarray.xr12c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c4.q)={dq*vdd} v(xarray.xr12c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c5.q)={dq*vdd} v(xarray.xr12c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c6.q)={dq*vdd} v(xarray.xr12c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c7.q)={dq*vdd} v(xarray.xr12c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c8.q)={dq*vdd} v(xarray.xr12c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c9.q)={dq*vdd} v(xarray.xr12c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c10.q)={dq*vdd} v(xarray.xr12c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c11.q)={dq*vdd} v(xarray.xr12c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c12.q)={dq*vdd} v(xarray.xr12c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c13.q)={dq*vdd} v(xarray.xr12c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c14.q)={dq*vdd} v(xarray.xr12c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr12c15.q)={dq*vdd} v(xarray.xr12c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c0.q)={dq*vdd} v(xarray.xr13c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c1.q)={dq*vdd} v(xarray.xr13c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c2.q)={dq*vdd} v(xarray.xr13c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c3.q)={dq*vdd} v(xarray.xr13c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c4.q)={dq*vdd} v(xarray.xr13c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c5.q)={dq*vdd} v(xarray.xr13c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c6.q)={dq*vdd} v(xarray.xr13c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c7.q)={dq*vdd} v(xarray.xr13c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c8.q)={dq*vdd} v(xarray.xr13c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c9.q)={dq*vdd} v(xarray.xr13c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c10.q)={dq*vdd} v(xarray.xr13c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c11.q)={dq*vdd} v(xarray.xr13c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c12.q)={dq*vdd} v(xarray.xr13c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c13.q)={dq*vdd} v(xarray.xr13c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c14.q)={dq*vdd} v(xarray.xr13c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr13c15.q)={dq*vdd} v(xarray.xr13c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c0.q)={dq*vdd} v(xarray.xr14c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c1.q)={dq*vdd} v(xarray.xr14c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c2.q)={dq*vdd} v(xarray.xr14c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c3.q)={dq*vdd} v(xarray.xr14c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c4.q)={dq*vdd} v(xarray.xr14c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c5.q)={dq*vdd} v(xarray.xr14c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c6.q)={dq*vdd} v(xarray.xr14c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c7.q)={dq*vdd} v(xarray.xr14c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c8.q)={dq*vdd} v(xarray.xr14c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c9.q)={dq*vdd} v(xarray.xr14c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c10.q)={dq*vdd} v(xarray.xr14c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c11.q)={dq*vdd} v(xarray.xr14c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c12.q)={dq*vdd} v(xarray.xr14c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c13.q)={dq*vdd} v(xarray.xr14c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c14.q)={dq*vdd} v(xarray.xr14c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr14c15.q)={dq*vdd} v(xarray.xr14c15.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c0.q)={dq*vdd} v(xarray.xr15c0.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c1.q)={dq*vdd} v(xarray.xr15c1.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c2.q)={dq*vdd} v(xarray.xr15c2.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c3.q)={dq*vdd} v(xarray.xr15c3.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c4.q)={dq*vdd} v(xarray.xr15c4.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c5.q)={dq*vdd} v(xarray.xr15c5.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c6.q)={dq*vdd} v(xarray.xr15c6.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c7.q)={dq*vdd} v(xarray.xr15c7.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c8.q)={dq*vdd} v(xarray.xr15c8.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c9.q)={dq*vdd} v(xarray.xr15c9.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c10.q)={dq*vdd} v(xarray.xr15c10.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c11.q)={dq*vdd} v(xarray.xr15c11.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c12.q)={dq*vdd} v(xarray.xr15c12.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c13.q)={dq*vdd} v(xarray.xr15c13.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c14.q)={dq*vdd} v(xarray.xr15c14.qb)={(1-dq)*vdd}
.ic v(xarray.xr15c15.q)={dq*vdd} v(xarray.xr15c15.qb)={(1-dq)*vdd}

.save v(vdd) v(rwe) v(pch_b) v(rvg0) v(sae) v(vref) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 20p 8n


.control
* Run 1 reads 0 and run 2 reads 1, both sensed by the stand-in SAE, and run 1
* goes on through the next precharge. DOUT is checked at the end of each run. Run 3 reads 0 with SAE held low, for the
* latest sense instant. Window edges are taken from RVG0 through VDD/2 and are the
* worst of the 16 columns. They are found on the time points rather than by meas,
* because an edge that is never reached must not void the run. The restore time
* runs from the later of PCH_B falling and RVG0 back at 0.9 VDD to the slowest RBL
* at VDD - 20 mV. The margins are also printed at SAE through 0.1 VDD, before the
* slices' compensation step reaches the inputs.
let cols = 16
let errors = 0
let restore = 0
let early100 = 0
let early60 = 0

* READ 0
tran 20p 14n
let vdd_v = v(vdd)[0]
let half = 0.5*vdd_v
let top = vdd_v - 0.02
meas tran t_end when v(rwe)=$&half fall=1
meas tran t_pch when v(pch_b)=$&half fall=1
let t_up = vecmin(time + 1*(((v(rvg0) lt 0.9*vdd_v) + (time lt t_end)) gt 0))
let t_pch = t_pch + (t_up - t_pch)*(t_up gt t_pch)
meas tran t_rvg when v(rvg0)=$&half fall=1
meas tran t_sae when v(sae)=$&half rise=1
let low = 0.1*vdd_v
meas tran t_pre when v(sae)=$&low rise=1
let m0 = 10
let p0 = 10
let col = 0
while col < cols
  let m = v(vref) - v(rbl{$&col})
  meas tran mc find m at=$&t_sae
  let m0 = m0 + (mc - m0)*(mc lt m0)
  meas tran mc find m at=$&t_pre
  let p0 = p0 + (mc - p0)*(mc lt p0)
  let ta = vecmin(time + 1*(m lt 0.1)) - t_rvg
  let early100 = early100 + (ta - early100)*(ta gt early100)
  let ta = vecmin(time + 1*(m lt 0.06)) - t_rvg
  let early60 = early60 + (ta - early60)*(ta gt early60)
  let tr = vecmin(time + 1*(((v(rbl{$&col}) lt top) + (time lt t_pch)) gt 0)) - t_pch
  let restore = restore + (tr - restore)*(tr gt restore)
  let dv = v(dout{$&col})[length(time)-1]
  let errors = errors + (dv gt half)
  let col = col + 1
end
let sense_ns = (t_sae - t_rvg)*1e9
let margin0_mv = m0*1000
let margin0_before_mv = p0*1000
let restore_ns = restore*1e9
echo "sense_ns = $&sense_ns"
echo "margin0_mv = $&margin0_mv"
echo "margin0_before_mv = $&margin0_before_mv"
let restored = (restore lt 0.5)*(t_pch lt 0.5)
if restored gt 0
  echo "restore_ns = $&restore_ns"
else
  echo "restore_ns: RBL not restored within the run"
end
set keep100 = "$&early100"
set keep60 = "$&early60"
set keepend = "$&t_end"
set keeperr = "$&errors"

* READ 1
alterparam dq=1
reset
run
let half = 0.5*v(vdd)[0]
meas tran t_rvg when v(rvg0)=$&half fall=1
meas tran t_sae when v(sae)=$&half rise=1
let low = 0.1*v(vdd)[0]
meas tran t_pre when v(sae)=$&low rise=1
let p1 = 10
let t_end = $keepend
let errors = $keeperr
let early100 = $keep100
let early60 = $keep60
let m1 = 10
let col = 0
while col < cols
  let m = v(rbl{$&col}) - v(vref)
  meas tran mc find m at=$&t_sae
  let m1 = m1 + (mc - m1)*(mc lt m1)
  meas tran mc find m at=$&t_pre
  let p1 = p1 + (mc - p1)*(mc lt p1)
  let ta = vecmin(time + 1*(m lt 0.1)) - t_rvg
  let early100 = early100 + (ta - early100)*(ta gt early100)
  let ta = vecmin(time + 1*(m lt 0.06)) - t_rvg
  let early60 = early60 + (ta - early60)*(ta gt early60)
  let dv = v(dout{$&col})[length(time)-1]
  let errors = errors + (dv lt half)
  let col = col + 1
end
let margin1_mv = m1*1000
let margin1_before_mv = p1*1000
echo "margin1_mv = $&margin1_mv"
echo "margin1_before_mv = $&margin1_before_mv"
echo "dout_errors = $&errors"
set keep100 = "$&early100"
set keep60 = "$&early60"

* READ 0, SAE HELD LOW
alterparam dq=0
alterparam sae_r=1e12
reset
run
let half = 0.5*v(vdd)[0]
meas tran t_rvg when v(rvg0)=$&half fall=1
let early100 = $keep100
let early60 = $keep60
let t_end = $keepend
let late100 = 1
let late60 = 1
let col = 0
while col < cols
  let m = v(vref) - v(rbl{$&col})
  let tc = vecmax(time*(m ge 0.1)*(time lt t_end)) - t_rvg
  let late100 = late100 + (tc - late100)*(tc lt late100)
  let tc = vecmax(time*(m ge 0.06)*(time lt t_end)) - t_rvg
  let late60 = late60 + (tc - late60)*(tc lt late60)
  let col = col + 1
end

* WINDOW
let span = t_end - t_rvg - 0.2e-9
let sae_early100_ns = early100*1e9
let sae_early60_ns = early60*1e9
if early100 lt span
  echo "sae_early100_ns = $&sae_early100_ns"
else
  echo "sae_early100_ns: 100 mV not reached on both data values"
end
if early60 lt span
  echo "sae_early60_ns = $&sae_early60_ns"
else
  echo "sae_early60_ns: 60 mV not reached on both data values"
end
let sae_late100_ns = late100*1e9
let sae_late60_ns = late60*1e9
if late100 lt span
  echo "sae_late100_ns = $&sae_late100_ns"
else
  echo "sae_late100_ns: margin 0 holds 100 mV to the end of the read pulse"
end
if late60 lt span
  echo "sae_late60_ns = $&sae_late60_ns"
else
  echo "sae_late60_ns: margin 0 holds 60 mV to the end of the read pulse"
end
.endc
.end
