* Read path of the macro with two real rows, under the macro's own name
.subckt sram16x16 CLK CEN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ WMASK0 WMASK1 WMASK2 WMASK3 WMASK4 WMASK5 WMASK6 WMASK7 WMASK8 WMASK9 WMASK10 WMASK11 WMASK12 WMASK13 WMASK14 WMASK15
+ TM DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VSS

* CONTROL
xcontrol CLK CEN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ WMASK0 WMASK1 WMASK2 WMASK3 WMASK4 WMASK5 WMASK6 WMASK7 WMASK8 WMASK9 WMASK10 WMASK11 WMASK12 WMASK13 WMASK14 WMASK15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ A0 A1 A2 A3
+ DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15
+ MASK0 MASK1 MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10 MASK11 MASK12 MASK13 MASK14 MASK15
+ RWE WWE WDE SAE PCH_B RVGR HOLD VDD VSS control
* PCH, as at the macro's top level
xpch_p PCH PCH_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpch_n PCH PCH_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58


* DECODER
xdecoder A0 A1 A2 A3 RWE WWE
+ RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 RSEL_B4 RSEL_B5 RSEL_B6 RSEL_B7 RSEL_B8 RSEL_B9 RSEL_B10 RSEL_B11 RSEL_B12 RSEL_B13 RSEL_B14 RSEL_B15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS decoder

* ROWS 0 AND 1
* The write path is idle, so WBL and WBLB are held at VSS as their drivers do.
* RVG is 64 um of met2 as two segments, columns 0 to 7 on the near node.
xrd0 RSEL_B0 RVG0 VDD VSS rd_driver
rrvg0a RVG0 rvg0a 7.3
crvg0a rvg0a VSS 7f
rrvg0b rvg0a rvg0b 7.3
crvg0b rvg0b VSS 7f
cwwl0 WWL0 VSS 10.5f ; 64 um of row and 6 um to the decoder
xr0c0 VSS VSS wvg0c0 RBL0 rvg0a VDD VSS bitcell
xw0c0 wvg0c0 PCH_B WWL0 VDD VSS wvg_switch
xr0c1 VSS VSS wvg0c1 RBL1 rvg0a VDD VSS bitcell
xw0c1 wvg0c1 PCH_B WWL0 VDD VSS wvg_switch
xr0c2 VSS VSS wvg0c2 RBL2 rvg0a VDD VSS bitcell
xw0c2 wvg0c2 PCH_B WWL0 VDD VSS wvg_switch
xr0c3 VSS VSS wvg0c3 RBL3 rvg0a VDD VSS bitcell
xw0c3 wvg0c3 PCH_B WWL0 VDD VSS wvg_switch
xr0c4 VSS VSS wvg0c4 RBL4 rvg0a VDD VSS bitcell
xw0c4 wvg0c4 PCH_B WWL0 VDD VSS wvg_switch
xr0c5 VSS VSS wvg0c5 RBL5 rvg0a VDD VSS bitcell
xw0c5 wvg0c5 PCH_B WWL0 VDD VSS wvg_switch
xr0c6 VSS VSS wvg0c6 RBL6 rvg0a VDD VSS bitcell
xw0c6 wvg0c6 PCH_B WWL0 VDD VSS wvg_switch
xr0c7 VSS VSS wvg0c7 RBL7 rvg0a VDD VSS bitcell
xw0c7 wvg0c7 PCH_B WWL0 VDD VSS wvg_switch
xr0c8 VSS VSS wvg0c8 RBL8 rvg0b VDD VSS bitcell
xw0c8 wvg0c8 PCH_B WWL0 VDD VSS wvg_switch
xr0c9 VSS VSS wvg0c9 RBL9 rvg0b VDD VSS bitcell
xw0c9 wvg0c9 PCH_B WWL0 VDD VSS wvg_switch
xr0c10 VSS VSS wvg0c10 RBL10 rvg0b VDD VSS bitcell
xw0c10 wvg0c10 PCH_B WWL0 VDD VSS wvg_switch
xr0c11 VSS VSS wvg0c11 RBL11 rvg0b VDD VSS bitcell
xw0c11 wvg0c11 PCH_B WWL0 VDD VSS wvg_switch
xr0c12 VSS VSS wvg0c12 RBL12 rvg0b VDD VSS bitcell
xw0c12 wvg0c12 PCH_B WWL0 VDD VSS wvg_switch
xr0c13 VSS VSS wvg0c13 RBL13 rvg0b VDD VSS bitcell
xw0c13 wvg0c13 PCH_B WWL0 VDD VSS wvg_switch
xr0c14 VSS VSS wvg0c14 RBL14 rvg0b VDD VSS bitcell
xw0c14 wvg0c14 PCH_B WWL0 VDD VSS wvg_switch
xr0c15 VSS VSS wvg0c15 RBL15 rvg0b VDD VSS bitcell
xw0c15 wvg0c15 PCH_B WWL0 VDD VSS wvg_switch

