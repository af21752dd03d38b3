* Path from CLK to RVG and SAE, SAE to DOUT, and the write sequence
.include $ROOT/cells/array16x16.spice
.include $ROOT/cells/decoder.spice
.include $ROOT/cells/control.spice

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
* control and decoder on their own sources, for their share of the current
vcontrol control_supply 0 {vdd}
rcontrol control_supply vdd_control 0.2
vdecoder decoder_supply 0 {vdd}
rdecoder decoder_supply vdd_decoder 0.2

* CLOCK
* 20 MHz, first rising edge at 20 ns
vclock clock_source 0 pulse(0 {vdd} 20n 200p 200p 24.8n 50n)
rclock clock_source CLK 300

* CYCLES
* read row 5 (all 1), read row 6 (all 0), write 0x5555 into row 9, idle,
* read row 9. Inputs change 7 ns into each low phase.
vcen cen_source 0 pwl(0 0 152n 0 152.2n {vdd} 202n {vdd} 202.2n 0)
rcen cen_source CEN 1k
vwe we_source 0 pwl(0 0 102n 0 102.2n {vdd} 152n {vdd} 152.2n 0)
rwe we_source WE 1k
vaddr0 addr0_source 0 pwl(0 {vdd} 52n {vdd} 52.2n 0 102n 0 102.2n {vdd})
raddr0 addr0_source ADDR0 1k
vaddr1 addr1_source 0 pwl(0 0 52n 0 52.2n {vdd} 102n {vdd} 102.2n 0)
raddr1 addr1_source ADDR1 1k
vaddr2 addr2_source 0 pwl(0 {vdd} 102n {vdd} 102.2n 0)
raddr2 addr2_source ADDR2 1k
vaddr3 addr3_source 0 pwl(0 0 102n 0 102.2n {vdd})
raddr3 addr3_source ADDR3 1k
vdata_one data_one 0 {vdd}
vdata_zero data_zero 0 0
rdin0 data_one DIN0 1k
rdin1 data_zero DIN1 1k
rdin2 data_one DIN2 1k
rdin3 data_zero DIN3 1k
rdin4 data_one DIN4 1k
rdin5 data_zero DIN5 1k
rdin6 data_one DIN6 1k
rdin7 data_zero DIN7 1k
rdin8 data_one DIN8 1k
rdin9 data_zero DIN9 1k
rdin10 data_one DIN10 1k
rdin11 data_zero DIN11 1k
rdin12 data_one DIN12 1k
rdin13 data_zero DIN13 1k
rdin14 data_one DIN14 1k
rdin15 data_zero DIN15 1k
rwmask0 data_one WMASK0 1k
rwmask1 data_one WMASK1 1k
rwmask2 data_one WMASK2 1k
rwmask3 data_one WMASK3 1k
rwmask4 data_one WMASK4 1k
rwmask5 data_one WMASK5 1k
rwmask6 data_one WMASK6 1k
rwmask7 data_one WMASK7 1k
rwmask8 data_one WMASK8 1k
rwmask9 data_one WMASK9 1k
rwmask10 data_one WMASK10 1k
rwmask11 data_one WMASK11 1k
rwmask12 data_one WMASK12 1k
rwmask13 data_one WMASK13 1k
rwmask14 data_one WMASK14 1k
rwmask15 data_one WMASK15 1k
vtm tm_source 0 0
rtm tm_source TM 1k

* CONTROL AND DECODER
xcontrol CLK CEN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ WMASK0 WMASK1 WMASK2 WMASK3 WMASK4 WMASK5 WMASK6 WMASK7 WMASK8 WMASK9 WMASK10 WMASK11 WMASK12 WMASK13 WMASK14 WMASK15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ A0 A1 A2 A3
+ DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15
+ MASK0 MASK1 MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10 MASK11 MASK12 MASK13 MASK14 MASK15
+ RWE WWE WDE SAE PCH_B RVGR HOLD vdd_control 0 control
* PCH, as at the macro's top level
xpch_p PCH PCH_B vdd_control vdd_control sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpch_n PCH PCH_B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecoder A0 A1 A2 A3 RWE WWE
+ RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 RSEL_B4 RSEL_B5 RSEL_B6 RSEL_B7 RSEL_B8 RSEL_B9 RSEL_B10 RSEL_B11 RSEL_B12 RSEL_B13 RSEL_B14 RSEL_B15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ vdd_decoder 0 decoder

* ROW DRIVERS
crsel0 RSEL_B0 0 1.5f
crsel1 RSEL_B1 0 1.5f
crsel2 RSEL_B2 0 1.5f
crsel3 RSEL_B3 0 1.5f
crsel4 RSEL_B4 0 1.5f
crsel5 RSEL_B5 0 1.5f
crsel6 RSEL_B6 0 1.5f
crsel7 RSEL_B7 0 1.5f
crsel8 RSEL_B8 0 1.5f
crsel9 RSEL_B9 0 1.5f
crsel10 RSEL_B10 0 1.5f
crsel11 RSEL_B11 0 1.5f
crsel12 RSEL_B12 0 1.5f
crsel13 RSEL_B13 0 1.5f
crsel14 RSEL_B14 0 1.5f
crsel15 RSEL_B15 0 1.5f
xrow0 RSEL_B0 RVG0 vdd 0 rd_driver
xrow1 RSEL_B1 RVG1 vdd 0 rd_driver
xrow2 RSEL_B2 RVG2 vdd 0 rd_driver
xrow3 RSEL_B3 RVG3 vdd 0 rd_driver
xrow4 RSEL_B4 RVG4 vdd 0 rd_driver
xrow5 RSEL_B5 RVG5 vdd 0 rd_driver
xrow6 RSEL_B6 RVG6 vdd 0 rd_driver
xrow7 RSEL_B7 RVG7 vdd 0 rd_driver
xrow8 RSEL_B8 RVG8 vdd 0 rd_driver
xrow9 RSEL_B9 RVG9 vdd 0 rd_driver
xrow10 RSEL_B10 RVG10 vdd 0 rd_driver
xrow11 RSEL_B11 RVG11 vdd 0 rd_driver
xrow12 RSEL_B12 RVG12 vdd 0 rd_driver
xrow13 RSEL_B13 RVG13 vdd 0 rd_driver
xrow14 RSEL_B14 RVG14 vdd 0 rd_driver
xrow15 RSEL_B15 RVG15 vdd 0 rd_driver

* ARRAY
xarray WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ RVG0 RVG1 RVG2 RVG3 RVG4 RVG5 RVG6 RVG7 RVG8 RVG9 RVG10 RVG11 RVG12 RVG13 RVG14 RVG15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PCH_B vdd 0 array16x16

