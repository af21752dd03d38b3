Write time and recovery of one cell, pull-up of the rising node 3 sigma slow

* SUPPLY
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* CELL UNDER TEST
xr0c0 WBL0 WBLB0 wvg0c0 RBL0 RVG0 vdd 0 bitcell
xw0c0 wvg0c0 PCH_B WWL0 vdd 0 wvg_switch

* REST OF COLUMN 0
* Idle rows, so their write devices and MR drains load WBL, WBLB and RBL as in the array.
xr1c0 WBL0 WBLB0 wvg1c0 RBL0 RVG1 vdd 0 bitcell
xw1c0 wvg1c0 PCH_B WWL1 vdd 0 wvg_switch
xr2c0 WBL0 WBLB0 wvg2c0 RBL0 RVG2 vdd 0 bitcell
xw2c0 wvg2c0 PCH_B WWL2 vdd 0 wvg_switch
xr3c0 WBL0 WBLB0 wvg3c0 RBL0 RVG3 vdd 0 bitcell
xw3c0 wvg3c0 PCH_B WWL3 vdd 0 wvg_switch
xr4c0 WBL0 WBLB0 wvg4c0 RBL0 RVG4 vdd 0 bitcell
xw4c0 wvg4c0 PCH_B WWL4 vdd 0 wvg_switch
xr5c0 WBL0 WBLB0 wvg5c0 RBL0 RVG5 vdd 0 bitcell
xw5c0 wvg5c0 PCH_B WWL5 vdd 0 wvg_switch
xr6c0 WBL0 WBLB0 wvg6c0 RBL0 RVG6 vdd 0 bitcell
xw6c0 wvg6c0 PCH_B WWL6 vdd 0 wvg_switch
xr7c0 WBL0 WBLB0 wvg7c0 RBL0 RVG7 vdd 0 bitcell
xw7c0 wvg7c0 PCH_B WWL7 vdd 0 wvg_switch
xr8c0 WBL0 WBLB0 wvg8c0 RBL0 RVG8 vdd 0 bitcell
xw8c0 wvg8c0 PCH_B WWL8 vdd 0 wvg_switch
xr9c0 WBL0 WBLB0 wvg9c0 RBL0 RVG9 vdd 0 bitcell
xw9c0 wvg9c0 PCH_B WWL9 vdd 0 wvg_switch
xr10c0 WBL0 WBLB0 wvg10c0 RBL0 RVG10 vdd 0 bitcell
xw10c0 wvg10c0 PCH_B WWL10 vdd 0 wvg_switch
xr11c0 WBL0 WBLB0 wvg11c0 RBL0 RVG11 vdd 0 bitcell
xw11c0 wvg11c0 PCH_B WWL11 vdd 0 wvg_switch
xr12c0 WBL0 WBLB0 wvg12c0 RBL0 RVG12 vdd 0 bitcell
xw12c0 wvg12c0 PCH_B WWL12 vdd 0 wvg_switch
xr13c0 WBL0 WBLB0 wvg13c0 RBL0 RVG13 vdd 0 bitcell
xw13c0 wvg13c0 PCH_B WWL13 vdd 0 wvg_switch
xr14c0 WBL0 WBLB0 wvg14c0 RBL0 RVG14 vdd 0 bitcell
xw14c0 wvg14c0 PCH_B WWL14 vdd 0 wvg_switch
xr15c0 WBL0 WBLB0 wvg15c0 RBL0 RVG15 vdd 0 bitcell
xw15c0 wvg15c0 PCH_B WWL15 vdd 0 wvg_switch
crbl0 RBL0 0 9f ; 48 um of array and 12 um to the slice
cwbl0 WBL0 0 8.4f ; 48 um of array and 8 um to the driver
cwblb0 WBLB0 0 8.4f
rrbl0 RBL0 vdd 2k

