VREF of the 16 joined replicas, test mode off and on

.param tm=0
.param sae_r=6k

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

* SLICE INPUTS
* each RBL input sits at a read 1 through its own source impedance
rrbl0 vdd rbl0 1k
crbl0 rbl0 vss 14f ; wire and 16 read drains
rrbl1 vdd rbl1 1k
crbl1 rbl1 vss 14f ; wire and 16 read drains
rrbl2 vdd rbl2 1k
crbl2 rbl2 vss 14f ; wire and 16 read drains
rrbl3 vdd rbl3 1k
crbl3 rbl3 vss 14f ; wire and 16 read drains
rrbl4 vdd rbl4 1k
crbl4 rbl4 vss 14f ; wire and 16 read drains
rrbl5 vdd rbl5 1k
crbl5 rbl5 vss 14f ; wire and 16 read drains
rrbl6 vdd rbl6 1k
crbl6 rbl6 vss 14f ; wire and 16 read drains
rrbl7 vdd rbl7 1k
crbl7 rbl7 vss 14f ; wire and 16 read drains
rrbl8 vdd rbl8 1k
crbl8 rbl8 vss 14f ; wire and 16 read drains
rrbl9 vdd rbl9 1k
crbl9 rbl9 vss 14f ; wire and 16 read drains
rrbl10 vdd rbl10 1k
crbl10 rbl10 vss 14f ; wire and 16 read drains
rrbl11 vdd rbl11 1k
crbl11 rbl11 vss 14f ; wire and 16 read drains
rrbl12 vdd rbl12 1k
crbl12 rbl12 vss 14f ; wire and 16 read drains
rrbl13 vdd rbl13 1k
crbl13 rbl13 vss 14f ; wire and 16 read drains
rrbl14 vdd rbl14 1k
crbl14 rbl14 vss 14f ; wire and 16 read drains
rrbl15 vdd rbl15 1k
crbl15 rbl15 vss 14f ; wire and 16 read drains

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

.save v(vdd) v(rvgr) v(sae) v(vref)
.tran 20p 6n

.control
* VREF is also printed at SAE through 0.1 VDD, before the slices' compensation
* step reaches it.
* TM 0
run
let vdd_v = v(vdd)[0]
let half = 0.5*vdd_v
let top = vdd_v - 0.1
meas tran t_rvgr when v(rvgr)=$&half fall=1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_fall when v(vref)=$&top fall=1
meas tran vref0 find v(vref) at=$&t_sae
let low = 0.1*vdd_v
meas tran t_pre when v(sae)=$&low rise=1
meas tran pre0 find v(vref) at=$&t_pre
set keep = ( "$&t_rvgr" "$&t_sae" "$&t_fall" "$&vref0" "$&pre0" )

* TM 1
alterparam tm=1
reset
run
let half = 0.5*v(vdd)[0]
meas tran t_rvgr1 when v(rvgr)=$&half fall=1
meas tran t_sae1 when v(sae)=$&half rise=1
meas tran vref1 find v(vref) at=$&t_sae1
let low = 0.1*v(vdd)[0]
meas tran t_pre1 when v(sae)=$&low rise=1
meas tran pre1 find v(vref) at=$&t_pre1

let t_rvgr = $keep[1]
let t_sae = $keep[2]
let t_fall = $keep[3]
let vref0 = $keep[4]
let pre0 = $keep[5]
let sense_ns = (t_sae - t_rvgr)*1e9
let vref_mv = vref0*1000
let shift_mv = (vref1 - vref0)*1000
let fall100_ns = (t_fall - t_rvgr)*1e9
let vref_before_mv = pre0*1000
let shift_before_mv = (pre1 - pre0)*1000
echo "sense_ns = $&sense_ns"
echo "vref_mv = $&vref_mv"
echo "shift_mv = $&shift_mv"
echo "fall100_ns = $&fall100_ns"
echo "vref_before_mv = $&vref_before_mv"
echo "shift_before_mv = $&shift_before_mv"
.endc
.end