xrd1 RSEL_B1 RVG1 VDD VSS rd_driver
rrvg1a RVG1 rvg1a 7.3
crvg1a rvg1a VSS 7f
rrvg1b rvg1a rvg1b 7.3
crvg1b rvg1b VSS 7f
cwwl1 WWL1 VSS 10.5f ; 64 um of row and 6 um to the decoder
xr1c0 VSS VSS wvg1c0 RBL0 rvg1a VDD VSS bitcell
xw1c0 wvg1c0 PCH_B WWL1 VDD VSS wvg_switch
xr1c1 VSS VSS wvg1c1 RBL1 rvg1a VDD VSS bitcell
xw1c1 wvg1c1 PCH_B WWL1 VDD VSS wvg_switch
xr1c2 VSS VSS wvg1c2 RBL2 rvg1a VDD VSS bitcell
xw1c2 wvg1c2 PCH_B WWL1 VDD VSS wvg_switch
xr1c3 VSS VSS wvg1c3 RBL3 rvg1a VDD VSS bitcell
xw1c3 wvg1c3 PCH_B WWL1 VDD VSS wvg_switch
xr1c4 VSS VSS wvg1c4 RBL4 rvg1a VDD VSS bitcell
xw1c4 wvg1c4 PCH_B WWL1 VDD VSS wvg_switch
xr1c5 VSS VSS wvg1c5 RBL5 rvg1a VDD VSS bitcell
xw1c5 wvg1c5 PCH_B WWL1 VDD VSS wvg_switch
xr1c6 VSS VSS wvg1c6 RBL6 rvg1a VDD VSS bitcell
xw1c6 wvg1c6 PCH_B WWL1 VDD VSS wvg_switch
xr1c7 VSS VSS wvg1c7 RBL7 rvg1a VDD VSS bitcell
xw1c7 wvg1c7 PCH_B WWL1 VDD VSS wvg_switch
xr1c8 VSS VSS wvg1c8 RBL8 rvg1b VDD VSS bitcell
xw1c8 wvg1c8 PCH_B WWL1 VDD VSS wvg_switch
xr1c9 VSS VSS wvg1c9 RBL9 rvg1b VDD VSS bitcell
xw1c9 wvg1c9 PCH_B WWL1 VDD VSS wvg_switch
xr1c10 VSS VSS wvg1c10 RBL10 rvg1b VDD VSS bitcell
xw1c10 wvg1c10 PCH_B WWL1 VDD VSS wvg_switch
xr1c11 VSS VSS wvg1c11 RBL11 rvg1b VDD VSS bitcell
xw1c11 wvg1c11 PCH_B WWL1 VDD VSS wvg_switch
xr1c12 VSS VSS wvg1c12 RBL12 rvg1b VDD VSS bitcell
xw1c12 wvg1c12 PCH_B WWL1 VDD VSS wvg_switch
xr1c13 VSS VSS wvg1c13 RBL13 rvg1b VDD VSS bitcell
xw1c13 wvg1c13 PCH_B WWL1 VDD VSS wvg_switch
xr1c14 VSS VSS wvg1c14 RBL14 rvg1b VDD VSS bitcell
xw1c14 wvg1c14 PCH_B WWL1 VDD VSS wvg_switch
xr1c15 VSS VSS wvg1c15 RBL15 rvg1b VDD VSS bitcell
xw1c15 wvg1c15 PCH_B WWL1 VDD VSS wvg_switch