* REST OF ROW 0
* Masked columns. Their cells hold 0 and give the settled reference for the pull-up.
xr0c1 WBL1 WBLB1 wvg0c1 RBL1 RVG0 vdd 0 bitcell
xw0c1 wvg0c1 PCH_B WWL0 vdd 0 wvg_switch
xr0c2 WBL2 WBLB2 wvg0c2 RBL2 RVG0 vdd 0 bitcell
xw0c2 wvg0c2 PCH_B WWL0 vdd 0 wvg_switch
xr0c3 WBL3 WBLB3 wvg0c3 RBL3 RVG0 vdd 0 bitcell
xw0c3 wvg0c3 PCH_B WWL0 vdd 0 wvg_switch
xr0c4 WBL4 WBLB4 wvg0c4 RBL4 RVG0 vdd 0 bitcell
xw0c4 wvg0c4 PCH_B WWL0 vdd 0 wvg_switch
xr0c5 WBL5 WBLB5 wvg0c5 RBL5 RVG0 vdd 0 bitcell
xw0c5 wvg0c5 PCH_B WWL0 vdd 0 wvg_switch
xr0c6 WBL6 WBLB6 wvg0c6 RBL6 RVG0 vdd 0 bitcell
xw0c6 wvg0c6 PCH_B WWL0 vdd 0 wvg_switch
xr0c7 WBL7 WBLB7 wvg0c7 RBL7 RVG0 vdd 0 bitcell
xw0c7 wvg0c7 PCH_B WWL0 vdd 0 wvg_switch
xr0c8 WBL8 WBLB8 wvg0c8 RBL8 RVG0 vdd 0 bitcell
xw0c8 wvg0c8 PCH_B WWL0 vdd 0 wvg_switch
xr0c9 WBL9 WBLB9 wvg0c9 RBL9 RVG0 vdd 0 bitcell
xw0c9 wvg0c9 PCH_B WWL0 vdd 0 wvg_switch
xr0c10 WBL10 WBLB10 wvg0c10 RBL10 RVG0 vdd 0 bitcell
xw0c10 wvg0c10 PCH_B WWL0 vdd 0 wvg_switch
xr0c11 WBL11 WBLB11 wvg0c11 RBL11 RVG0 vdd 0 bitcell
xw0c11 wvg0c11 PCH_B WWL0 vdd 0 wvg_switch
xr0c12 WBL12 WBLB12 wvg0c12 RBL12 RVG0 vdd 0 bitcell
xw0c12 wvg0c12 PCH_B WWL0 vdd 0 wvg_switch
xr0c13 WBL13 WBLB13 wvg0c13 RBL13 RVG0 vdd 0 bitcell
xw0c13 wvg0c13 PCH_B WWL0 vdd 0 wvg_switch
xr0c14 WBL14 WBLB14 wvg0c14 RBL14 RVG0 vdd 0 bitcell
xw0c14 wvg0c14 PCH_B WWL0 vdd 0 wvg_switch
xr0c15 WBL15 WBLB15 wvg0c15 RBL15 RVG0 vdd 0 bitcell
xw0c15 wvg0c15 PCH_B WWL0 vdd 0 wvg_switch
rwbl1 WBL1 0 1k
rwblb1 WBLB1 0 1k
rrbl1 RBL1 vdd 2k
rwbl2 WBL2 0 1k
rwblb2 WBLB2 0 1k
rrbl2 RBL2 vdd 2k
rwbl3 WBL3 0 1k
rwblb3 WBLB3 0 1k
rrbl3 RBL3 vdd 2k
rwbl4 WBL4 0 1k
rwblb4 WBLB4 0 1k
rrbl4 RBL4 vdd 2k
rwbl5 WBL5 0 1k
rwblb5 WBLB5 0 1k
rrbl5 RBL5 vdd 2k
rwbl6 WBL6 0 1k
rwblb6 WBLB6 0 1k
rrbl6 RBL6 vdd 2k
rwbl7 WBL7 0 1k
rwblb7 WBLB7 0 1k
rrbl7 RBL7 vdd 2k
rwbl8 WBL8 0 1k
rwblb8 WBLB8 0 1k
rrbl8 RBL8 vdd 2k
rwbl9 WBL9 0 1k
rwblb9 WBLB9 0 1k
rrbl9 RBL9 vdd 2k
rwbl10 WBL10 0 1k
rwblb10 WBLB10 0 1k
rrbl10 RBL10 vdd 2k
rwbl11 WBL11 0 1k
rwblb11 WBLB11 0 1k
rrbl11 RBL11 vdd 2k
rwbl12 WBL12 0 1k
rwblb12 WBLB12 0 1k
rrbl12 RBL12 vdd 2k
rwbl13 WBL13 0 1k
rwblb13 WBLB13 0 1k
rrbl13 RBL13 vdd 2k
rwbl14 WBL14 0 1k
rwblb14 WBLB14 0 1k
rrbl14 RBL14 vdd 2k
rwbl15 WBL15 0 1k
rwblb15 WBLB15 0 1k
rrbl15 RBL15 vdd 2k
cwwl0 WWL0 0 10.5f ; 64 um of row and 6 um to the decoder