* COLUMNS
xwrite0 DATA0 MASK0 WDE WBL0 WBLB0 vdd 0 write_driver
xwrite1 DATA1 MASK1 WDE WBL1 WBLB1 vdd 0 write_driver
xwrite2 DATA2 MASK2 WDE WBL2 WBLB2 vdd 0 write_driver
xwrite3 DATA3 MASK3 WDE WBL3 WBLB3 vdd 0 write_driver
xwrite4 DATA4 MASK4 WDE WBL4 WBLB4 vdd 0 write_driver
xwrite5 DATA5 MASK5 WDE WBL5 WBLB5 vdd 0 write_driver
xwrite6 DATA6 MASK6 WDE WBL6 WBLB6 vdd 0 write_driver
xwrite7 DATA7 MASK7 WDE WBL7 WBLB7 vdd 0 write_driver
xwrite8 DATA8 MASK8 WDE WBL8 WBLB8 vdd 0 write_driver
xwrite9 DATA9 MASK9 WDE WBL9 WBLB9 vdd 0 write_driver
xwrite10 DATA10 MASK10 WDE WBL10 WBLB10 vdd 0 write_driver
xwrite11 DATA11 MASK11 WDE WBL11 WBLB11 vdd 0 write_driver
xwrite12 DATA12 MASK12 WDE WBL12 WBLB12 vdd 0 write_driver
xwrite13 DATA13 MASK13 WDE WBL13 WBLB13 vdd 0 write_driver
xwrite14 DATA14 MASK14 WDE WBL14 WBLB14 vdd 0 write_driver
xwrite15 DATA15 MASK15 WDE WBL15 WBLB15 vdd 0 write_driver
xprecharge0 RBL0 PCH_B PCH vdd rbl_precharge
xprecharge1 RBL1 PCH_B PCH vdd rbl_precharge
xprecharge2 RBL2 PCH_B PCH vdd rbl_precharge
xprecharge3 RBL3 PCH_B PCH vdd rbl_precharge
xprecharge4 RBL4 PCH_B PCH vdd rbl_precharge
xprecharge5 RBL5 PCH_B PCH vdd rbl_precharge
xprecharge6 RBL6 PCH_B PCH vdd rbl_precharge
xprecharge7 RBL7 PCH_B PCH vdd rbl_precharge
xprecharge8 RBL8 PCH_B PCH vdd rbl_precharge
xprecharge9 RBL9 PCH_B PCH vdd rbl_precharge
xprecharge10 RBL10 PCH_B PCH vdd rbl_precharge
xprecharge11 RBL11 PCH_B PCH vdd rbl_precharge
xprecharge12 RBL12 PCH_B PCH vdd rbl_precharge
xprecharge13 RBL13 PCH_B PCH vdd rbl_precharge
xprecharge14 RBL14 PCH_B PCH vdd rbl_precharge
xprecharge15 RBL15 PCH_B PCH vdd rbl_precharge
xreplica0 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica1 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica2 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica3 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica4 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica5 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica6 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica7 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica8 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica9 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica10 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica11 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica12 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica13 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica14 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
xreplica15 VREF RVGR PCH_B TM HOLD vdd 0 vref_replica
cbitlines VREF 0 144f ; 16 replica bitlines, each 48 um of array and 12 um to its slice
xslice0 RBL0 VREF SAE DOUT0 vdd 0 sense_slice
xslice1 RBL1 VREF SAE DOUT1 vdd 0 sense_slice
xslice2 RBL2 VREF SAE DOUT2 vdd 0 sense_slice
xslice3 RBL3 VREF SAE DOUT3 vdd 0 sense_slice
xslice4 RBL4 VREF SAE DOUT4 vdd 0 sense_slice
xslice5 RBL5 VREF SAE DOUT5 vdd 0 sense_slice
xslice6 RBL6 VREF SAE DOUT6 vdd 0 sense_slice
xslice7 RBL7 VREF SAE DOUT7 vdd 0 sense_slice
xslice8 RBL8 VREF SAE DOUT8 vdd 0 sense_slice
xslice9 RBL9 VREF SAE DOUT9 vdd 0 sense_slice
xslice10 RBL10 VREF SAE DOUT10 vdd 0 sense_slice
xslice11 RBL11 VREF SAE DOUT11 vdd 0 sense_slice
xslice12 RBL12 VREF SAE DOUT12 vdd 0 sense_slice
xslice13 RBL13 VREF SAE DOUT13 vdd 0 sense_slice
xslice14 RBL14 VREF SAE DOUT14 vdd 0 sense_slice
xslice15 RBL15 VREF SAE DOUT15 vdd 0 sense_slice