* ROWS 2 TO 15
* Fourteen rd_drivers with their own decoder outputs, all unselected, drive
* one joined RVG. Its wire is the fourteen rows' wires in parallel.
xrd2 RSEL_B2 rvg_rest VDD VSS rd_driver
xrd3 RSEL_B3 rvg_rest VDD VSS rd_driver
xrd4 RSEL_B4 rvg_rest VDD VSS rd_driver
xrd5 RSEL_B5 rvg_rest VDD VSS rd_driver
xrd6 RSEL_B6 rvg_rest VDD VSS rd_driver
xrd7 RSEL_B7 rvg_rest VDD VSS rd_driver
xrd8 RSEL_B8 rvg_rest VDD VSS rd_driver
xrd9 RSEL_B9 rvg_rest VDD VSS rd_driver
xrd10 RSEL_B10 rvg_rest VDD VSS rd_driver
xrd11 RSEL_B11 rvg_rest VDD VSS rd_driver
xrd12 RSEL_B12 rvg_rest VDD VSS rd_driver
xrd13 RSEL_B13 rvg_rest VDD VSS rd_driver
xrd14 RSEL_B14 rvg_rest VDD VSS rd_driver
xrd15 RSEL_B15 rvg_rest VDD VSS rd_driver
rrvg_rest_a rvg_rest rvg_rest_a 0.52
crvg_rest_a rvg_rest_a VSS 98f ; 14 near halves of 64 um rows
rrvg_rest_b rvg_rest_a rvg_rest_b 0.52
crvg_rest_b rvg_rest_b VSS 98f ; 14 far halves
cwwl2 WWL2 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl3 WWL3 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl4 WWL4 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl5 WWL5 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl6 WWL6 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl7 WWL7 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl8 WWL8 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl9 WWL9 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl10 WWL10 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl11 WWL11 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl12 WWL12 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl13 WWL13 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl14 WWL14 VSS 10.5f ; 64 um of row and 6 um to the decoder
cwwl15 WWL15 VSS 10.5f ; 64 um of row and 6 um to the decoder

* READ PORTS OF ROWS 2 TO 15
* Per column, the fourteen MR devices as one kit device with m=14, gate on VDD
* as for a stored 0, which pulls RBL up hardest. One device 14 times as wide
* falls in another width bin and set RBL0 36 to 100 mV higher than fourteen
* separate devices at ss, ff and fs. With m=14 the operating point matched
* them to every printed digit.
xmr_rest0 RBL0 VDD rvg_rest_a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest1 RBL1 VDD rvg_rest_a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest2 RBL2 VDD rvg_rest_a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest3 RBL3 VDD rvg_rest_a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest4 RBL4 VDD rvg_rest_a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest5 RBL5 VDD rvg_rest_a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest6 RBL6 VDD rvg_rest_a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest7 RBL7 VDD rvg_rest_a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest8 RBL8 VDD rvg_rest_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest9 RBL9 VDD rvg_rest_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest10 RBL10 VDD rvg_rest_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest11 RBL11 VDD rvg_rest_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest12 RBL12 VDD rvg_rest_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest13 RBL13 VDD rvg_rest_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest14 RBL14 VDD rvg_rest_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
xmr_rest15 RBL15 VDD rvg_rest_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14

* COLUMNS
crbl0 RBL0 VSS 9f ; 48 um of array and 12 um to the slice
xpc0 RBL0 PCH_B PCH VDD rbl_precharge
crbl1 RBL1 VSS 9f ; 48 um of array and 12 um to the slice
xpc1 RBL1 PCH_B PCH VDD rbl_precharge
crbl2 RBL2 VSS 9f ; 48 um of array and 12 um to the slice
xpc2 RBL2 PCH_B PCH VDD rbl_precharge
crbl3 RBL3 VSS 9f ; 48 um of array and 12 um to the slice
xpc3 RBL3 PCH_B PCH VDD rbl_precharge
crbl4 RBL4 VSS 9f ; 48 um of array and 12 um to the slice
xpc4 RBL4 PCH_B PCH VDD rbl_precharge
crbl5 RBL5 VSS 9f ; 48 um of array and 12 um to the slice
xpc5 RBL5 PCH_B PCH VDD rbl_precharge
crbl6 RBL6 VSS 9f ; 48 um of array and 12 um to the slice
xpc6 RBL6 PCH_B PCH VDD rbl_precharge
crbl7 RBL7 VSS 9f ; 48 um of array and 12 um to the slice
xpc7 RBL7 PCH_B PCH VDD rbl_precharge
crbl8 RBL8 VSS 9f ; 48 um of array and 12 um to the slice
xpc8 RBL8 PCH_B PCH VDD rbl_precharge
crbl9 RBL9 VSS 9f ; 48 um of array and 12 um to the slice
xpc9 RBL9 PCH_B PCH VDD rbl_precharge
crbl10 RBL10 VSS 9f ; 48 um of array and 12 um to the slice
xpc10 RBL10 PCH_B PCH VDD rbl_precharge
crbl11 RBL11 VSS 9f ; 48 um of array and 12 um to the slice
xpc11 RBL11 PCH_B PCH VDD rbl_precharge
crbl12 RBL12 VSS 9f ; 48 um of array and 12 um to the slice
xpc12 RBL12 PCH_B PCH VDD rbl_precharge
crbl13 RBL13 VSS 9f ; 48 um of array and 12 um to the slice
xpc13 RBL13 PCH_B PCH VDD rbl_precharge
crbl14 RBL14 VSS 9f ; 48 um of array and 12 um to the slice
xpc14 RBL14 PCH_B PCH VDD rbl_precharge
crbl15 RBL15 VSS 9f ; 48 um of array and 12 um to the slice
xpc15 RBL15 PCH_B PCH VDD rbl_precharge

