.subckt control CLK CEN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ WMASK0 WMASK1 WMASK2 WMASK3 WMASK4 WMASK5 WMASK6 WMASK7 WMASK8 WMASK9 WMASK10 WMASK11 WMASK12 WMASK13 WMASK14 WMASK15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ A0 A1 A2 A3
+ DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15
+ MASK0 MASK1 MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10 MASK11 MASK12 MASK13 MASK14 MASK15
+ RWE WWE WDE SAE PCH_B RVGR HOLD VDD VSS

* CLOCK
* CLK_BUF runs only to write_pulse, about 20 um
xclock CLK clock VDD VSS clock_buffer
cclock clock VSS 3f ; 20 um

* LATCH ENABLE
* The latches open only once CLK is low and precharge has started, so the next
* cycle's inputs reach the decoder and the write drivers only after every write
* line has fallen and the read pulse has ended. In an idle cycle PCH_B stays low
* and CLK alone opens them, never while CLK is high.
xlatch_clock CLK PCH_B en en_b VDD VSS latch_clock
cenable en VSS 15f ; 100 um along the latches
cenable_b en_b VSS 15f ; 100 um along the latches

* INPUT LATCHES
xlatch_cen CEN en en_b cen_latched cen_inner VDD VSS input_latch
xlatch_we WE en en_b we_latched we_inner VDD VSS input_latch
xlatch_addr0 ADDR0 en en_b A0 addr0_inner VDD VSS input_latch
xlatch_addr1 ADDR1 en en_b A1 addr1_inner VDD VSS input_latch
xlatch_addr2 ADDR2 en en_b A2 addr2_inner VDD VSS input_latch
xlatch_addr3 ADDR3 en en_b A3 addr3_inner VDD VSS input_latch
xlatch_din0 DIN0 en en_b DATA0 din0_inner VDD VSS input_latch
xlatch_din1 DIN1 en en_b DATA1 din1_inner VDD VSS input_latch
xlatch_din2 DIN2 en en_b DATA2 din2_inner VDD VSS input_latch
xlatch_din3 DIN3 en en_b DATA3 din3_inner VDD VSS input_latch
xlatch_din4 DIN4 en en_b DATA4 din4_inner VDD VSS input_latch
xlatch_din5 DIN5 en en_b DATA5 din5_inner VDD VSS input_latch
xlatch_din6 DIN6 en en_b DATA6 din6_inner VDD VSS input_latch
xlatch_din7 DIN7 en en_b DATA7 din7_inner VDD VSS input_latch
xlatch_din8 DIN8 en en_b DATA8 din8_inner VDD VSS input_latch
xlatch_din9 DIN9 en en_b DATA9 din9_inner VDD VSS input_latch
xlatch_din10 DIN10 en en_b DATA10 din10_inner VDD VSS input_latch
xlatch_din11 DIN11 en en_b DATA11 din11_inner VDD VSS input_latch
xlatch_din12 DIN12 en en_b DATA12 din12_inner VDD VSS input_latch
xlatch_din13 DIN13 en en_b DATA13 din13_inner VDD VSS input_latch
xlatch_din14 DIN14 en en_b DATA14 din14_inner VDD VSS input_latch
xlatch_din15 DIN15 en en_b DATA15 din15_inner VDD VSS input_latch
xlatch_wmask0 WMASK0 en en_b MASK0 wmask0_inner VDD VSS input_latch
xlatch_wmask1 WMASK1 en en_b MASK1 wmask1_inner VDD VSS input_latch
xlatch_wmask2 WMASK2 en en_b MASK2 wmask2_inner VDD VSS input_latch
xlatch_wmask3 WMASK3 en en_b MASK3 wmask3_inner VDD VSS input_latch
xlatch_wmask4 WMASK4 en en_b MASK4 wmask4_inner VDD VSS input_latch
xlatch_wmask5 WMASK5 en en_b MASK5 wmask5_inner VDD VSS input_latch
xlatch_wmask6 WMASK6 en en_b MASK6 wmask6_inner VDD VSS input_latch
xlatch_wmask7 WMASK7 en en_b MASK7 wmask7_inner VDD VSS input_latch
xlatch_wmask8 WMASK8 en en_b MASK8 wmask8_inner VDD VSS input_latch
xlatch_wmask9 WMASK9 en en_b MASK9 wmask9_inner VDD VSS input_latch
xlatch_wmask10 WMASK10 en en_b MASK10 wmask10_inner VDD VSS input_latch
xlatch_wmask11 WMASK11 en en_b MASK11 wmask11_inner VDD VSS input_latch
xlatch_wmask12 WMASK12 en en_b MASK12 wmask12_inner VDD VSS input_latch
xlatch_wmask13 WMASK13 en en_b MASK13 wmask13_inner VDD VSS input_latch
xlatch_wmask14 WMASK14 en en_b MASK14 wmask14_inner VDD VSS input_latch
xlatch_wmask15 WMASK15 en en_b MASK15 wmask15_inner VDD VSS input_latch

* CYCLE DECODE
xcycle cen_latched we_latched we_inner SAE active write arm VDD VSS cycle_decode
ccen_latched cen_latched VSS 1.5f ; 10 um
cwe_latched we_latched VSS 1.5f ; 10 um
cactive active VSS 3f ; 20 um to pch_driver
cwrite write VSS 3f ; 20 um to write_pulse
carm arm VSS 3f ; 20 um to rwe_driver

* READ PULSE
xrwe CLK arm RWE VDD VSS rwe_driver

* REPLICA ROW
xreplica_gate RWE VDD VDD VSS VSS VDD VDD rsel_replica sky130_fd_sc_hd__nand3_2
crsel_replica rsel_replica VSS 1.5f ; 10 um to the driver
xreplica_driver rsel_replica rvgr_driver VDD VSS rd_driver
* 64 um across the slices and 6 um to the driver, as an RVG
rrvgr_a rvgr_driver rvgr_middle 7.3
crvgr_a rvgr_middle VSS 7f
rrvgr_b rvgr_middle RVGR 7.3
crvgr_b RVGR VSS 7f

* SAE TIMER
xdummy_precharge dummy_bitline PCH_B pch VDD rbl_precharge
xtimer dummy_bitline RVGR PCH_B SAE HOLD VDD VSS sae_timer

* WORD LINE SENSE
* The write lines themselves, ORed, gate WDE and hold off precharge.
xwordline_sense WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 wwl_any VDD VSS wordline_sense
cwwl_any wwl_any VSS 3f ; 20 um to write_pulse and pch_driver

* WRITE PULSES
xwrite_pulse clock write wwl_any WDE WWE VDD VSS write_pulse

* PRECHARGE INTERLOCK
* Precharge stays off while a write line is high or RVGR is still low,
* whatever the clock does.
xprecharge CLK active wwl_any RVGR PCH_B pch VDD VSS pch_driver

.ends control