* WIRES AT THE TOP LEVEL
cpch_b PCH_B 0 190f ; 16 rows of 70 um and two 70 um lines along the slices
csae SAE 0 12.6f ; 84 um
chold HOLD 0 10.5f ; 70 um from control across the replicas
cwde WDE 0 11f ; 74 um
cvref VREF 0 10f ; 64 um
cclk CLK 0 3f ; 20 um from the pin to control
ccen CEN 0 3f ; 20 um from the pin to its latch
cwe WE 0 3f ; 20 um from the pin to its latch
caddr0 ADDR0 0 3f ; 20 um from the pin to its latch
caddr1 ADDR1 0 3f ; 20 um from the pin to its latch
caddr2 ADDR2 0 3f ; 20 um from the pin to its latch
caddr3 ADDR3 0 3f ; 20 um from the pin to its latch
cdin0 DIN0 0 3f ; 20 um from the pin to its latch
cdin1 DIN1 0 3f ; 20 um from the pin to its latch
cdin2 DIN2 0 3f ; 20 um from the pin to its latch
cdin3 DIN3 0 3f ; 20 um from the pin to its latch
cdin4 DIN4 0 3f ; 20 um from the pin to its latch
cdin5 DIN5 0 3f ; 20 um from the pin to its latch
cdin6 DIN6 0 3f ; 20 um from the pin to its latch
cdin7 DIN7 0 3f ; 20 um from the pin to its latch
cdin8 DIN8 0 3f ; 20 um from the pin to its latch
cdin9 DIN9 0 3f ; 20 um from the pin to its latch
cdin10 DIN10 0 3f ; 20 um from the pin to its latch
cdin11 DIN11 0 3f ; 20 um from the pin to its latch
cdin12 DIN12 0 3f ; 20 um from the pin to its latch
cdin13 DIN13 0 3f ; 20 um from the pin to its latch
cdin14 DIN14 0 3f ; 20 um from the pin to its latch
cdin15 DIN15 0 3f ; 20 um from the pin to its latch
cwmask0 WMASK0 0 3f ; 20 um from the pin to its latch
cwmask1 WMASK1 0 3f ; 20 um from the pin to its latch
cwmask2 WMASK2 0 3f ; 20 um from the pin to its latch
cwmask3 WMASK3 0 3f ; 20 um from the pin to its latch
cwmask4 WMASK4 0 3f ; 20 um from the pin to its latch
cwmask5 WMASK5 0 3f ; 20 um from the pin to its latch
cwmask6 WMASK6 0 3f ; 20 um from the pin to its latch
cwmask7 WMASK7 0 3f ; 20 um from the pin to its latch
cwmask8 WMASK8 0 3f ; 20 um from the pin to its latch
cwmask9 WMASK9 0 3f ; 20 um from the pin to its latch
cwmask10 WMASK10 0 3f ; 20 um from the pin to its latch
cwmask11 WMASK11 0 3f ; 20 um from the pin to its latch
cwmask12 WMASK12 0 3f ; 20 um from the pin to its latch
cwmask13 WMASK13 0 3f ; 20 um from the pin to its latch
cwmask14 WMASK14 0 3f ; 20 um from the pin to its latch
cwmask15 WMASK15 0 3f ; 20 um from the pin to its latch
ctm TM 0 10.5f ; 70 um from the pin across the replicas
crwe RWE 0 10.5f ; 70 um from control along the read gates
cwwe WWE 0 9.6f ; 64 um from control along the write gates
ca0 A0 0 3f ; 20 um from control to the predecoders
ca1 A1 0 3f ; 20 um from control to the predecoders
ca2 A2 0 3f ; 20 um from control to the predecoders
ca3 A3 0 3f ; 20 um from control to the predecoders
cdata0 DATA0 0 0.6f ; 4 um from control to column 0
cdata1 DATA1 0 1.2f ; 8 um from control to column 1
cdata2 DATA2 0 1.8f ; 12 um from control to column 2
cdata3 DATA3 0 2.4f ; 16 um from control to column 3
cdata4 DATA4 0 3f ; 20 um from control to column 4
cdata5 DATA5 0 3.6f ; 24 um from control to column 5
cdata6 DATA6 0 4.2f ; 28 um from control to column 6
cdata7 DATA7 0 4.8f ; 32 um from control to column 7
cdata8 DATA8 0 5.4f ; 36 um from control to column 8
cdata9 DATA9 0 6f ; 40 um from control to column 9
cdata10 DATA10 0 6.6f ; 44 um from control to column 10
cdata11 DATA11 0 7.2f ; 48 um from control to column 11
cdata12 DATA12 0 7.8f ; 52 um from control to column 12
cdata13 DATA13 0 8.4f ; 56 um from control to column 13
cdata14 DATA14 0 9f ; 60 um from control to column 14
cdata15 DATA15 0 9.6f ; 64 um from control to column 15
cmask0 MASK0 0 0.6f ; 4 um from control to column 0
cmask1 MASK1 0 1.2f ; 8 um from control to column 1
cmask2 MASK2 0 1.8f ; 12 um from control to column 2
cmask3 MASK3 0 2.4f ; 16 um from control to column 3
cmask4 MASK4 0 3f ; 20 um from control to column 4
cmask5 MASK5 0 3.6f ; 24 um from control to column 5
cmask6 MASK6 0 4.2f ; 28 um from control to column 6
cmask7 MASK7 0 4.8f ; 32 um from control to column 7
cmask8 MASK8 0 5.4f ; 36 um from control to column 8
cmask9 MASK9 0 6f ; 40 um from control to column 9
cmask10 MASK10 0 6.6f ; 44 um from control to column 10
cmask11 MASK11 0 7.2f ; 48 um from control to column 11
cmask12 MASK12 0 7.8f ; 52 um from control to column 12
cmask13 MASK13 0 8.4f ; 56 um from control to column 13
cmask14 MASK14 0 9f ; 60 um from control to column 14
cmask15 MASK15 0 9.6f ; 64 um from control to column 15
cwwl_sense0 WWL0 0 1.5f ; 10 um from the decoder down to the word-line sense
cwwl_sense1 WWL1 0 1.95f ; 13 um from the decoder down to the word-line sense
cwwl_sense2 WWL2 0 2.4f ; 16 um from the decoder down to the word-line sense
cwwl_sense3 WWL3 0 2.85f ; 19 um from the decoder down to the word-line sense
cwwl_sense4 WWL4 0 3.3f ; 22 um from the decoder down to the word-line sense
cwwl_sense5 WWL5 0 3.75f ; 25 um from the decoder down to the word-line sense
cwwl_sense6 WWL6 0 4.2f ; 28 um from the decoder down to the word-line sense
cwwl_sense7 WWL7 0 4.65f ; 31 um from the decoder down to the word-line sense
cwwl_sense8 WWL8 0 5.1f ; 34 um from the decoder down to the word-line sense
cwwl_sense9 WWL9 0 5.55f ; 37 um from the decoder down to the word-line sense
cwwl_sense10 WWL10 0 6f ; 40 um from the decoder down to the word-line sense
cwwl_sense11 WWL11 0 6.45f ; 43 um from the decoder down to the word-line sense
cwwl_sense12 WWL12 0 6.9f ; 46 um from the decoder down to the word-line sense
cwwl_sense13 WWL13 0 7.35f ; 49 um from the decoder down to the word-line sense
cwwl_sense14 WWL14 0 7.8f ; 52 um from the decoder down to the word-line sense
cwwl_sense15 WWL15 0 8.25f ; 55 um from the decoder down to the word-line sense

