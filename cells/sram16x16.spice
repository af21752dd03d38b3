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

* PCH
* The gate of every column precharge's injection dummy. Made here because a
* 101st port on control left its supply unconnected in ngspice.
xpch_p PCH PCH_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpch_n PCH PCH_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECODER
xdecoder A0 A1 A2 A3 RWE WWE
+ RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 RSEL_B4 RSEL_B5 RSEL_B6 RSEL_B7 RSEL_B8 RSEL_B9 RSEL_B10 RSEL_B11 RSEL_B12 RSEL_B13 RSEL_B14 RSEL_B15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS decoder

* ARRAY
xarray WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ RVG0 RVG1 RVG2 RVG3 RVG4 RVG5 RVG6 RVG7 RVG8 RVG9 RVG10 RVG11 RVG12 RVG13 RVG14 RVG15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PCH_B VDD VSS array16x16

* ROW DRIVERS
xrd0 RSEL_B0 RVG0 VDD VSS rd_driver
xrd1 RSEL_B1 RVG1 VDD VSS rd_driver
xrd2 RSEL_B2 RVG2 VDD VSS rd_driver
xrd3 RSEL_B3 RVG3 VDD VSS rd_driver
xrd4 RSEL_B4 RVG4 VDD VSS rd_driver
xrd5 RSEL_B5 RVG5 VDD VSS rd_driver
xrd6 RSEL_B6 RVG6 VDD VSS rd_driver
xrd7 RSEL_B7 RVG7 VDD VSS rd_driver
xrd8 RSEL_B8 RVG8 VDD VSS rd_driver
xrd9 RSEL_B9 RVG9 VDD VSS rd_driver
xrd10 RSEL_B10 RVG10 VDD VSS rd_driver
xrd11 RSEL_B11 RVG11 VDD VSS rd_driver
xrd12 RSEL_B12 RVG12 VDD VSS rd_driver
xrd13 RSEL_B13 RVG13 VDD VSS rd_driver
xrd14 RSEL_B14 RVG14 VDD VSS rd_driver
xrd15 RSEL_B15 RVG15 VDD VSS rd_driver

* WRITE DRIVERS
xwd0 DATA0 MASK0 WDE WBL0 WBLB0 VDD VSS write_driver
xwd1 DATA1 MASK1 WDE WBL1 WBLB1 VDD VSS write_driver
xwd2 DATA2 MASK2 WDE WBL2 WBLB2 VDD VSS write_driver
xwd3 DATA3 MASK3 WDE WBL3 WBLB3 VDD VSS write_driver
xwd4 DATA4 MASK4 WDE WBL4 WBLB4 VDD VSS write_driver
xwd5 DATA5 MASK5 WDE WBL5 WBLB5 VDD VSS write_driver
xwd6 DATA6 MASK6 WDE WBL6 WBLB6 VDD VSS write_driver
xwd7 DATA7 MASK7 WDE WBL7 WBLB7 VDD VSS write_driver
xwd8 DATA8 MASK8 WDE WBL8 WBLB8 VDD VSS write_driver
xwd9 DATA9 MASK9 WDE WBL9 WBLB9 VDD VSS write_driver
xwd10 DATA10 MASK10 WDE WBL10 WBLB10 VDD VSS write_driver
xwd11 DATA11 MASK11 WDE WBL11 WBLB11 VDD VSS write_driver
xwd12 DATA12 MASK12 WDE WBL12 WBLB12 VDD VSS write_driver
xwd13 DATA13 MASK13 WDE WBL13 WBLB13 VDD VSS write_driver
xwd14 DATA14 MASK14 WDE WBL14 WBLB14 VDD VSS write_driver
xwd15 DATA15 MASK15 WDE WBL15 WBLB15 VDD VSS write_driver

* PRECHARGE
xpc0 RBL0 PCH_B PCH VDD rbl_precharge
xpc1 RBL1 PCH_B PCH VDD rbl_precharge
xpc2 RBL2 PCH_B PCH VDD rbl_precharge
xpc3 RBL3 PCH_B PCH VDD rbl_precharge
xpc4 RBL4 PCH_B PCH VDD rbl_precharge
xpc5 RBL5 PCH_B PCH VDD rbl_precharge
xpc6 RBL6 PCH_B PCH VDD rbl_precharge
xpc7 RBL7 PCH_B PCH VDD rbl_precharge
xpc8 RBL8 PCH_B PCH VDD rbl_precharge
xpc9 RBL9 PCH_B PCH VDD rbl_precharge
xpc10 RBL10 PCH_B PCH VDD rbl_precharge
xpc11 RBL11 PCH_B PCH VDD rbl_precharge
xpc12 RBL12 PCH_B PCH VDD rbl_precharge
xpc13 RBL13 PCH_B PCH VDD rbl_precharge
xpc14 RBL14 PCH_B PCH VDD rbl_precharge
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
cvref VREF VSS 10f ; 64 um across the slices
csae SAE VSS 12.6f ; 64 um across the slices and 20 um from control
chold HOLD VSS 10.5f ; 70 um from control across the replicas
cpch_dummy PCH VSS 10.5f ; 70 um along the column precharges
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
