Input offset of one sense slice at the VREF level of the sense instant

* The sense core's own configuration lists only the slice and the replica, so
* the other blocks come from their files.
.include $ROOT/cells/rd_driver.spice
.include $ROOT/cells/rbl_precharge.spice
.include $ROOT/cells/sae_timer.spice
.include $ROOT/cells/bitcell.spice

* The 20 ps step limit holds the offset within 0.3 mV of a 5 ps limit. At
* 100 ps it moved by 9 to 13 mV, unequally from sample to sample. Bypass
* leaves it within 0.05 mV and saves a third of the time.
.option klu bypass=1

* SUPPLY
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.2
vgnd vss 0 0

* PRECHARGE AND READ PULSE
* From sources through real impedances with 200 ps edges. RWE stays up past the
* decision, as it does in the macro until SAE has disarmed it.
vpch pch_s 0 pwl(0 0 0.3n 0 0.5n {vdd})
rpch pch_s pch_b 200
vpch_dummy pch_dummy_s 0 pwl(0 {vdd} 0.3n {vdd} 0.5n 0)
rpch_dummy pch_dummy_s pch 200
cpch_dummy pch vss 10.5f ; 70 um along the column precharges
cpch pch_b vss 190f ; 16 rows of 70 um and two 70 um lines
vrwe rwe_s 0 pwl(0 0 0.6n 0 0.8n {vdd})
rrwe rwe_s rwe 500
crwe rwe vss 10.5f ; 70 um to the row gates

* REPLICA ROW AND SAE TIMER
xgate rwe vdd vdd vss vss vdd vdd rsel sky130_fd_sc_hd__nand3_2
crsel rsel vss 1.5f ; 10 um to the driver
xdriver rsel rvgr_driver vdd vss rd_driver
* 64 um across the slices and 6 um to the driver, as an RVG
rrvgr_a rvgr_driver rvgr_middle 7.3
crvgr_a rvgr_middle vss 7f
rrvgr_b rvgr_middle rvgr 7.3
crvgr_b rvgr vss 7f
xdummy_precharge dummy_bitline pch_b pch vdd rbl_precharge
xtimer dummy_bitline rvgr pch_b sae hold vdd vss sae_timer
chold hold vss 10.5f ; 70 um from control across the replicas
csae sae vss 12.6f ; 64 um across the slices and 20 um from control

* VREF
xrep0 vref rvgr pch_b vss hold vdd vss vref_replica
xrep1 vref rvgr pch_b vss hold vdd vss vref_replica
xrep2 vref rvgr pch_b vss hold vdd vss vref_replica
xrep3 vref rvgr pch_b vss hold vdd vss vref_replica
xrep4 vref rvgr pch_b vss hold vdd vss vref_replica
xrep5 vref rvgr pch_b vss hold vdd vss vref_replica
xrep6 vref rvgr pch_b vss hold vdd vss vref_replica
xrep7 vref rvgr pch_b vss hold vdd vss vref_replica
xrep8 vref rvgr pch_b vss hold vdd vss vref_replica
xrep9 vref rvgr pch_b vss hold vdd vss vref_replica
xrep10 vref rvgr pch_b vss hold vdd vss vref_replica
xrep11 vref rvgr pch_b vss hold vdd vss vref_replica
xrep12 vref rvgr pch_b vss hold vdd vss vref_replica
xrep13 vref rvgr pch_b vss hold vdd vss vref_replica
xrep14 vref rvgr pch_b vss hold vdd vss vref_replica
xrep15 vref rvgr pch_b vss hold vdd vss vref_replica
cbitlines vref vss 144f ; 16 replica bitlines, each 48 um of array and 12 um to its slice
cvref vref vss 10f ; 64 um across the slices