* OUTPUT LOADS
* 30 um to the edge, 20 fF of routing and a buf_2
cdout0 DOUT0 0 24.5f
cdout1 DOUT1 0 24.5f
cdout2 DOUT2 0 24.5f
cdout3 DOUT3 0 24.5f
cdout4 DOUT4 0 24.5f
cdout5 DOUT5 0 24.5f
cdout6 DOUT6 0 24.5f
cdout7 DOUT7 0 24.5f
cdout8 DOUT8 0 24.5f
cdout9 DOUT9 0 24.5f
cdout10 DOUT10 0 24.5f
cdout11 DOUT11 0 24.5f
cdout12 DOUT12 0 24.5f
cdout13 DOUT13 0 24.5f
cdout14 DOUT14 0 24.5f
cdout15 DOUT15 0 24.5f
xuser0 DOUT0 0 0 vdd vdd user0 sky130_fd_sc_hd__buf_2
xuser1 DOUT1 0 0 vdd vdd user1 sky130_fd_sc_hd__buf_2
xuser2 DOUT2 0 0 vdd vdd user2 sky130_fd_sc_hd__buf_2
xuser3 DOUT3 0 0 vdd vdd user3 sky130_fd_sc_hd__buf_2
xuser4 DOUT4 0 0 vdd vdd user4 sky130_fd_sc_hd__buf_2
xuser5 DOUT5 0 0 vdd vdd user5 sky130_fd_sc_hd__buf_2
xuser6 DOUT6 0 0 vdd vdd user6 sky130_fd_sc_hd__buf_2
xuser7 DOUT7 0 0 vdd vdd user7 sky130_fd_sc_hd__buf_2
xuser8 DOUT8 0 0 vdd vdd user8 sky130_fd_sc_hd__buf_2
xuser9 DOUT9 0 0 vdd vdd user9 sky130_fd_sc_hd__buf_2
xuser10 DOUT10 0 0 vdd vdd user10 sky130_fd_sc_hd__buf_2
xuser11 DOUT11 0 0 vdd vdd user11 sky130_fd_sc_hd__buf_2
xuser12 DOUT12 0 0 vdd vdd user12 sky130_fd_sc_hd__buf_2
xuser13 DOUT13 0 0 vdd vdd user13 sky130_fd_sc_hd__buf_2
xuser14 DOUT14 0 0 vdd vdd user14 sky130_fd_sc_hd__buf_2
xuser15 DOUT15 0 0 vdd vdd user15 sky130_fd_sc_hd__buf_2