* REFERENCE
xref0 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref1 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref2 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref3 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref4 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref5 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref6 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref7 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref8 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref9 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref10 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref11 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref12 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref13 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref14 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
xref15 VREF RVGR PCH_B TM HOLD VDD VSS vref_replica
cref VREF VSS 144f ; 16 replica bitlines, each 48 um of array and 12 um to its slice

* SENSE
xsa0 RBL0 VREF SAE DOUT0 VDD VSS sense_slice
xsa1 RBL1 VREF SAE DOUT1 VDD VSS sense_slice
xsa2 RBL2 VREF SAE DOUT2 VDD VSS sense_slice
xsa3 RBL3 VREF SAE DOUT3 VDD VSS sense_slice
xsa4 RBL4 VREF SAE DOUT4 VDD VSS sense_slice
xsa5 RBL5 VREF SAE DOUT5 VDD VSS sense_slice
xsa6 RBL6 VREF SAE DOUT6 VDD VSS sense_slice
xsa7 RBL7 VREF SAE DOUT7 VDD VSS sense_slice
xsa8 RBL8 VREF SAE DOUT8 VDD VSS sense_slice
xsa9 RBL9 VREF SAE DOUT9 VDD VSS sense_slice
xsa10 RBL10 VREF SAE DOUT10 VDD VSS sense_slice
xsa11 RBL11 VREF SAE DOUT11 VDD VSS sense_slice
xsa12 RBL12 VREF SAE DOUT12 VDD VSS sense_slice
xsa13 RBL13 VREF SAE DOUT13 VDD VSS sense_slice
xsa14 RBL14 VREF SAE DOUT14 VDD VSS sense_slice
xsa15 RBL15 VREF SAE DOUT15 VDD VSS sense_slice