* IDLE ROWS AND READ GROUNDS
rwwl1 WWL1 0 500
cwwl1 WWL1 0 10.5f
rwwl2 WWL2 0 500
cwwl2 WWL2 0 10.5f
rwwl3 WWL3 0 500
cwwl3 WWL3 0 10.5f
rwwl4 WWL4 0 500
cwwl4 WWL4 0 10.5f
rwwl5 WWL5 0 500
cwwl5 WWL5 0 10.5f
rwwl6 WWL6 0 500
cwwl6 WWL6 0 10.5f
rwwl7 WWL7 0 500
cwwl7 WWL7 0 10.5f
rwwl8 WWL8 0 500
cwwl8 WWL8 0 10.5f
rwwl9 WWL9 0 500
cwwl9 WWL9 0 10.5f
rwwl10 WWL10 0 500
cwwl10 WWL10 0 10.5f
rwwl11 WWL11 0 500
cwwl11 WWL11 0 10.5f
rwwl12 WWL12 0 500
cwwl12 WWL12 0 10.5f
rwwl13 WWL13 0 500
cwwl13 WWL13 0 10.5f
rwwl14 WWL14 0 500
cwwl14 WWL14 0 10.5f
rwwl15 WWL15 0 500
cwwl15 WWL15 0 10.5f
rrvg0 RVG0 vdd 100
rrvg1 RVG1 vdd 100
rrvg2 RVG2 vdd 100
rrvg3 RVG3 vdd 100
rrvg4 RVG4 vdd 100
rrvg5 RVG5 vdd 100
rrvg6 RVG6 vdd 100
rrvg7 RVG7 vdd 100
rrvg8 RVG8 vdd 100
rrvg9 RVG9 vdd 100
rrvg10 RVG10 vdd 100
rrvg11 RVG11 vdd 100
rrvg12 RVG12 vdd 100
rrvg13 RVG13 vdd 100
rrvg14 RVG14 vdd 100
rrvg15 RVG15 vdd 100

* WRITE DRIVER
xwd0 D0 M0 WDE WBL0 WBLB0 vdd 0 write_driver
cwde WDE 0 11f ; 64 um along the drivers and 10 um from control

* STIMULUS
* Write 0 over 1 in the cycle at 20 ns and 1 over 0 in the cycle at 120 ns. The
* cycle between stands for the read of the same word, whose sense instant is
* taken 50 ns after the write pulse starts.
vpch pch_src 0 pwl(0 0 20n 0 20.2n {vdd} 45.5n {vdd} 45.7n 0 120n 0 120.2n {vdd} 145.5n {vdd} 145.7n 0)
rpch pch_src PCH_B 500
cpch PCH_B 0 190f ; 16 rows of 70 um and the slice lines
vwwl wwl_src 0 pwl(0 0 20.5n 0 20.7n {vdd} 44.5n {vdd} 44.7n 0 120.5n 0 120.7n {vdd} 144.5n {vdd} 144.7n 0)
rwwl0 wwl_src WWL0 500
vwde wde_src 0 pwl(0 0 21n 0 21.2n {vdd} 43.5n {vdd} 43.7n 0 121n 0 121.2n {vdd} 143.5n {vdd} 143.7n 0)
rwde wde_src WDE 500
vd0 d0_src 0 pwl(0 0 110n 0 110.2n {vdd})
rd0 d0_src D0 500
vm0 M0 0 {vdd}

* READ CURRENT PROBES
* Two loose MR copies outside the cell. After the transient one gets the recovering
* QB and the other VDD, in an operating point with RBL at VDD and RVG at VSS.
vprobe_rec gate_rec 0 0
vprobe_set gate_set 0 0
vprobe_rbl rbl_probe 0 0
xprobe_rec rbl_probe gate_rec 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprobe_set rbl_probe gate_set 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INITIAL STATE
.ic v(xr0c0.q)={vdd} v(xr0c0.qb)=0
+ v(xr1c0.q)=0 v(xr1c0.qb)={vdd} v(xr2c0.q)=0 v(xr2c0.qb)={vdd} v(xr3c0.q)=0 v(xr3c0.qb)={vdd} v(xr4c0.q)=0 v(xr4c0.qb)={vdd}
+ v(xr5c0.q)=0 v(xr5c0.qb)={vdd} v(xr6c0.q)=0 v(xr6c0.qb)={vdd} v(xr7c0.q)=0 v(xr7c0.qb)={vdd} v(xr8c0.q)=0 v(xr8c0.qb)={vdd}
+ v(xr9c0.q)=0 v(xr9c0.qb)={vdd} v(xr10c0.q)=0 v(xr10c0.qb)={vdd} v(xr11c0.q)=0 v(xr11c0.qb)={vdd} v(xr12c0.q)=0 v(xr12c0.qb)={vdd}
+ v(xr13c0.q)=0 v(xr13c0.qb)={vdd} v(xr14c0.q)=0 v(xr14c0.qb)={vdd} v(xr15c0.q)=0 v(xr15c0.qb)={vdd} v(xr0c1.q)=0 v(xr0c1.qb)={vdd}
+ v(xr0c2.q)=0 v(xr0c2.qb)={vdd} v(xr0c3.q)=0 v(xr0c3.qb)={vdd} v(xr0c4.q)=0 v(xr0c4.qb)={vdd} v(xr0c5.q)=0 v(xr0c5.qb)={vdd}
+ v(xr0c6.q)=0 v(xr0c6.qb)={vdd} v(xr0c7.q)=0 v(xr0c7.qb)={vdd} v(xr0c8.q)=0 v(xr0c8.qb)={vdd} v(xr0c9.q)=0 v(xr0c9.qb)={vdd}
+ v(xr0c10.q)=0 v(xr0c10.qb)={vdd} v(xr0c11.q)=0 v(xr0c11.qb)={vdd} v(xr0c12.q)=0 v(xr0c12.qb)={vdd} v(xr0c13.q)=0 v(xr0c13.qb)={vdd}
+ v(xr0c14.q)=0 v(xr0c14.qb)={vdd} v(xr0c15.q)=0 v(xr0c15.qb)={vdd}