* ARRAY CONTENTS
* row 5 holds ones, every other row zeros
.ic v(xarray.xr0c0.q)=0 v(xarray.xr0c0.qb)={vdd} v(xarray.xr0c1.q)=0 v(xarray.xr0c1.qb)={vdd} v(xarray.xr0c2.q)=0 v(xarray.xr0c2.qb)={vdd} v(xarray.xr0c3.q)=0 v(xarray.xr0c3.qb)={vdd} v(xarray.xr0c4.q)=0 v(xarray.xr0c4.qb)={vdd} v(xarray.xr0c5.q)=0 v(xarray.xr0c5.qb)={vdd} v(xarray.xr0c6.q)=0 v(xarray.xr0c6.qb)={vdd} v(xarray.xr0c7.q)=0 v(xarray.xr0c7.qb)={vdd} v(xarray.xr0c8.q)=0 v(xarray.xr0c8.qb)={vdd} v(xarray.xr0c9.q)=0 v(xarray.xr0c9.qb)={vdd} v(xarray.xr0c10.q)=0 v(xarray.xr0c10.qb)={vdd} v(xarray.xr0c11.q)=0 v(xarray.xr0c11.qb)={vdd} v(xarray.xr0c12.q)=0 v(xarray.xr0c12.qb)={vdd} v(xarray.xr0c13.q)=0 v(xarray.xr0c13.qb)={vdd} v(xarray.xr0c14.q)=0 v(xarray.xr0c14.qb)={vdd} v(xarray.xr0c15.q)=0 v(xarray.xr0c15.qb)={vdd}
.ic v(xarray.xr1c0.q)=0 v(xarray.xr1c0.qb)={vdd} v(xarray.xr1c1.q)=0 v(xarray.xr1c1.qb)={vdd} v(xarray.xr1c2.q)=0 v(xarray.xr1c2.qb)={vdd} v(xarray.xr1c3.q)=0 v(xarray.xr1c3.qb)={vdd} v(xarray.xr1c4.q)=0 v(xarray.xr1c4.qb)={vdd} v(xarray.xr1c5.q)=0 v(xarray.xr1c5.qb)={vdd} v(xarray.xr1c6.q)=0 v(xarray.xr1c6.qb)={vdd} v(xarray.xr1c7.q)=0 v(xarray.xr1c7.qb)={vdd} v(xarray.xr1c8.q)=0 v(xarray.xr1c8.qb)={vdd} v(xarray.xr1c9.q)=0 v(xarray.xr1c9.qb)={vdd} v(xarray.xr1c10.q)=0 v(xarray.xr1c10.qb)={vdd} v(xarray.xr1c11.q)=0 v(xarray.xr1c11.qb)={vdd} v(xarray.xr1c12.q)=0 v(xarray.xr1c12.qb)={vdd} v(xarray.xr1c13.q)=0 v(xarray.xr1c13.qb)={vdd} v(xarray.xr1c14.q)=0 v(xarray.xr1c14.qb)={vdd} v(xarray.xr1c15.q)=0 v(xarray.xr1c15.qb)={vdd}
.ic v(xarray.xr2c0.q)=0 v(xarray.xr2c0.qb)={vdd} v(xarray.xr2c1.q)=0 v(xarray.xr2c1.qb)={vdd} v(xarray.xr2c2.q)=0 v(xarray.xr2c2.qb)={vdd} v(xarray.xr2c3.q)=0 v(xarray.xr2c3.qb)={vdd} v(xarray.xr2c4.q)=0 v(xarray.xr2c4.qb)={vdd} v(xarray.xr2c5.q)=0 v(xarray.xr2c5.qb)={vdd} v(xarray.xr2c6.q)=0 v(xarray.xr2c6.qb)={vdd} v(xarray.xr2c7.q)=0 v(xarray.xr2c7.qb)={vdd} v(xarray.xr2c8.q)=0 v(xarray.xr2c8.qb)={vdd} v(xarray.xr2c9.q)=0 v(xarray.xr2c9.qb)={vdd} v(xarray.xr2c10.q)=0 v(xarray.xr2c10.qb)={vdd} v(xarray.xr2c11.q)=0 v(xarray.xr2c11.qb)={vdd} v(xarray.xr2c12.q)=0 v(xarray.xr2c12.qb)={vdd} v(xarray.xr2c13.q)=0 v(xarray.xr2c13.qb)={vdd} v(xarray.xr2c14.q)=0 v(xarray.xr2c14.qb)={vdd} v(xarray.xr2c15.q)=0 v(xarray.xr2c15.qb)={vdd}
.ic v(xarray.xr3c0.q)=0 v(xarray.xr3c0.qb)={vdd} v(xarray.xr3c1.q)=0 v(xarray.xr3c1.qb)={vdd} v(xarray.xr3c2.q)=0 v(xarray.xr3c2.qb)={vdd} v(xarray.xr3c3.q)=0 v(xarray.xr3c3.qb)={vdd} v(xarray.xr3c4.q)=0 v(xarray.xr3c4.qb)={vdd} v(xarray.xr3c5.q)=0 v(xarray.xr3c5.qb)={vdd} v(xarray.xr3c6.q)=0 v(xarray.xr3c6.qb)={vdd} v(xarray.xr3c7.q)=0 v(xarray.xr3c7.qb)={vdd} v(xarray.xr3c8.q)=0 v(xarray.xr3c8.qb)={vdd} v(xarray.xr3c9.q)=0 v(xarray.xr3c9.qb)={vdd} v(xarray.xr3c10.q)=0 v(xarray.xr3c10.qb)={vdd} v(xarray.xr3c11.q)=0 v(xarray.xr3c11.qb)={vdd} v(xarray.xr3c12.q)=0 v(xarray.xr3c12.qb)={vdd} v(xarray.xr3c13.q)=0 v(xarray.xr3c13.qb)={vdd} v(xarray.xr3c14.q)=0 v(xarray.xr3c14.qb)={vdd} v(xarray.xr3c15.q)=0 v(xarray.xr3c15.qb)={vdd}
.ic v(xarray.xr4c0.q)=0 v(xarray.xr4c0.qb)={vdd} v(xarray.xr4c1.q)=0 v(xarray.xr4c1.qb)={vdd} v(xarray.xr4c2.q)=0 v(xarray.xr4c2.qb)={vdd} v(xarray.xr4c3.q)=0 v(xarray.xr4c3.qb)={vdd} v(xarray.xr4c4.q)=0 v(xarray.xr4c4.qb)={vdd} v(xarray.xr4c5.q)=0 v(xarray.xr4c5.qb)={vdd} v(xarray.xr4c6.q)=0 v(xarray.xr4c6.qb)={vdd} v(xarray.xr4c7.q)=0 v(xarray.xr4c7.qb)={vdd} v(xarray.xr4c8.q)=0 v(xarray.xr4c8.qb)={vdd} v(xarray.xr4c9.q)=0 v(xarray.xr4c9.qb)={vdd} v(xarray.xr4c10.q)=0 v(xarray.xr4c10.qb)={vdd} v(xarray.xr4c11.q)=0 v(xarray.xr4c11.qb)={vdd} v(xarray.xr4c12.q)=0 v(xarray.xr4c12.qb)={vdd} v(xarray.xr4c13.q)=0 v(xarray.xr4c13.qb)={vdd} v(xarray.xr4c14.q)=0 v(xarray.xr4c14.qb)={vdd} v(xarray.xr4c15.q)=0 v(xarray.xr4c15.qb)={vdd}
.ic v(xarray.xr5c0.q)={vdd} v(xarray.xr5c0.qb)=0 v(xarray.xr5c1.q)={vdd} v(xarray.xr5c1.qb)=0 v(xarray.xr5c2.q)={vdd} v(xarray.xr5c2.qb)=0 v(xarray.xr5c3.q)={vdd} v(xarray.xr5c3.qb)=0 v(xarray.xr5c4.q)={vdd} v(xarray.xr5c4.qb)=0 v(xarray.xr5c5.q)={vdd} v(xarray.xr5c5.qb)=0 v(xarray.xr5c6.q)={vdd} v(xarray.xr5c6.qb)=0 v(xarray.xr5c7.q)={vdd} v(xarray.xr5c7.qb)=0 v(xarray.xr5c8.q)={vdd} v(xarray.xr5c8.qb)=0 v(xarray.xr5c9.q)={vdd} v(xarray.xr5c9.qb)=0 v(xarray.xr5c10.q)={vdd} v(xarray.xr5c10.qb)=0 v(xarray.xr5c11.q)={vdd} v(xarray.xr5c11.qb)=0 v(xarray.xr5c12.q)={vdd} v(xarray.xr5c12.qb)=0 v(xarray.xr5c13.q)={vdd} v(xarray.xr5c13.qb)=0 v(xarray.xr5c14.q)={vdd} v(xarray.xr5c14.qb)=0 v(xarray.xr5c15.q)={vdd} v(xarray.xr5c15.qb)=0
.ic v(xarray.xr6c0.q)=0 v(xarray.xr6c0.qb)={vdd} v(xarray.xr6c1.q)=0 v(xarray.xr6c1.qb)={vdd} v(xarray.xr6c2.q)=0 v(xarray.xr6c2.qb)={vdd} v(xarray.xr6c3.q)=0 v(xarray.xr6c3.qb)={vdd} v(xarray.xr6c4.q)=0 v(xarray.xr6c4.qb)={vdd} v(xarray.xr6c5.q)=0 v(xarray.xr6c5.qb)={vdd} v(xarray.xr6c6.q)=0 v(xarray.xr6c6.qb)={vdd} v(xarray.xr6c7.q)=0 v(xarray.xr6c7.qb)={vdd} v(xarray.xr6c8.q)=0 v(xarray.xr6c8.qb)={vdd} v(xarray.xr6c9.q)=0 v(xarray.xr6c9.qb)={vdd} v(xarray.xr6c10.q)=0 v(xarray.xr6c10.qb)={vdd} v(xarray.xr6c11.q)=0 v(xarray.xr6c11.qb)={vdd} v(xarray.xr6c12.q)=0 v(xarray.xr6c12.qb)={vdd} v(xarray.xr6c13.q)=0 v(xarray.xr6c13.qb)={vdd} v(xarray.xr6c14.q)=0 v(xarray.xr6c14.qb)={vdd} v(xarray.xr6c15.q)=0 v(xarray.xr6c15.qb)={vdd}
.ic v(xarray.xr7c0.q)=0 v(xarray.xr7c0.qb)={vdd} v(xarray.xr7c1.q)=0 v(xarray.xr7c1.qb)={vdd} v(xarray.xr7c2.q)=0 v(xarray.xr7c2.qb)={vdd} v(xarray.xr7c3.q)=0 v(xarray.xr7c3.qb)={vdd} v(xarray.xr7c4.q)=0 v(xarray.xr7c4.qb)={vdd} v(xarray.xr7c5.q)=0 v(xarray.xr7c5.qb)={vdd} v(xarray.xr7c6.q)=0 v(xarray.xr7c6.qb)={vdd} v(xarray.xr7c7.q)=0 v(xarray.xr7c7.qb)={vdd} v(xarray.xr7c8.q)=0 v(xarray.xr7c8.qb)={vdd} v(xarray.xr7c9.q)=0 v(xarray.xr7c9.qb)={vdd} v(xarray.xr7c10.q)=0 v(xarray.xr7c10.qb)={vdd} v(xarray.xr7c11.q)=0 v(xarray.xr7c11.qb)={vdd} v(xarray.xr7c12.q)=0 v(xarray.xr7c12.qb)={vdd} v(xarray.xr7c13.q)=0 v(xarray.xr7c13.qb)={vdd} v(xarray.xr7c14.q)=0 v(xarray.xr7c14.qb)={vdd} v(xarray.xr7c15.q)=0 v(xarray.xr7c15.qb)={vdd}
.ic v(xarray.xr8c0.q)=0 v(xarray.xr8c0.qb)={vdd} v(xarray.xr8c1.q)=0 v(xarray.xr8c1.qb)={vdd} v(xarray.xr8c2.q)=0 v(xarray.xr8c2.qb)={vdd} v(xarray.xr8c3.q)=0 v(xarray.xr8c3.qb)={vdd} v(xarray.xr8c4.q)=0 v(xarray.xr8c4.qb)={vdd} v(xarray.xr8c5.q)=0 v(xarray.xr8c5.qb)={vdd} v(xarray.xr8c6.q)=0 v(xarray.xr8c6.qb)={vdd} v(xarray.xr8c7.q)=0 v(xarray.xr8c7.qb)={vdd} v(xarray.xr8c8.q)=0 v(xarray.xr8c8.qb)={vdd} v(xarray.xr8c9.q)=0 v(xarray.xr8c9.qb)={vdd} v(xarray.xr8c10.q)=0 v(xarray.xr8c10.qb)={vdd} v(xarray.xr8c11.q)=0 v(xarray.xr8c11.qb)={vdd} v(xarray.xr8c12.q)=0 v(xarray.xr8c12.qb)={vdd} v(xarray.xr8c13.q)=0 v(xarray.xr8c13.qb)={vdd} v(xarray.xr8c14.q)=0 v(xarray.xr8c14.qb)={vdd} v(xarray.xr8c15.q)=0 v(xarray.xr8c15.qb)={vdd}
.ic v(xarray.xr9c0.q)=0 v(xarray.xr9c0.qb)={vdd} v(xarray.xr9c1.q)=0 v(xarray.xr9c1.qb)={vdd} v(xarray.xr9c2.q)=0 v(xarray.xr9c2.qb)={vdd} v(xarray.xr9c3.q)=0 v(xarray.xr9c3.qb)={vdd} v(xarray.xr9c4.q)=0 v(xarray.xr9c4.qb)={vdd} v(xarray.xr9c5.q)=0 v(xarray.xr9c5.qb)={vdd} v(xarray.xr9c6.q)=0 v(xarray.xr9c6.qb)={vdd} v(xarray.xr9c7.q)=0 v(xarray.xr9c7.qb)={vdd} v(xarray.xr9c8.q)=0 v(xarray.xr9c8.qb)={vdd} v(xarray.xr9c9.q)=0 v(xarray.xr9c9.qb)={vdd} v(xarray.xr9c10.q)=0 v(xarray.xr9c10.qb)={vdd} v(xarray.xr9c11.q)=0 v(xarray.xr9c11.qb)={vdd} v(xarray.xr9c12.q)=0 v(xarray.xr9c12.qb)={vdd} v(xarray.xr9c13.q)=0 v(xarray.xr9c13.qb)={vdd} v(xarray.xr9c14.q)=0 v(xarray.xr9c14.qb)={vdd} v(xarray.xr9c15.q)=0 v(xarray.xr9c15.qb)={vdd}
.ic v(xarray.xr10c0.q)=0 v(xarray.xr10c0.qb)={vdd} v(xarray.xr10c1.q)=0 v(xarray.xr10c1.qb)={vdd} v(xarray.xr10c2.q)=0 v(xarray.xr10c2.qb)={vdd} v(xarray.xr10c3.q)=0 v(xarray.xr10c3.qb)={vdd} v(xarray.xr10c4.q)=0 v(xarray.xr10c4.qb)={vdd} v(xarray.xr10c5.q)=0 v(xarray.xr10c5.qb)={vdd} v(xarray.xr10c6.q)=0 v(xarray.xr10c6.qb)={vdd} v(xarray.xr10c7.q)=0 v(xarray.xr10c7.qb)={vdd} v(xarray.xr10c8.q)=0 v(xarray.xr10c8.qb)={vdd} v(xarray.xr10c9.q)=0 v(xarray.xr10c9.qb)={vdd} v(xarray.xr10c10.q)=0 v(xarray.xr10c10.qb)={vdd} v(xarray.xr10c11.q)=0 v(xarray.xr10c11.qb)={vdd} v(xarray.xr10c12.q)=0 v(xarray.xr10c12.qb)={vdd} v(xarray.xr10c13.q)=0 v(xarray.xr10c13.qb)={vdd} v(xarray.xr10c14.q)=0 v(xarray.xr10c14.qb)={vdd} v(xarray.xr10c15.q)=0 v(xarray.xr10c15.qb)={vdd}
.ic v(xarray.xr11c0.q)=0 v(xarray.xr11c0.qb)={vdd} v(xarray.xr11c1.q)=0 v(xarray.xr11c1.qb)={vdd} v(xarray.xr11c2.q)=0 v(xarray.xr11c2.qb)={vdd} v(xarray.xr11c3.q)=0 v(xarray.xr11c3.qb)={vdd} v(xarray.xr11c4.q)=0 v(xarray.xr11c4.qb)={vdd} v(xarray.xr11c5.q)=0 v(xarray.xr11c5.qb)={vdd} v(xarray.xr11c6.q)=0 v(xarray.xr11c6.qb)={vdd} v(xarray.xr11c7.q)=0 v(xarray.xr11c7.qb)={vdd} v(xarray.xr11c8.q)=0 v(xarray.xr11c8.qb)={vdd} v(xarray.xr11c9.q)=0 v(xarray.xr11c9.qb)={vdd} v(xarray.xr11c10.q)=0 v(xarray.xr11c10.qb)={vdd} v(xarray.xr11c11.q)=0 v(xarray.xr11c11.qb)={vdd} v(xarray.xr11c12.q)=0 v(xarray.xr11c12.qb)={vdd} v(xarray.xr11c13.q)=0 v(xarray.xr11c13.qb)={vdd} v(xarray.xr11c14.q)=0 v(xarray.xr11c14.qb)={vdd} v(xarray.xr11c15.q)=0 v(xarray.xr11c15.qb)={vdd}
.ic v(xarray.xr12c0.q)=0 v(xarray.xr12c0.qb)={vdd} v(xarray.xr12c1.q)=0 v(xarray.xr12c1.qb)={vdd} v(xarray.xr12c2.q)=0 v(xarray.xr12c2.qb)={vdd} v(xarray.xr12c3.q)=0 v(xarray.xr12c3.qb)={vdd} v(xarray.xr12c4.q)=0 v(xarray.xr12c4.qb)={vdd} v(xarray.xr12c5.q)=0 v(xarray.xr12c5.qb)={vdd} v(xarray.xr12c6.q)=0 v(xarray.xr12c6.qb)={vdd} v(xarray.xr12c7.q)=0 v(xarray.xr12c7.qb)={vdd} v(xarray.xr12c8.q)=0 v(xarray.xr12c8.qb)={vdd} v(xarray.xr12c9.q)=0 v(xarray.xr12c9.qb)={vdd} v(xarray.xr12c10.q)=0 v(xarray.xr12c10.qb)={vdd} v(xarray.xr12c11.q)=0 v(xarray.xr12c11.qb)={vdd} v(xarray.xr12c12.q)=0 v(xarray.xr12c12.qb)={vdd} v(xarray.xr12c13.q)=0 v(xarray.xr12c13.qb)={vdd} v(xarray.xr12c14.q)=0 v(xarray.xr12c14.qb)={vdd} v(xarray.xr12c15.q)=0 v(xarray.xr12c15.qb)={vdd}
.ic v(xarray.xr13c0.q)=0 v(xarray.xr13c0.qb)={vdd} v(xarray.xr13c1.q)=0 v(xarray.xr13c1.qb)={vdd} v(xarray.xr13c2.q)=0 v(xarray.xr13c2.qb)={vdd} v(xarray.xr13c3.q)=0 v(xarray.xr13c3.qb)={vdd} v(xarray.xr13c4.q)=0 v(xarray.xr13c4.qb)={vdd} v(xarray.xr13c5.q)=0 v(xarray.xr13c5.qb)={vdd} v(xarray.xr13c6.q)=0 v(xarray.xr13c6.qb)={vdd} v(xarray.xr13c7.q)=0 v(xarray.xr13c7.qb)={vdd} v(xarray.xr13c8.q)=0 v(xarray.xr13c8.qb)={vdd} v(xarray.xr13c9.q)=0 v(xarray.xr13c9.qb)={vdd} v(xarray.xr13c10.q)=0 v(xarray.xr13c10.qb)={vdd} v(xarray.xr13c11.q)=0 v(xarray.xr13c11.qb)={vdd} v(xarray.xr13c12.q)=0 v(xarray.xr13c12.qb)={vdd} v(xarray.xr13c13.q)=0 v(xarray.xr13c13.qb)={vdd} v(xarray.xr13c14.q)=0 v(xarray.xr13c14.qb)={vdd} v(xarray.xr13c15.q)=0 v(xarray.xr13c15.qb)={vdd}
.ic v(xarray.xr14c0.q)=0 v(xarray.xr14c0.qb)={vdd} v(xarray.xr14c1.q)=0 v(xarray.xr14c1.qb)={vdd} v(xarray.xr14c2.q)=0 v(xarray.xr14c2.qb)={vdd} v(xarray.xr14c3.q)=0 v(xarray.xr14c3.qb)={vdd} v(xarray.xr14c4.q)=0 v(xarray.xr14c4.qb)={vdd} v(xarray.xr14c5.q)=0 v(xarray.xr14c5.qb)={vdd} v(xarray.xr14c6.q)=0 v(xarray.xr14c6.qb)={vdd} v(xarray.xr14c7.q)=0 v(xarray.xr14c7.qb)={vdd} v(xarray.xr14c8.q)=0 v(xarray.xr14c8.qb)={vdd} v(xarray.xr14c9.q)=0 v(xarray.xr14c9.qb)={vdd} v(xarray.xr14c10.q)=0 v(xarray.xr14c10.qb)={vdd} v(xarray.xr14c11.q)=0 v(xarray.xr14c11.qb)={vdd} v(xarray.xr14c12.q)=0 v(xarray.xr14c12.qb)={vdd} v(xarray.xr14c13.q)=0 v(xarray.xr14c13.qb)={vdd} v(xarray.xr14c14.q)=0 v(xarray.xr14c14.qb)={vdd} v(xarray.xr14c15.q)=0 v(xarray.xr14c15.qb)={vdd}
.ic v(xarray.xr15c0.q)=0 v(xarray.xr15c0.qb)={vdd} v(xarray.xr15c1.q)=0 v(xarray.xr15c1.qb)={vdd} v(xarray.xr15c2.q)=0 v(xarray.xr15c2.qb)={vdd} v(xarray.xr15c3.q)=0 v(xarray.xr15c3.qb)={vdd} v(xarray.xr15c4.q)=0 v(xarray.xr15c4.qb)={vdd} v(xarray.xr15c5.q)=0 v(xarray.xr15c5.qb)={vdd} v(xarray.xr15c6.q)=0 v(xarray.xr15c6.qb)={vdd} v(xarray.xr15c7.q)=0 v(xarray.xr15c7.qb)={vdd} v(xarray.xr15c8.q)=0 v(xarray.xr15c8.qb)={vdd} v(xarray.xr15c9.q)=0 v(xarray.xr15c9.qb)={vdd} v(xarray.xr15c10.q)=0 v(xarray.xr15c10.qb)={vdd} v(xarray.xr15c11.q)=0 v(xarray.xr15c11.qb)={vdd} v(xarray.xr15c12.q)=0 v(xarray.xr15c12.qb)={vdd} v(xarray.xr15c13.q)=0 v(xarray.xr15c13.qb)={vdd} v(xarray.xr15c14.q)=0 v(xarray.xr15c14.qb)={vdd} v(xarray.xr15c15.q)=0 v(xarray.xr15c15.qb)={vdd}