* WIRE LOADS
* as at the macro's top level; the write drivers' inputs are left out
cvref VREF VSS 10f ; 64 um across the slices
csae SAE VSS 12.6f ; 64 um across the slices and 20 um from control
chold HOLD VSS 10.5f ; 70 um from control across the replicas
cpch PCH_B VSS 190f ; 16 rows of 70 um and two 70 um lines along the slices
cwde WDE VSS 11f ; 64 um along the write drivers and 10 um from control
crsel0 RSEL_B0 VSS 1.5f ; 10 um from decoder to rd_driver
crsel1 RSEL_B1 VSS 1.5f ; 10 um from decoder to rd_driver
crsel2 RSEL_B2 VSS 1.5f ; 10 um from decoder to rd_driver
crsel3 RSEL_B3 VSS 1.5f ; 10 um from decoder to rd_driver
crsel4 RSEL_B4 VSS 1.5f ; 10 um from decoder to rd_driver
crsel5 RSEL_B5 VSS 1.5f ; 10 um from decoder to rd_driver
crsel6 RSEL_B6 VSS 1.5f ; 10 um from decoder to rd_driver
crsel7 RSEL_B7 VSS 1.5f ; 10 um from decoder to rd_driver
crsel8 RSEL_B8 VSS 1.5f ; 10 um from decoder to rd_driver
crsel9 RSEL_B9 VSS 1.5f ; 10 um from decoder to rd_driver
crsel10 RSEL_B10 VSS 1.5f ; 10 um from decoder to rd_driver
crsel11 RSEL_B11 VSS 1.5f ; 10 um from decoder to rd_driver
crsel12 RSEL_B12 VSS 1.5f ; 10 um from decoder to rd_driver
crsel13 RSEL_B13 VSS 1.5f ; 10 um from decoder to rd_driver
crsel14 RSEL_B14 VSS 1.5f ; 10 um from decoder to rd_driver
crsel15 RSEL_B15 VSS 1.5f ; 10 um from decoder to rd_driver
cdout0 DOUT0 VSS 4.5f ; 30 um to the macro's edge
cdout1 DOUT1 VSS 4.5f ; 30 um to the macro's edge
cdout2 DOUT2 VSS 4.5f ; 30 um to the macro's edge
cdout3 DOUT3 VSS 4.5f ; 30 um to the macro's edge
cdout4 DOUT4 VSS 4.5f ; 30 um to the macro's edge
cdout5 DOUT5 VSS 4.5f ; 30 um to the macro's edge
cdout6 DOUT6 VSS 4.5f ; 30 um to the macro's edge
cdout7 DOUT7 VSS 4.5f ; 30 um to the macro's edge
cdout8 DOUT8 VSS 4.5f ; 30 um to the macro's edge
cdout9 DOUT9 VSS 4.5f ; 30 um to the macro's edge
cdout10 DOUT10 VSS 4.5f ; 30 um to the macro's edge
cdout11 DOUT11 VSS 4.5f ; 30 um to the macro's edge
cdout12 DOUT12 VSS 4.5f ; 30 um to the macro's edge
cdout13 DOUT13 VSS 4.5f ; 30 um to the macro's edge
cdout14 DOUT14 VSS 4.5f ; 30 um to the macro's edge
cdout15 DOUT15 VSS 4.5f ; 30 um to the macro's edge
cclk CLK VSS 3f ; 20 um from the pin to control
ccen CEN VSS 3f ; 20 um from the pin to its latch
cwe WE VSS 3f ; 20 um from the pin to its latch
caddr0 ADDR0 VSS 3f ; 20 um from the pin to its latch
caddr1 ADDR1 VSS 3f ; 20 um from the pin to its latch
caddr2 ADDR2 VSS 3f ; 20 um from the pin to its latch
caddr3 ADDR3 VSS 3f ; 20 um from the pin to its latch
cdin0 DIN0 VSS 3f ; 20 um from the pin to its latch
cdin1 DIN1 VSS 3f ; 20 um from the pin to its latch
cdin2 DIN2 VSS 3f ; 20 um from the pin to its latch
cdin3 DIN3 VSS 3f ; 20 um from the pin to its latch
cdin4 DIN4 VSS 3f ; 20 um from the pin to its latch
cdin5 DIN5 VSS 3f ; 20 um from the pin to its latch
cdin6 DIN6 VSS 3f ; 20 um from the pin to its latch
cdin7 DIN7 VSS 3f ; 20 um from the pin to its latch
cdin8 DIN8 VSS 3f ; 20 um from the pin to its latch
cdin9 DIN9 VSS 3f ; 20 um from the pin to its latch
cdin10 DIN10 VSS 3f ; 20 um from the pin to its latch
cdin11 DIN11 VSS 3f ; 20 um from the pin to its latch
cdin12 DIN12 VSS 3f ; 20 um from the pin to its latch
cdin13 DIN13 VSS 3f ; 20 um from the pin to its latch
cdin14 DIN14 VSS 3f ; 20 um from the pin to its latch
cdin15 DIN15 VSS 3f ; 20 um from the pin to its latch
cwmask0 WMASK0 VSS 3f ; 20 um from the pin to its latch
cwmask1 WMASK1 VSS 3f ; 20 um from the pin to its latch
cwmask2 WMASK2 VSS 3f ; 20 um from the pin to its latch
cwmask3 WMASK3 VSS 3f ; 20 um from the pin to its latch
cwmask4 WMASK4 VSS 3f ; 20 um from the pin to its latch
cwmask5 WMASK5 VSS 3f ; 20 um from the pin to its latch
cwmask6 WMASK6 VSS 3f ; 20 um from the pin to its latch
cwmask7 WMASK7 VSS 3f ; 20 um from the pin to its latch
cwmask8 WMASK8 VSS 3f ; 20 um from the pin to its latch
cwmask9 WMASK9 VSS 3f ; 20 um from the pin to its latch
cwmask10 WMASK10 VSS 3f ; 20 um from the pin to its latch
cwmask11 WMASK11 VSS 3f ; 20 um from the pin to its latch
cwmask12 WMASK12 VSS 3f ; 20 um from the pin to its latch
cwmask13 WMASK13 VSS 3f ; 20 um from the pin to its latch
cwmask14 WMASK14 VSS 3f ; 20 um from the pin to its latch
cwmask15 WMASK15 VSS 3f ; 20 um from the pin to its latch
ctm TM VSS 10.5f ; 70 um from the pin across the replicas
crwe RWE VSS 10.5f ; 70 um from control along the read gates
cwwe WWE VSS 9.6f ; 64 um from control along the write gates
ca0 A0 VSS 3f ; 20 um from control to the predecoders
ca1 A1 VSS 3f ; 20 um from control to the predecoders
ca2 A2 VSS 3f ; 20 um from control to the predecoders
ca3 A3 VSS 3f ; 20 um from control to the predecoders
cdata0 DATA0 VSS 0.6f ; 4 um from control to column 0
cdata1 DATA1 VSS 1.2f ; 8 um from control to column 1
cdata2 DATA2 VSS 1.8f ; 12 um from control to column 2
cdata3 DATA3 VSS 2.4f ; 16 um from control to column 3
cdata4 DATA4 VSS 3f ; 20 um from control to column 4
cdata5 DATA5 VSS 3.6f ; 24 um from control to column 5
cdata6 DATA6 VSS 4.2f ; 28 um from control to column 6
cdata7 DATA7 VSS 4.8f ; 32 um from control to column 7
cdata8 DATA8 VSS 5.4f ; 36 um from control to column 8
cdata9 DATA9 VSS 6f ; 40 um from control to column 9
cdata10 DATA10 VSS 6.6f ; 44 um from control to column 10
cdata11 DATA11 VSS 7.2f ; 48 um from control to column 11
cdata12 DATA12 VSS 7.8f ; 52 um from control to column 12
cdata13 DATA13 VSS 8.4f ; 56 um from control to column 13
cdata14 DATA14 VSS 9f ; 60 um from control to column 14
cdata15 DATA15 VSS 9.6f ; 64 um from control to column 15
cmask0 MASK0 VSS 0.6f ; 4 um from control to column 0
cmask1 MASK1 VSS 1.2f ; 8 um from control to column 1
cmask2 MASK2 VSS 1.8f ; 12 um from control to column 2
cmask3 MASK3 VSS 2.4f ; 16 um from control to column 3
cmask4 MASK4 VSS 3f ; 20 um from control to column 4
cmask5 MASK5 VSS 3.6f ; 24 um from control to column 5
cmask6 MASK6 VSS 4.2f ; 28 um from control to column 6
cmask7 MASK7 VSS 4.8f ; 32 um from control to column 7
cmask8 MASK8 VSS 5.4f ; 36 um from control to column 8
cmask9 MASK9 VSS 6f ; 40 um from control to column 9
cmask10 MASK10 VSS 6.6f ; 44 um from control to column 10
cmask11 MASK11 VSS 7.2f ; 48 um from control to column 11
cmask12 MASK12 VSS 7.8f ; 52 um from control to column 12
cmask13 MASK13 VSS 8.4f ; 56 um from control to column 13
cmask14 MASK14 VSS 9f ; 60 um from control to column 14
cmask15 MASK15 VSS 9.6f ; 64 um from control to column 15
cwwl_sense0 WWL0 VSS 1.5f ; 10 um from the decoder down to the word-line sense
cwwl_sense1 WWL1 VSS 1.95f ; 13 um from the decoder down to the word-line sense
cwwl_sense2 WWL2 VSS 2.4f ; 16 um from the decoder down to the word-line sense
cwwl_sense3 WWL3 VSS 2.85f ; 19 um from the decoder down to the word-line sense
cwwl_sense4 WWL4 VSS 3.3f ; 22 um from the decoder down to the word-line sense
cwwl_sense5 WWL5 VSS 3.75f ; 25 um from the decoder down to the word-line sense
cwwl_sense6 WWL6 VSS 4.2f ; 28 um from the decoder down to the word-line sense
cwwl_sense7 WWL7 VSS 4.65f ; 31 um from the decoder down to the word-line sense
cwwl_sense8 WWL8 VSS 5.1f ; 34 um from the decoder down to the word-line sense
cwwl_sense9 WWL9 VSS 5.55f ; 37 um from the decoder down to the word-line sense
cwwl_sense10 WWL10 VSS 6f ; 40 um from the decoder down to the word-line sense
cwwl_sense11 WWL11 VSS 6.45f ; 43 um from the decoder down to the word-line sense
cwwl_sense12 WWL12 VSS 6.9f ; 46 um from the decoder down to the word-line sense
cwwl_sense13 WWL13 VSS 7.35f ; 49 um from the decoder down to the word-line sense
cwwl_sense14 WWL14 VSS 7.8f ; 52 um from the decoder down to the word-line sense
cwwl_sense15 WWL15 VSS 8.25f ; 55 um from the decoder down to the word-line sense

.ends sram16x16