.save v(vdd) v(WBL0) v(WBLB0) v(xr0c0.q) v(xr0c0.qb)
.tran 0.2n 180n

.control
let mpr_nominal = @m.xr0c0.xmpr.msky130_fd_pr__pfet_01v8[delvto]
let mpl_nominal = @m.xr0c0.xmpl.msky130_fd_pr__pfet_01v8[delvto]
let w_um = @m.xr0c0.xmpr.msky130_fd_pr__pfet_01v8[w] * 1e6
let l_um = @m.xr0c0.xmpr.msky130_fd_pr__pfet_01v8[l] * 1e6
let slow = 3 * 5.856e-3 / sqrt(w_um * l_um)

* WRITE 0 OVER 1, MPR SLOW
* A more negative delvto raises the pMOS threshold magnitude. Figures are printed
* before the next analysis, which starts a new plot.
let shifted = mpr_nominal - slow
alter @m.xr0c0.xmpr.msky130_fd_pr__pfet_01v8[delvto] = $&shifted
run
let vdd_v = v(vdd)[0]
let half = vdd_v / 2
let level = 0.97 * vdd_v
let cross = v(xr0c0.q) - v(xr0c0.qb)
meas tran edge0 when v(WBLB0)=$&half rise=1
meas tran flip0 when cross=0 fall=1
meas tran settle0 when v(xr0c0.qb)=$&level rise=1 td=$&edge0
let t_sense0 = edge0 + 50n
meas tran qb_sense find v(xr0c0.qb) at=$&t_sense0
let vth_slow = @m.xr0c0.xmpr.msky130_fd_pr__pfet_01v8[vth]
let vth_reference = @m.xr0c1.xmpr.msky130_fd_pr__pfet_01v8[vth]
let pullup_shift_mv = (vth_slow - vth_reference) * 1000
let write0_ns = (flip0 - edge0) * 1e9
let recovery0_ns = (settle0 - edge0) * 1e9
let recovery0_frac = qb_sense / vdd_v
echo "pullup_shift_mv = $&pullup_shift_mv"
echo "write0_ns = $&write0_ns"
echo "recovery0_ns = $&recovery0_ns"
echo "recovery0_frac = $&recovery0_frac"

* MR CURRENT AT THE SENSE INSTANT
alter vprobe_rec dc = $&qb_sense
alter vprobe_set dc = $&vdd_v
alter vprobe_rbl dc = $&vdd_v
op
let mr_current_ratio = @m.xprobe_rec.msky130_fd_pr__nfet_01v8[id] / @m.xprobe_set.msky130_fd_pr__nfet_01v8[id]
echo "mr_current_ratio = $&mr_current_ratio"
alter vprobe_rec dc = 0
alter vprobe_set dc = 0
alter vprobe_rbl dc = 0

* WRITE 1 OVER 0, MPL SLOW
alter @m.xr0c0.xmpr.msky130_fd_pr__pfet_01v8[delvto] = $&mpr_nominal
let shifted = mpl_nominal - slow
alter @m.xr0c0.xmpl.msky130_fd_pr__pfet_01v8[delvto] = $&shifted
run
let vdd_v = v(vdd)[0]
let half = vdd_v / 2
let level = 0.97 * vdd_v
let cross = v(xr0c0.q) - v(xr0c0.qb)
meas tran edge1 when v(WBL0)=$&half rise=1 td=100n
meas tran flip1 when cross=0 rise=1 td=100n
meas tran settle1 when v(xr0c0.q)=$&level rise=1 td=$&edge1
let t_sense1 = edge1 + 50n
meas tran q_sense find v(xr0c0.q) at=$&t_sense1
let write1_ns = (flip1 - edge1) * 1e9
let recovery1_ns = (settle1 - edge1) * 1e9
let recovery1_frac = q_sense / vdd_v
echo "write1_ns = $&write1_ns"
echo "recovery1_ns = $&recovery1_ns"
echo "recovery1_frac = $&recovery1_frac"
.endc

.end