.save v(RBL0) v(VREF) i(vcontrol) i(vdecoder) v(ADDR1) v(WE) v(xdecoder.low2) v(xcontrol.write)
.save v(vdd) v(CLK) v(RWE) v(WWE) v(WDE) v(SAE) v(PCH_B) v(WWL9) v(xarray.rvg6a)
.save v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7) v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15)
* uic skips the operating point, which takes minutes with 512 .ic nodes. The
* first 20 ns of precharge settle every node that starts at 0.
.ic v(vdd)={vdd} v(vdd_control)={vdd} v(vdd_decoder)={vdd}
.tran 0.5n 270n uic

.control
run
let vdd_v = v(vdd)[0]
let half = vdd_v / 2

* READ OF ROW 6
meas tran clk_rvg trig v(CLK) val=$&half rise=1 td=65n targ v(xarray.rvg6a) val=$&half fall=1 td=65n
meas tran clk_sae trig v(CLK) val=$&half rise=1 td=65n targ v(SAE) val=$&half rise=1 td=65n
meas tran sae_dout_fall trig v(SAE) val=$&half rise=1 td=65n targ v(DOUT0) val=$&half fall=1 td=65n
meas tran clk_dout_fall trig v(CLK) val=$&half rise=1 td=65n targ v(DOUT0) val=$&half fall=1 td=65n
meas tran pch_rvg trig v(PCH_B) val=$&half rise=1 td=65n targ v(xarray.rvg6a) val=$&half fall=1 td=65n
meas tran rwe_width trig v(RWE) val=$&half rise=1 td=65n targ v(RWE) val=$&half fall=1 td=65n
meas tran rbl_low find v(RBL0) when v(SAE)=$&half rise=1 td=65n
meas tran vref_low find v(VREF) when v(SAE)=$&half rise=1 td=65n
meas tran rbl_high find v(RBL0) when v(SAE)=$&half rise=1 td=15n
meas tran vref_high find v(VREF) when v(SAE)=$&half rise=1 td=15n
let split0_mv = (vref_low - rbl_low) * 1e3
let split1_mv = (rbl_high - vref_high) * 1e3
echo "sae_split0_mv = $&split0_mv"
echo "sae_split1_mv = $&split1_mv"
let clk_to_rvg_ns = clk_rvg * 1e9
let clk_to_sae_ns = clk_sae * 1e9
let rvg_to_sae_ns = (clk_sae - clk_rvg) * 1e9
let pch_to_rvg_ns = pch_rvg * 1e9
let rwe_width_ns = rwe_width * 1e9
echo "clk_to_rvg_ns = $&clk_to_rvg_ns"
echo "clk_to_sae_ns = $&clk_to_sae_ns"
echo "rvg_to_sae_ns = $&rvg_to_sae_ns"
echo "pch_to_rvg_ns = $&pch_to_rvg_ns"
echo "rwe_width_ns = $&rwe_width_ns"

