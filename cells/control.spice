.subckt control CLK CEN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ WMASK0 WMASK1 WMASK2 WMASK3 WMASK4 WMASK5 WMASK6 WMASK7 WMASK8 WMASK9 WMASK10 WMASK11 WMASK12 WMASK13 WMASK14 WMASK15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ A0 A1 A2 A3
+ DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15
+ MASK0 MASK1 MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10 MASK11 MASK12 MASK13 MASK14 MASK15
+ RWE WWE WDE SAE PCH_B RVGR VDD VSS

* CLOCK
xclock CLK clock VDD VSS clock_buffer

* INPUT LATCHES
* Transparent while CLK is low, so decoding is done before the rising edge.
xlatch_cen CEN clock VSS VSS VDD VDD cen_latched sky130_fd_sc_hd__dlxtn_1
xlatch_we WE clock VSS VSS VDD VDD we_latched sky130_fd_sc_hd__dlxtn_1
xlatch_addr0 ADDR0 clock VSS VSS VDD VDD A0 sky130_fd_sc_hd__dlxtn_1
xlatch_addr1 ADDR1 clock VSS VSS VDD VDD A1 sky130_fd_sc_hd__dlxtn_1
xlatch_addr2 ADDR2 clock VSS VSS VDD VDD A2 sky130_fd_sc_hd__dlxtn_1
xlatch_addr3 ADDR3 clock VSS VSS VDD VDD A3 sky130_fd_sc_hd__dlxtn_1
xlatch_din0 DIN0 clock VSS VSS VDD VDD DATA0 sky130_fd_sc_hd__dlxtn_1
xlatch_din1 DIN1 clock VSS VSS VDD VDD DATA1 sky130_fd_sc_hd__dlxtn_1
xlatch_din2 DIN2 clock VSS VSS VDD VDD DATA2 sky130_fd_sc_hd__dlxtn_1
xlatch_din3 DIN3 clock VSS VSS VDD VDD DATA3 sky130_fd_sc_hd__dlxtn_1
xlatch_din4 DIN4 clock VSS VSS VDD VDD DATA4 sky130_fd_sc_hd__dlxtn_1
xlatch_din5 DIN5 clock VSS VSS VDD VDD DATA5 sky130_fd_sc_hd__dlxtn_1
xlatch_din6 DIN6 clock VSS VSS VDD VDD DATA6 sky130_fd_sc_hd__dlxtn_1
xlatch_din7 DIN7 clock VSS VSS VDD VDD DATA7 sky130_fd_sc_hd__dlxtn_1
xlatch_din8 DIN8 clock VSS VSS VDD VDD DATA8 sky130_fd_sc_hd__dlxtn_1
xlatch_din9 DIN9 clock VSS VSS VDD VDD DATA9 sky130_fd_sc_hd__dlxtn_1
xlatch_din10 DIN10 clock VSS VSS VDD VDD DATA10 sky130_fd_sc_hd__dlxtn_1
xlatch_din11 DIN11 clock VSS VSS VDD VDD DATA11 sky130_fd_sc_hd__dlxtn_1
xlatch_din12 DIN12 clock VSS VSS VDD VDD DATA12 sky130_fd_sc_hd__dlxtn_1
xlatch_din13 DIN13 clock VSS VSS VDD VDD DATA13 sky130_fd_sc_hd__dlxtn_1
xlatch_din14 DIN14 clock VSS VSS VDD VDD DATA14 sky130_fd_sc_hd__dlxtn_1
xlatch_din15 DIN15 clock VSS VSS VDD VDD DATA15 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask0 WMASK0 clock VSS VSS VDD VDD MASK0 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask1 WMASK1 clock VSS VSS VDD VDD MASK1 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask2 WMASK2 clock VSS VSS VDD VDD MASK2 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask3 WMASK3 clock VSS VSS VDD VDD MASK3 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask4 WMASK4 clock VSS VSS VDD VDD MASK4 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask5 WMASK5 clock VSS VSS VDD VDD MASK5 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask6 WMASK6 clock VSS VSS VDD VDD MASK6 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask7 WMASK7 clock VSS VSS VDD VDD MASK7 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask8 WMASK8 clock VSS VSS VDD VDD MASK8 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask9 WMASK9 clock VSS VSS VDD VDD MASK9 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask10 WMASK10 clock VSS VSS VDD VDD MASK10 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask11 WMASK11 clock VSS VSS VDD VDD MASK11 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask12 WMASK12 clock VSS VSS VDD VDD MASK12 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask13 WMASK13 clock VSS VSS VDD VDD MASK13 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask14 WMASK14 clock VSS VSS VDD VDD MASK14 sky130_fd_sc_hd__dlxtn_1
xlatch_wmask15 WMASK15 clock VSS VSS VDD VDD MASK15 sky130_fd_sc_hd__dlxtn_1

* CYCLE DECODE
xactive cen_latched VSS VSS VDD VDD active sky130_fd_sc_hd__inv_1
xwrite_cycle cen_latched we_latched VSS VSS VDD VDD write sky130_fd_sc_hd__nor2b_1
* SAE drops the arm, which ends the read pulse and keeps it ended until the
* next precharge resets SAE.
xarm SAE we_latched cen_latched VSS VSS VDD VDD arm sky130_fd_sc_hd__nor3_1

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
xdummy_precharge dummy_bitline PCH_B VDD rbl_precharge
xtimer dummy_bitline RVGR PCH_B SAE VDD VSS sae_timer

* WORD LINE SENSE
* The write lines themselves, ORed, gate WDE and hold off precharge.
xwordline_sense WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 wwl_any VDD VSS wordline_sense

* WRITE PULSES
xwrite_pulse clock write wwl_any WDE WWE VDD VSS write_pulse

* PRECHARGE INTERLOCK
* Precharge stays off while a write line is high or RVGR is still low,
* whatever the clock does.
xprecharge CLK active wwl_any RVGR PCH_B VDD VSS pch_driver

.ends control