* RBL UNDER TEST
* A read-0 RBL sits at RBL0 through the fight of its read devices, whose
* resistance is measured below on a real column at the same corner. RBL is
* driven from the test level through that resistance, which is the fight
* moved to the VREF level, and carries its column's own load: the precharge
* device, the wire, a selected cell that holds 1, and the read ports of the
* 15 other rows, which hold 0 with RVG at VDD.
vlevel level_s 0 {vdd}
rfight level_s rbl 2k
xprecharge rbl pch_b pch vdd rbl_precharge
crbl rbl vss 9f ; 48 um of array and 12 um to the slice
xcell vss vss vss rbl rvgr vdd vss bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0
* read ports of the other rows, QB and RVG at VDD
xrow1 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow2 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow3 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow4 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow5 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow6 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow7 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow8 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow9 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow10 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow11 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow12 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow13 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow14 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow15 rbl vdd vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FIGHT OF A COLUMN READING 0
* The same column with its selected cell at 0 and RVG at VSS, probed by a
* current source. Its read ports keep the cell's width, because a merged
* device falls in another width bin and fights with another threshold.
iprobe vss fight 0
cfight fight vss 9f ; 48 um of array and 12 um to the slice
xfight_cell vss vss vss fight vss vdd vss bitcell
.nodeset v(xfight_cell.q)=0 v(xfight_cell.qb)={vdd}
.ic v(xfight_cell.q)=0 v(xfight_cell.qb)={vdd}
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

* SLICE UNDER TEST
xsa rbl vref sae dout vdd vss sense_slice
cdout dout vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
xbuf dout vss vss vdd vdd dbuf sky130_fd_sc_hd__buf_2
* DOUT starts low from the last read, so that a 1 makes an edge
.ic v(xsa.q)=0 v(xsa.qb)={vdd}

* OTHER SLICES
* They read 1, from RBL at VDD, and load VREF and SAE as in the macro.
xsa1 vdd vref sae dout1 vdd vss sense_slice
xsa2 vdd vref sae dout2 vdd vss sense_slice
xsa3 vdd vref sae dout3 vdd vss sense_slice
xsa4 vdd vref sae dout4 vdd vss sense_slice
xsa5 vdd vref sae dout5 vdd vss sense_slice
xsa6 vdd vref sae dout6 vdd vss sense_slice
xsa7 vdd vref sae dout7 vdd vss sense_slice
xsa8 vdd vref sae dout8 vdd vss sense_slice
xsa9 vdd vref sae dout9 vdd vss sense_slice
xsa10 vdd vref sae dout10 vdd vss sense_slice
xsa11 vdd vref sae dout11 vdd vss sense_slice
xsa12 vdd vref sae dout12 vdd vss sense_slice
xsa13 vdd vref sae dout13 vdd vss sense_slice
xsa14 vdd vref sae dout14 vdd vss sense_slice
xsa15 vdd vref sae dout15 vdd vss sense_slice
.ic v(xsa1.q)={vdd} v(xsa1.qb)=0
.ic v(xsa2.q)={vdd} v(xsa2.qb)=0
.ic v(xsa3.q)={vdd} v(xsa3.qb)=0
.ic v(xsa4.q)={vdd} v(xsa4.qb)=0
.ic v(xsa5.q)={vdd} v(xsa5.qb)=0
.ic v(xsa6.q)={vdd} v(xsa6.qb)=0
.ic v(xsa7.q)={vdd} v(xsa7.qb)=0
.ic v(xsa8.q)={vdd} v(xsa8.qb)=0
.ic v(xsa9.q)={vdd} v(xsa9.qb)=0
.ic v(xsa10.q)={vdd} v(xsa10.qb)=0
.ic v(xsa11.q)={vdd} v(xsa11.qb)=0
.ic v(xsa12.q)={vdd} v(xsa12.qb)=0
.ic v(xsa13.q)={vdd} v(xsa13.qb)=0
.ic v(xsa14.q)={vdd} v(xsa14.qb)=0
.ic v(xsa15.q)={vdd} v(xsa15.qb)=0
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

.save v(vdd) v(sae) v(vref) v(rbl) v(dout) v(xsa.outp) v(xsa.outn) v(fight)
.tran 100p 6n