* READ OF ROW 9, DOUT0 RISING
meas tran sae_dout_rise trig v(SAE) val=$&half rise=1 td=215n targ v(DOUT0) val=$&half rise=1 td=215n
meas tran clk_dout_rise trig v(CLK) val=$&half rise=1 td=215n targ v(DOUT0) val=$&half rise=1 td=215n
let sae_to_dout_ns = sae_dout_fall * 1e9
if sae_dout_rise > sae_dout_fall
  let sae_to_dout_ns = sae_dout_rise * 1e9
end
let clk_to_dout_ns = clk_dout_fall * 1e9
if clk_dout_rise > clk_dout_fall
  let clk_to_dout_ns = clk_dout_rise * 1e9
end
echo "sae_to_dout_ns = $&sae_to_dout_ns"
echo "clk_to_dout_ns = $&clk_to_dout_ns"

* WRITE OF ROW 9
meas tran clk_wwl trig v(CLK) val=$&half rise=1 td=115n targ v(WWL9) val=$&half rise=1 td=115n
meas tran wwl_wde trig v(WWL9) val=$&half rise=1 td=115n targ v(WDE) val=$&half rise=1 td=115n
meas tran wde_wwl trig v(WDE) val=$&half fall=1 td=115n targ v(WWL9) val=$&half fall=1 td=115n
meas tran wwl_pch trig v(WWL9) val=$&half fall=1 td=115n targ v(PCH_B) val=$&half fall=1 td=145n
let clk_to_wwl_ns = clk_wwl * 1e9
let wwl_to_wde_ns = wwl_wde * 1e9
let wde_fall_to_wwl_fall_ns = wde_wwl * 1e9
let wwl_fall_to_pch_ns = wwl_pch * 1e9
echo "clk_to_wwl_ns = $&clk_to_wwl_ns"
echo "wwl_to_wde_ns = $&wwl_to_wde_ns"
echo "wde_fall_to_wwl_fall_ns = $&wde_fall_to_wwl_fall_ns"
echo "wwl_fall_to_pch_ns = $&wwl_fall_to_pch_ns"

