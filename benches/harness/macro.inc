* KLU solves this size of matrix about twice as fast as the default solver.
.option klu

* SUPPLY RESISTANCE
* The macro has a supply of its own (vsupply in the deck), so its current is the macro's alone.
rsupply supply VDD 0.5

* MACRO
xdut CLK CEN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ WMASK0 WMASK1 WMASK2 WMASK3 WMASK4 WMASK5 WMASK6 WMASK7 WMASK8 WMASK9 WMASK10 WMASK11 WMASK12 WMASK13 WMASK14 WMASK15
+ TM DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD 0 sram16x16

* USER LOGIC ON DOUT
croute0 DOUT0 0 20f
xuser0 DOUT0 0 0 user_vdd user_vdd user0 sky130_fd_sc_hd__buf_2
croute1 DOUT1 0 20f
xuser1 DOUT1 0 0 user_vdd user_vdd user1 sky130_fd_sc_hd__buf_2
croute2 DOUT2 0 20f
xuser2 DOUT2 0 0 user_vdd user_vdd user2 sky130_fd_sc_hd__buf_2
croute3 DOUT3 0 20f
xuser3 DOUT3 0 0 user_vdd user_vdd user3 sky130_fd_sc_hd__buf_2
croute4 DOUT4 0 20f
xuser4 DOUT4 0 0 user_vdd user_vdd user4 sky130_fd_sc_hd__buf_2
croute5 DOUT5 0 20f
xuser5 DOUT5 0 0 user_vdd user_vdd user5 sky130_fd_sc_hd__buf_2
croute6 DOUT6 0 20f
xuser6 DOUT6 0 0 user_vdd user_vdd user6 sky130_fd_sc_hd__buf_2
croute7 DOUT7 0 20f
xuser7 DOUT7 0 0 user_vdd user_vdd user7 sky130_fd_sc_hd__buf_2
croute8 DOUT8 0 20f
xuser8 DOUT8 0 0 user_vdd user_vdd user8 sky130_fd_sc_hd__buf_2
croute9 DOUT9 0 20f
xuser9 DOUT9 0 0 user_vdd user_vdd user9 sky130_fd_sc_hd__buf_2
croute10 DOUT10 0 20f
xuser10 DOUT10 0 0 user_vdd user_vdd user10 sky130_fd_sc_hd__buf_2
croute11 DOUT11 0 20f
xuser11 DOUT11 0 0 user_vdd user_vdd user11 sky130_fd_sc_hd__buf_2
croute12 DOUT12 0 20f
xuser12 DOUT12 0 0 user_vdd user_vdd user12 sky130_fd_sc_hd__buf_2
croute13 DOUT13 0 20f
xuser13 DOUT13 0 0 user_vdd user_vdd user13 sky130_fd_sc_hd__buf_2
croute14 DOUT14 0 20f
xuser14 DOUT14 0 0 user_vdd user_vdd user14 sky130_fd_sc_hd__buf_2
croute15 DOUT15 0 20f
xuser15 DOUT15 0 0 user_vdd user_vdd user15 sky130_fd_sc_hd__buf_2