.control
* FIGHT RESISTANCE
* RBL0 moves by the fight's resistance times a 1 uA probe current.
op
let rbl0 = v(fight)
set rbl0_s = "$&rbl0"
alter iprobe dc = 1u
op
let fight_r = (v(fight) - $rbl0_s)/1e-6
set fight_s = "$&fight_r"
alter iprobe dc = 0
alter rfight = $fight_s
echo "range -0.04 0.04 5" > offset_steps.txt
echo "fight $rbl0_s $fight_s" >> offset_steps.txt

* VREF AT THE SENSE INSTANT
* A plain read of 1 with RBL precharged to VDD, stopped once SAE is up. The
* split is taken at the sense instant of the read margin testbench, SAE
* through 0.1 VDD, where HOLD has stopped VREF and before the inputs draw
* their channel charge. VREF at SAE through VDD/2 is kept for the printed
* vref_sense_mv only. 0.9 V lies above VDD/2 and below VDD at every corner.
stop when v(sae) > 0.9
run
delete all
let vdd_v = v(vdd)[0]
let half = 0.5*vdd_v
let edge = 0.1*vdd_v
meas tran t_sae when v(sae)=$&half rise=1
meas tran vref_sense find v(vref) at=$&t_sae
meas tran t_edge when v(sae)=$&edge rise=1
meas tran rbl_edge find v(rbl) at=$&t_edge
meas tran vref_edge find v(vref) at=$&t_edge
echo "vref $&vdd_v $&t_sae $&vref_sense $&vref_edge" >> offset_steps.txt

* BISECTION
* On the split over the range of the first line, +-40 mV in 5 steps for a
* resolution of 2.5 mV, which adds about 0.7 mV rms to a sample and moves a
* sigma near 5 mV by under 0.1 mV. HOLD and the channel charge return keep the
* mean within 6 mV of zero and the sigma near 5 mV (CI run 53f2a07: -5.4 to
* +5.3 mV, 4.9 to 5.3 mV), and the widest sample lay 20.2 mV from zero, so the
* range holds over 6 sigma, and a sample outside it fails. Five steps in place of seven take
* about a quarter off a sample. Each step moves the last
* level by the distance from the last split to the new target, the middle of
* the bracket, so that the split lands near it. A high DOUT narrows the
* bracket from above and a low one from below, each only to a split inside
* it. scripts/sa_offset.py replays the steps, rejects any that had not
* decided, and finds the offset.
* Each step runs until the slice has decided, or 20 ns after the sense
* instant, before the next precharge at 20 MHz.
let rail_low = 0.2*vdd_v
let rail_high = 0.8*vdd_v
let dout_low = 0.1*vdd_v
let dout_high = 0.9*vdd_v
let tstop = t_sae + 20e-9
let level_v = vref_edge - (rbl_edge - vdd_v)
set limits = ( "$&rail_low" "$&rail_high" "$&tstop" "$&dout_low" "$&dout_high" )
set keep = ( "-0.04" "0.04" "0" "$&level_v" "0" )
stop when v(xsa.outn) < $limits[1] when v(xsa.outp) > $limits[2] when v(dout) > $limits[5]
stop when v(xsa.outp) < $limits[1] when v(xsa.outn) > $limits[2] when v(dout) < $limits[4]
let step = 0
while step lt 5
  let low = $keep[1]
  let high = $keep[2]
  let split = $keep[3]
  let level_v = $keep[4]
  let target = (low + high)/2
  let level_v = level_v + target - split
  set keep = ( $keep[1] $keep[2] $keep[3] "$&level_v" $keep[5] "$&target" )
  alter vlevel dc = $keep[4]
  tran 20p $limits[3]
  let half = 0.5*v(vdd)[0]
  let edge = 0.1*v(vdd)[0]
  let last = length(time) - 1
  meas tran t_step when v(sae)=$&edge rise=1
  let split_v = v(rbl) - v(vref)
  meas tran split find split_v at=$&t_step
  let t_end = time[last]
  let dout_end = v(dout)[last]
  let outn_end = v(xsa.outn)[last]
  let outp_end = v(xsa.outp)[last]
  echo "step $keep[6] $keep[4] $&t_step $&split $&t_end $&dout_end $&outn_end $&outp_end" >> offset_steps.txt
  let low = $keep[1]
  let high = $keep[2]
  if dout_end gt half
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