* DECODE SETTLING
* input edge to the predecoder line of row 6 and to the write decode, a
* lower bound on the setup time
meas tran addr_low2 trig v(ADDR1) val=$&half rise=1 td=50n targ v(xdecoder.low2) val=$&half rise=1 td=50n
meas tran we_write trig v(WE) val=$&half rise=1 td=100n targ v(xcontrol.write) val=$&half rise=1 td=100n
let addr_settle_ns = addr_low2 * 1e9
let we_settle_ns = we_write * 1e9
echo "addr_settle_ns = $&addr_settle_ns"
echo "we_settle_ns = $&we_settle_ns"

* SUPPLY CURRENT
* one read and one write, so the alternating pattern at 20 MHz
meas tran control_avg avg i(vcontrol) from=70n to=170n
meas tran decoder_avg avg i(vdecoder) from=70n to=170n
let control_idd_ua = -control_avg * 1e6
let decoder_idd_ua = -decoder_avg * 1e6
echo "control_idd_ua = $&control_idd_ua"
echo "decoder_idd_ua = $&decoder_idd_ua"

* STRAY ENABLES
* SAE in the write cycle, every enable in the idle cycle, as a share of VDD
meas tran write_sae max v(SAE) from=118n to=145n
meas tran idle_rwe max v(RWE) from=168n to=218n
meas tran idle_wwe max v(WWE) from=168n to=218n
meas tran idle_wde max v(WDE) from=168n to=218n
meas tran idle_sae max v(SAE) from=168n to=218n
let stray = write_sae
if idle_rwe > stray
  let stray = idle_rwe
end
if idle_wwe > stray
  let stray = idle_wwe
end
if idle_wde > stray
  let stray = idle_wde
end
if idle_sae > stray
  let stray = idle_sae
end
let stray_enable_frac = stray / vdd_v
echo "stray_enable_frac = $&stray_enable_frac"

* READ DATA
* 0xFFFF from row 5, 0x0000 from row 6, 0x5555 from row 9 after its write
let bit_errors = 0
let odd = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran word5 find v(DOUT$bit) at=45n
  meas tran word6 find v(DOUT$bit) at=95n
  meas tran word9 find v(DOUT$bit) at=245n
  if word5 < half
    let bit_errors = bit_errors + 1
  end
  if word6 > half
    let bit_errors = bit_errors + 1
  end
  if odd < 0.5
    if word9 < half
      let bit_errors = bit_errors + 1
    end
  else
    if word9 > half
      let bit_errors = bit_errors + 1
    end
  end
  let odd = 1 - odd
end
echo "read_bit_errors = $&bit_errors"
.endc
.end
