* 16 x 16 array of 7T cells, one write virtual ground a bit
.subckt array16x16
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ RVG0 RVG1 RVG2 RVG3 RVG4 RVG5 RVG6 RVG7 RVG8 RVG9 RVG10 RVG11 RVG12 RVG13 RVG14 RVG15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PCH_B VDD VSS

* COLUMN WIRES
* 48 um of array and 12 um to the slice on RBL, 48 um and 8 um to the driver on WBL and WBLB
crbl0 RBL0 VSS 9f
cwbl0 WBL0 VSS 8.4f
cwblb0 WBLB0 VSS 8.4f
crbl1 RBL1 VSS 9f
cwbl1 WBL1 VSS 8.4f
cwblb1 WBLB1 VSS 8.4f
crbl2 RBL2 VSS 9f
cwbl2 WBL2 VSS 8.4f
cwblb2 WBLB2 VSS 8.4f
crbl3 RBL3 VSS 9f
cwbl3 WBL3 VSS 8.4f
cwblb3 WBLB3 VSS 8.4f
crbl4 RBL4 VSS 9f
cwbl4 WBL4 VSS 8.4f
cwblb4 WBLB4 VSS 8.4f
crbl5 RBL5 VSS 9f
cwbl5 WBL5 VSS 8.4f
cwblb5 WBLB5 VSS 8.4f
crbl6 RBL6 VSS 9f
cwbl6 WBL6 VSS 8.4f
cwblb6 WBLB6 VSS 8.4f
crbl7 RBL7 VSS 9f
cwbl7 WBL7 VSS 8.4f
cwblb7 WBLB7 VSS 8.4f
crbl8 RBL8 VSS 9f
cwbl8 WBL8 VSS 8.4f
cwblb8 WBLB8 VSS 8.4f
crbl9 RBL9 VSS 9f
cwbl9 WBL9 VSS 8.4f
cwblb9 WBLB9 VSS 8.4f
crbl10 RBL10 VSS 9f
cwbl10 WBL10 VSS 8.4f
cwblb10 WBLB10 VSS 8.4f
crbl11 RBL11 VSS 9f
cwbl11 WBL11 VSS 8.4f
cwblb11 WBLB11 VSS 8.4f
crbl12 RBL12 VSS 9f
cwbl12 WBL12 VSS 8.4f
cwblb12 WBLB12 VSS 8.4f
crbl13 RBL13 VSS 9f
cwbl13 WBL13 VSS 8.4f
cwblb13 WBLB13 VSS 8.4f
crbl14 RBL14 VSS 9f
cwbl14 WBL14 VSS 8.4f
cwblb14 WBLB14 VSS 8.4f
crbl15 RBL15 VSS 9f
cwbl15 WBL15 VSS 8.4f
cwblb15 WBLB15 VSS 8.4f

* ROW WIRES
* RVG is 64 um of met2 0.6 um wide and 6 um to the driver, as two segments with
* columns 0 to 7 on the near node. WWL is 64 um of row and 6 um to the decoder.
rrvg0a RVG0 rvg0a 7.3
crvg0a rvg0a VSS 7f
rrvg0b rvg0a rvg0b 7.3
crvg0b rvg0b VSS 7f
cwwl0 WWL0 VSS 10.5f
rrvg1a RVG1 rvg1a 7.3
crvg1a rvg1a VSS 7f
rrvg1b rvg1a rvg1b 7.3
crvg1b rvg1b VSS 7f
cwwl1 WWL1 VSS 10.5f
rrvg2a RVG2 rvg2a 7.3
crvg2a rvg2a VSS 7f
rrvg2b rvg2a rvg2b 7.3
crvg2b rvg2b VSS 7f
cwwl2 WWL2 VSS 10.5f
rrvg3a RVG3 rvg3a 7.3
crvg3a rvg3a VSS 7f
rrvg3b rvg3a rvg3b 7.3
crvg3b rvg3b VSS 7f
cwwl3 WWL3 VSS 10.5f
rrvg4a RVG4 rvg4a 7.3
crvg4a rvg4a VSS 7f
rrvg4b rvg4a rvg4b 7.3
crvg4b rvg4b VSS 7f
cwwl4 WWL4 VSS 10.5f
rrvg5a RVG5 rvg5a 7.3
crvg5a rvg5a VSS 7f
rrvg5b rvg5a rvg5b 7.3
crvg5b rvg5b VSS 7f
cwwl5 WWL5 VSS 10.5f
rrvg6a RVG6 rvg6a 7.3
crvg6a rvg6a VSS 7f
rrvg6b rvg6a rvg6b 7.3
crvg6b rvg6b VSS 7f
cwwl6 WWL6 VSS 10.5f
rrvg7a RVG7 rvg7a 7.3
crvg7a rvg7a VSS 7f
rrvg7b rvg7a rvg7b 7.3
crvg7b rvg7b VSS 7f
cwwl7 WWL7 VSS 10.5f
rrvg8a RVG8 rvg8a 7.3
crvg8a rvg8a VSS 7f
rrvg8b rvg8a rvg8b 7.3
crvg8b rvg8b VSS 7f
cwwl8 WWL8 VSS 10.5f
rrvg9a RVG9 rvg9a 7.3
crvg9a rvg9a VSS 7f
rrvg9b rvg9a rvg9b 7.3
crvg9b rvg9b VSS 7f
cwwl9 WWL9 VSS 10.5f
rrvg10a RVG10 rvg10a 7.3
crvg10a rvg10a VSS 7f
rrvg10b rvg10a rvg10b 7.3
crvg10b rvg10b VSS 7f
cwwl10 WWL10 VSS 10.5f
rrvg11a RVG11 rvg11a 7.3
crvg11a rvg11a VSS 7f
rrvg11b rvg11a rvg11b 7.3
crvg11b rvg11b VSS 7f
cwwl11 WWL11 VSS 10.5f
rrvg12a RVG12 rvg12a 7.3
crvg12a rvg12a VSS 7f
rrvg12b rvg12a rvg12b 7.3
crvg12b rvg12b VSS 7f
cwwl12 WWL12 VSS 10.5f
rrvg13a RVG13 rvg13a 7.3
crvg13a rvg13a VSS 7f
rrvg13b rvg13a rvg13b 7.3
crvg13b rvg13b VSS 7f
cwwl13 WWL13 VSS 10.5f
rrvg14a RVG14 rvg14a 7.3
crvg14a rvg14a VSS 7f
rrvg14b rvg14a rvg14b 7.3
crvg14b rvg14b VSS 7f
cwwl14 WWL14 VSS 10.5f
rrvg15a RVG15 rvg15a 7.3
crvg15a rvg15a VSS 7f
rrvg15b rvg15a rvg15b 7.3
crvg15b rvg15b VSS 7f
cwwl15 WWL15 VSS 10.5f

* ROW 0
xr0c0 WBL0 WBLB0 wvg0c0 RBL0 rvg0a VDD VSS bitcell
xw0c0 wvg0c0 PCH_B WWL0 VDD VSS wvg_switch
xr0c1 WBL1 WBLB1 wvg0c1 RBL1 rvg0a VDD VSS bitcell
xw0c1 wvg0c1 PCH_B WWL0 VDD VSS wvg_switch
xr0c2 WBL2 WBLB2 wvg0c2 RBL2 rvg0a VDD VSS bitcell
xw0c2 wvg0c2 PCH_B WWL0 VDD VSS wvg_switch
xr0c3 WBL3 WBLB3 wvg0c3 RBL3 rvg0a VDD VSS bitcell
xw0c3 wvg0c3 PCH_B WWL0 VDD VSS wvg_switch
xr0c4 WBL4 WBLB4 wvg0c4 RBL4 rvg0a VDD VSS bitcell
xw0c4 wvg0c4 PCH_B WWL0 VDD VSS wvg_switch
xr0c5 WBL5 WBLB5 wvg0c5 RBL5 rvg0a VDD VSS bitcell
xw0c5 wvg0c5 PCH_B WWL0 VDD VSS wvg_switch
xr0c6 WBL6 WBLB6 wvg0c6 RBL6 rvg0a VDD VSS bitcell
xw0c6 wvg0c6 PCH_B WWL0 VDD VSS wvg_switch
xr0c7 WBL7 WBLB7 wvg0c7 RBL7 rvg0a VDD VSS bitcell
xw0c7 wvg0c7 PCH_B WWL0 VDD VSS wvg_switch
xr0c8 WBL8 WBLB8 wvg0c8 RBL8 rvg0b VDD VSS bitcell
xw0c8 wvg0c8 PCH_B WWL0 VDD VSS wvg_switch
xr0c9 WBL9 WBLB9 wvg0c9 RBL9 rvg0b VDD VSS bitcell
xw0c9 wvg0c9 PCH_B WWL0 VDD VSS wvg_switch
xr0c10 WBL10 WBLB10 wvg0c10 RBL10 rvg0b VDD VSS bitcell
xw0c10 wvg0c10 PCH_B WWL0 VDD VSS wvg_switch
xr0c11 WBL11 WBLB11 wvg0c11 RBL11 rvg0b VDD VSS bitcell
xw0c11 wvg0c11 PCH_B WWL0 VDD VSS wvg_switch
xr0c12 WBL12 WBLB12 wvg0c12 RBL12 rvg0b VDD VSS bitcell
xw0c12 wvg0c12 PCH_B WWL0 VDD VSS wvg_switch
xr0c13 WBL13 WBLB13 wvg0c13 RBL13 rvg0b VDD VSS bitcell
xw0c13 wvg0c13 PCH_B WWL0 VDD VSS wvg_switch
xr0c14 WBL14 WBLB14 wvg0c14 RBL14 rvg0b VDD VSS bitcell
xw0c14 wvg0c14 PCH_B WWL0 VDD VSS wvg_switch
xr0c15 WBL15 WBLB15 wvg0c15 RBL15 rvg0b VDD VSS bitcell
xw0c15 wvg0c15 PCH_B WWL0 VDD VSS wvg_switch

* ROW 1
xr1c0 WBL0 WBLB0 wvg1c0 RBL0 rvg1a VDD VSS bitcell
xw1c0 wvg1c0 PCH_B WWL1 VDD VSS wvg_switch
xr1c1 WBL1 WBLB1 wvg1c1 RBL1 rvg1a VDD VSS bitcell
xw1c1 wvg1c1 PCH_B WWL1 VDD VSS wvg_switch
xr1c2 WBL2 WBLB2 wvg1c2 RBL2 rvg1a VDD VSS bitcell
xw1c2 wvg1c2 PCH_B WWL1 VDD VSS wvg_switch
xr1c3 WBL3 WBLB3 wvg1c3 RBL3 rvg1a VDD VSS bitcell
xw1c3 wvg1c3 PCH_B WWL1 VDD VSS wvg_switch
xr1c4 WBL4 WBLB4 wvg1c4 RBL4 rvg1a VDD VSS bitcell
xw1c4 wvg1c4 PCH_B WWL1 VDD VSS wvg_switch
xr1c5 WBL5 WBLB5 wvg1c5 RBL5 rvg1a VDD VSS bitcell
xw1c5 wvg1c5 PCH_B WWL1 VDD VSS wvg_switch
xr1c6 WBL6 WBLB6 wvg1c6 RBL6 rvg1a VDD VSS bitcell
xw1c6 wvg1c6 PCH_B WWL1 VDD VSS wvg_switch
xr1c7 WBL7 WBLB7 wvg1c7 RBL7 rvg1a VDD VSS bitcell
xw1c7 wvg1c7 PCH_B WWL1 VDD VSS wvg_switch
xr1c8 WBL8 WBLB8 wvg1c8 RBL8 rvg1b VDD VSS bitcell
xw1c8 wvg1c8 PCH_B WWL1 VDD VSS wvg_switch
xr1c9 WBL9 WBLB9 wvg1c9 RBL9 rvg1b VDD VSS bitcell
xw1c9 wvg1c9 PCH_B WWL1 VDD VSS wvg_switch
xr1c10 WBL10 WBLB10 wvg1c10 RBL10 rvg1b VDD VSS bitcell
xw1c10 wvg1c10 PCH_B WWL1 VDD VSS wvg_switch
xr1c11 WBL11 WBLB11 wvg1c11 RBL11 rvg1b VDD VSS bitcell
xw1c11 wvg1c11 PCH_B WWL1 VDD VSS wvg_switch
xr1c12 WBL12 WBLB12 wvg1c12 RBL12 rvg1b VDD VSS bitcell
xw1c12 wvg1c12 PCH_B WWL1 VDD VSS wvg_switch
xr1c13 WBL13 WBLB13 wvg1c13 RBL13 rvg1b VDD VSS bitcell
xw1c13 wvg1c13 PCH_B WWL1 VDD VSS wvg_switch
xr1c14 WBL14 WBLB14 wvg1c14 RBL14 rvg1b VDD VSS bitcell
xw1c14 wvg1c14 PCH_B WWL1 VDD VSS wvg_switch
xr1c15 WBL15 WBLB15 wvg1c15 RBL15 rvg1b VDD VSS bitcell
xw1c15 wvg1c15 PCH_B WWL1 VDD VSS wvg_switch

* ROW 2
xr2c0 WBL0 WBLB0 wvg2c0 RBL0 rvg2a VDD VSS bitcell
xw2c0 wvg2c0 PCH_B WWL2 VDD VSS wvg_switch
xr2c1 WBL1 WBLB1 wvg2c1 RBL1 rvg2a VDD VSS bitcell
xw2c1 wvg2c1 PCH_B WWL2 VDD VSS wvg_switch
xr2c2 WBL2 WBLB2 wvg2c2 RBL2 rvg2a VDD VSS bitcell
xw2c2 wvg2c2 PCH_B WWL2 VDD VSS wvg_switch
xr2c3 WBL3 WBLB3 wvg2c3 RBL3 rvg2a VDD VSS bitcell
xw2c3 wvg2c3 PCH_B WWL2 VDD VSS wvg_switch
xr2c4 WBL4 WBLB4 wvg2c4 RBL4 rvg2a VDD VSS bitcell
xw2c4 wvg2c4 PCH_B WWL2 VDD VSS wvg_switch
xr2c5 WBL5 WBLB5 wvg2c5 RBL5 rvg2a VDD VSS bitcell
xw2c5 wvg2c5 PCH_B WWL2 VDD VSS wvg_switch
xr2c6 WBL6 WBLB6 wvg2c6 RBL6 rvg2a VDD VSS bitcell
xw2c6 wvg2c6 PCH_B WWL2 VDD VSS wvg_switch
xr2c7 WBL7 WBLB7 wvg2c7 RBL7 rvg2a VDD VSS bitcell
xw2c7 wvg2c7 PCH_B WWL2 VDD VSS wvg_switch
xr2c8 WBL8 WBLB8 wvg2c8 RBL8 rvg2b VDD VSS bitcell
xw2c8 wvg2c8 PCH_B WWL2 VDD VSS wvg_switch
xr2c9 WBL9 WBLB9 wvg2c9 RBL9 rvg2b VDD VSS bitcell
xw2c9 wvg2c9 PCH_B WWL2 VDD VSS wvg_switch
xr2c10 WBL10 WBLB10 wvg2c10 RBL10 rvg2b VDD VSS bitcell
xw2c10 wvg2c10 PCH_B WWL2 VDD VSS wvg_switch
xr2c11 WBL11 WBLB11 wvg2c11 RBL11 rvg2b VDD VSS bitcell
xw2c11 wvg2c11 PCH_B WWL2 VDD VSS wvg_switch
xr2c12 WBL12 WBLB12 wvg2c12 RBL12 rvg2b VDD VSS bitcell
xw2c12 wvg2c12 PCH_B WWL2 VDD VSS wvg_switch
xr2c13 WBL13 WBLB13 wvg2c13 RBL13 rvg2b VDD VSS bitcell
xw2c13 wvg2c13 PCH_B WWL2 VDD VSS wvg_switch
xr2c14 WBL14 WBLB14 wvg2c14 RBL14 rvg2b VDD VSS bitcell
xw2c14 wvg2c14 PCH_B WWL2 VDD VSS wvg_switch
xr2c15 WBL15 WBLB15 wvg2c15 RBL15 rvg2b VDD VSS bitcell
xw2c15 wvg2c15 PCH_B WWL2 VDD VSS wvg_switch

* ROW 3
xr3c0 WBL0 WBLB0 wvg3c0 RBL0 rvg3a VDD VSS bitcell
xw3c0 wvg3c0 PCH_B WWL3 VDD VSS wvg_switch
xr3c1 WBL1 WBLB1 wvg3c1 RBL1 rvg3a VDD VSS bitcell
xw3c1 wvg3c1 PCH_B WWL3 VDD VSS wvg_switch
xr3c2 WBL2 WBLB2 wvg3c2 RBL2 rvg3a VDD VSS bitcell
xw3c2 wvg3c2 PCH_B WWL3 VDD VSS wvg_switch
xr3c3 WBL3 WBLB3 wvg3c3 RBL3 rvg3a VDD VSS bitcell
xw3c3 wvg3c3 PCH_B WWL3 VDD VSS wvg_switch
xr3c4 WBL4 WBLB4 wvg3c4 RBL4 rvg3a VDD VSS bitcell
xw3c4 wvg3c4 PCH_B WWL3 VDD VSS wvg_switch
xr3c5 WBL5 WBLB5 wvg3c5 RBL5 rvg3a VDD VSS bitcell
xw3c5 wvg3c5 PCH_B WWL3 VDD VSS wvg_switch
xr3c6 WBL6 WBLB6 wvg3c6 RBL6 rvg3a VDD VSS bitcell
xw3c6 wvg3c6 PCH_B WWL3 VDD VSS wvg_switch
xr3c7 WBL7 WBLB7 wvg3c7 RBL7 rvg3a VDD VSS bitcell
xw3c7 wvg3c7 PCH_B WWL3 VDD VSS wvg_switch
xr3c8 WBL8 WBLB8 wvg3c8 RBL8 rvg3b VDD VSS bitcell
xw3c8 wvg3c8 PCH_B WWL3 VDD VSS wvg_switch
xr3c9 WBL9 WBLB9 wvg3c9 RBL9 rvg3b VDD VSS bitcell
xw3c9 wvg3c9 PCH_B WWL3 VDD VSS wvg_switch
xr3c10 WBL10 WBLB10 wvg3c10 RBL10 rvg3b VDD VSS bitcell
xw3c10 wvg3c10 PCH_B WWL3 VDD VSS wvg_switch
xr3c11 WBL11 WBLB11 wvg3c11 RBL11 rvg3b VDD VSS bitcell
xw3c11 wvg3c11 PCH_B WWL3 VDD VSS wvg_switch
xr3c12 WBL12 WBLB12 wvg3c12 RBL12 rvg3b VDD VSS bitcell
xw3c12 wvg3c12 PCH_B WWL3 VDD VSS wvg_switch
xr3c13 WBL13 WBLB13 wvg3c13 RBL13 rvg3b VDD VSS bitcell
xw3c13 wvg3c13 PCH_B WWL3 VDD VSS wvg_switch
xr3c14 WBL14 WBLB14 wvg3c14 RBL14 rvg3b VDD VSS bitcell
xw3c14 wvg3c14 PCH_B WWL3 VDD VSS wvg_switch
xr3c15 WBL15 WBLB15 wvg3c15 RBL15 rvg3b VDD VSS bitcell
xw3c15 wvg3c15 PCH_B WWL3 VDD VSS wvg_switch

* ROW 4
xr4c0 WBL0 WBLB0 wvg4c0 RBL0 rvg4a VDD VSS bitcell
xw4c0 wvg4c0 PCH_B WWL4 VDD VSS wvg_switch
xr4c1 WBL1 WBLB1 wvg4c1 RBL1 rvg4a VDD VSS bitcell
xw4c1 wvg4c1 PCH_B WWL4 VDD VSS wvg_switch
xr4c2 WBL2 WBLB2 wvg4c2 RBL2 rvg4a VDD VSS bitcell
xw4c2 wvg4c2 PCH_B WWL4 VDD VSS wvg_switch
xr4c3 WBL3 WBLB3 wvg4c3 RBL3 rvg4a VDD VSS bitcell
xw4c3 wvg4c3 PCH_B WWL4 VDD VSS wvg_switch
xr4c4 WBL4 WBLB4 wvg4c4 RBL4 rvg4a VDD VSS bitcell
xw4c4 wvg4c4 PCH_B WWL4 VDD VSS wvg_switch
xr4c5 WBL5 WBLB5 wvg4c5 RBL5 rvg4a VDD VSS bitcell
xw4c5 wvg4c5 PCH_B WWL4 VDD VSS wvg_switch
xr4c6 WBL6 WBLB6 wvg4c6 RBL6 rvg4a VDD VSS bitcell
xw4c6 wvg4c6 PCH_B WWL4 VDD VSS wvg_switch
xr4c7 WBL7 WBLB7 wvg4c7 RBL7 rvg4a VDD VSS bitcell
xw4c7 wvg4c7 PCH_B WWL4 VDD VSS wvg_switch
xr4c8 WBL8 WBLB8 wvg4c8 RBL8 rvg4b VDD VSS bitcell
xw4c8 wvg4c8 PCH_B WWL4 VDD VSS wvg_switch
xr4c9 WBL9 WBLB9 wvg4c9 RBL9 rvg4b VDD VSS bitcell
xw4c9 wvg4c9 PCH_B WWL4 VDD VSS wvg_switch
xr4c10 WBL10 WBLB10 wvg4c10 RBL10 rvg4b VDD VSS bitcell
xw4c10 wvg4c10 PCH_B WWL4 VDD VSS wvg_switch
xr4c11 WBL11 WBLB11 wvg4c11 RBL11 rvg4b VDD VSS bitcell
xw4c11 wvg4c11 PCH_B WWL4 VDD VSS wvg_switch
xr4c12 WBL12 WBLB12 wvg4c12 RBL12 rvg4b VDD VSS bitcell
xw4c12 wvg4c12 PCH_B WWL4 VDD VSS wvg_switch
xr4c13 WBL13 WBLB13 wvg4c13 RBL13 rvg4b VDD VSS bitcell
xw4c13 wvg4c13 PCH_B WWL4 VDD VSS wvg_switch
xr4c14 WBL14 WBLB14 wvg4c14 RBL14 rvg4b VDD VSS bitcell
xw4c14 wvg4c14 PCH_B WWL4 VDD VSS wvg_switch
xr4c15 WBL15 WBLB15 wvg4c15 RBL15 rvg4b VDD VSS bitcell
xw4c15 wvg4c15 PCH_B WWL4 VDD VSS wvg_switch

* ROW 5
xr5c0 WBL0 WBLB0 wvg5c0 RBL0 rvg5a VDD VSS bitcell
xw5c0 wvg5c0 PCH_B WWL5 VDD VSS wvg_switch
xr5c1 WBL1 WBLB1 wvg5c1 RBL1 rvg5a VDD VSS bitcell
xw5c1 wvg5c1 PCH_B WWL5 VDD VSS wvg_switch
xr5c2 WBL2 WBLB2 wvg5c2 RBL2 rvg5a VDD VSS bitcell
xw5c2 wvg5c2 PCH_B WWL5 VDD VSS wvg_switch
xr5c3 WBL3 WBLB3 wvg5c3 RBL3 rvg5a VDD VSS bitcell
xw5c3 wvg5c3 PCH_B WWL5 VDD VSS wvg_switch
xr5c4 WBL4 WBLB4 wvg5c4 RBL4 rvg5a VDD VSS bitcell
xw5c4 wvg5c4 PCH_B WWL5 VDD VSS wvg_switch
xr5c5 WBL5 WBLB5 wvg5c5 RBL5 rvg5a VDD VSS bitcell
xw5c5 wvg5c5 PCH_B WWL5 VDD VSS wvg_switch
xr5c6 WBL6 WBLB6 wvg5c6 RBL6 rvg5a VDD VSS bitcell
xw5c6 wvg5c6 PCH_B WWL5 VDD VSS wvg_switch
xr5c7 WBL7 WBLB7 wvg5c7 RBL7 rvg5a VDD VSS bitcell
xw5c7 wvg5c7 PCH_B WWL5 VDD VSS wvg_switch
xr5c8 WBL8 WBLB8 wvg5c8 RBL8 rvg5b VDD VSS bitcell
xw5c8 wvg5c8 PCH_B WWL5 VDD VSS wvg_switch
xr5c9 WBL9 WBLB9 wvg5c9 RBL9 rvg5b VDD VSS bitcell
xw5c9 wvg5c9 PCH_B WWL5 VDD VSS wvg_switch
xr5c10 WBL10 WBLB10 wvg5c10 RBL10 rvg5b VDD VSS bitcell
xw5c10 wvg5c10 PCH_B WWL5 VDD VSS wvg_switch
xr5c11 WBL11 WBLB11 wvg5c11 RBL11 rvg5b VDD VSS bitcell
xw5c11 wvg5c11 PCH_B WWL5 VDD VSS wvg_switch
xr5c12 WBL12 WBLB12 wvg5c12 RBL12 rvg5b VDD VSS bitcell
xw5c12 wvg5c12 PCH_B WWL5 VDD VSS wvg_switch
xr5c13 WBL13 WBLB13 wvg5c13 RBL13 rvg5b VDD VSS bitcell
xw5c13 wvg5c13 PCH_B WWL5 VDD VSS wvg_switch
xr5c14 WBL14 WBLB14 wvg5c14 RBL14 rvg5b VDD VSS bitcell
xw5c14 wvg5c14 PCH_B WWL5 VDD VSS wvg_switch
xr5c15 WBL15 WBLB15 wvg5c15 RBL15 rvg5b VDD VSS bitcell
xw5c15 wvg5c15 PCH_B WWL5 VDD VSS wvg_switch

* ROW 6
xr6c0 WBL0 WBLB0 wvg6c0 RBL0 rvg6a VDD VSS bitcell
xw6c0 wvg6c0 PCH_B WWL6 VDD VSS wvg_switch
xr6c1 WBL1 WBLB1 wvg6c1 RBL1 rvg6a VDD VSS bitcell
xw6c1 wvg6c1 PCH_B WWL6 VDD VSS wvg_switch
xr6c2 WBL2 WBLB2 wvg6c2 RBL2 rvg6a VDD VSS bitcell
xw6c2 wvg6c2 PCH_B WWL6 VDD VSS wvg_switch
xr6c3 WBL3 WBLB3 wvg6c3 RBL3 rvg6a VDD VSS bitcell
xw6c3 wvg6c3 PCH_B WWL6 VDD VSS wvg_switch
xr6c4 WBL4 WBLB4 wvg6c4 RBL4 rvg6a VDD VSS bitcell
xw6c4 wvg6c4 PCH_B WWL6 VDD VSS wvg_switch
xr6c5 WBL5 WBLB5 wvg6c5 RBL5 rvg6a VDD VSS bitcell
xw6c5 wvg6c5 PCH_B WWL6 VDD VSS wvg_switch
xr6c6 WBL6 WBLB6 wvg6c6 RBL6 rvg6a VDD VSS bitcell
xw6c6 wvg6c6 PCH_B WWL6 VDD VSS wvg_switch
xr6c7 WBL7 WBLB7 wvg6c7 RBL7 rvg6a VDD VSS bitcell
xw6c7 wvg6c7 PCH_B WWL6 VDD VSS wvg_switch
xr6c8 WBL8 WBLB8 wvg6c8 RBL8 rvg6b VDD VSS bitcell
xw6c8 wvg6c8 PCH_B WWL6 VDD VSS wvg_switch
xr6c9 WBL9 WBLB9 wvg6c9 RBL9 rvg6b VDD VSS bitcell
xw6c9 wvg6c9 PCH_B WWL6 VDD VSS wvg_switch
xr6c10 WBL10 WBLB10 wvg6c10 RBL10 rvg6b VDD VSS bitcell
xw6c10 wvg6c10 PCH_B WWL6 VDD VSS wvg_switch
xr6c11 WBL11 WBLB11 wvg6c11 RBL11 rvg6b VDD VSS bitcell
xw6c11 wvg6c11 PCH_B WWL6 VDD VSS wvg_switch
xr6c12 WBL12 WBLB12 wvg6c12 RBL12 rvg6b VDD VSS bitcell
xw6c12 wvg6c12 PCH_B WWL6 VDD VSS wvg_switch
xr6c13 WBL13 WBLB13 wvg6c13 RBL13 rvg6b VDD VSS bitcell
xw6c13 wvg6c13 PCH_B WWL6 VDD VSS wvg_switch
xr6c14 WBL14 WBLB14 wvg6c14 RBL14 rvg6b VDD VSS bitcell
xw6c14 wvg6c14 PCH_B WWL6 VDD VSS wvg_switch
xr6c15 WBL15 WBLB15 wvg6c15 RBL15 rvg6b VDD VSS bitcell
xw6c15 wvg6c15 PCH_B WWL6 VDD VSS wvg_switch

* ROW 7
xr7c0 WBL0 WBLB0 wvg7c0 RBL0 rvg7a VDD VSS bitcell
xw7c0 wvg7c0 PCH_B WWL7 VDD VSS wvg_switch
xr7c1 WBL1 WBLB1 wvg7c1 RBL1 rvg7a VDD VSS bitcell
xw7c1 wvg7c1 PCH_B WWL7 VDD VSS wvg_switch
xr7c2 WBL2 WBLB2 wvg7c2 RBL2 rvg7a VDD VSS bitcell
xw7c2 wvg7c2 PCH_B WWL7 VDD VSS wvg_switch
xr7c3 WBL3 WBLB3 wvg7c3 RBL3 rvg7a VDD VSS bitcell
xw7c3 wvg7c3 PCH_B WWL7 VDD VSS wvg_switch
xr7c4 WBL4 WBLB4 wvg7c4 RBL4 rvg7a VDD VSS bitcell
xw7c4 wvg7c4 PCH_B WWL7 VDD VSS wvg_switch
xr7c5 WBL5 WBLB5 wvg7c5 RBL5 rvg7a VDD VSS bitcell
xw7c5 wvg7c5 PCH_B WWL7 VDD VSS wvg_switch
xr7c6 WBL6 WBLB6 wvg7c6 RBL6 rvg7a VDD VSS bitcell
xw7c6 wvg7c6 PCH_B WWL7 VDD VSS wvg_switch
xr7c7 WBL7 WBLB7 wvg7c7 RBL7 rvg7a VDD VSS bitcell
xw7c7 wvg7c7 PCH_B WWL7 VDD VSS wvg_switch
xr7c8 WBL8 WBLB8 wvg7c8 RBL8 rvg7b VDD VSS bitcell
xw7c8 wvg7c8 PCH_B WWL7 VDD VSS wvg_switch
xr7c9 WBL9 WBLB9 wvg7c9 RBL9 rvg7b VDD VSS bitcell
xw7c9 wvg7c9 PCH_B WWL7 VDD VSS wvg_switch
xr7c10 WBL10 WBLB10 wvg7c10 RBL10 rvg7b VDD VSS bitcell
xw7c10 wvg7c10 PCH_B WWL7 VDD VSS wvg_switch
xr7c11 WBL11 WBLB11 wvg7c11 RBL11 rvg7b VDD VSS bitcell
xw7c11 wvg7c11 PCH_B WWL7 VDD VSS wvg_switch
xr7c12 WBL12 WBLB12 wvg7c12 RBL12 rvg7b VDD VSS bitcell
xw7c12 wvg7c12 PCH_B WWL7 VDD VSS wvg_switch
xr7c13 WBL13 WBLB13 wvg7c13 RBL13 rvg7b VDD VSS bitcell
xw7c13 wvg7c13 PCH_B WWL7 VDD VSS wvg_switch
xr7c14 WBL14 WBLB14 wvg7c14 RBL14 rvg7b VDD VSS bitcell
xw7c14 wvg7c14 PCH_B WWL7 VDD VSS wvg_switch
xr7c15 WBL15 WBLB15 wvg7c15 RBL15 rvg7b VDD VSS bitcell
xw7c15 wvg7c15 PCH_B WWL7 VDD VSS wvg_switch

* ROW 8
xr8c0 WBL0 WBLB0 wvg8c0 RBL0 rvg8a VDD VSS bitcell
xw8c0 wvg8c0 PCH_B WWL8 VDD VSS wvg_switch
xr8c1 WBL1 WBLB1 wvg8c1 RBL1 rvg8a VDD VSS bitcell
xw8c1 wvg8c1 PCH_B WWL8 VDD VSS wvg_switch
xr8c2 WBL2 WBLB2 wvg8c2 RBL2 rvg8a VDD VSS bitcell
xw8c2 wvg8c2 PCH_B WWL8 VDD VSS wvg_switch
xr8c3 WBL3 WBLB3 wvg8c3 RBL3 rvg8a VDD VSS bitcell
xw8c3 wvg8c3 PCH_B WWL8 VDD VSS wvg_switch
xr8c4 WBL4 WBLB4 wvg8c4 RBL4 rvg8a VDD VSS bitcell
xw8c4 wvg8c4 PCH_B WWL8 VDD VSS wvg_switch
xr8c5 WBL5 WBLB5 wvg8c5 RBL5 rvg8a VDD VSS bitcell
xw8c5 wvg8c5 PCH_B WWL8 VDD VSS wvg_switch
xr8c6 WBL6 WBLB6 wvg8c6 RBL6 rvg8a VDD VSS bitcell
xw8c6 wvg8c6 PCH_B WWL8 VDD VSS wvg_switch
xr8c7 WBL7 WBLB7 wvg8c7 RBL7 rvg8a VDD VSS bitcell
xw8c7 wvg8c7 PCH_B WWL8 VDD VSS wvg_switch
xr8c8 WBL8 WBLB8 wvg8c8 RBL8 rvg8b VDD VSS bitcell
xw8c8 wvg8c8 PCH_B WWL8 VDD VSS wvg_switch
xr8c9 WBL9 WBLB9 wvg8c9 RBL9 rvg8b VDD VSS bitcell
xw8c9 wvg8c9 PCH_B WWL8 VDD VSS wvg_switch
xr8c10 WBL10 WBLB10 wvg8c10 RBL10 rvg8b VDD VSS bitcell
xw8c10 wvg8c10 PCH_B WWL8 VDD VSS wvg_switch
xr8c11 WBL11 WBLB11 wvg8c11 RBL11 rvg8b VDD VSS bitcell
xw8c11 wvg8c11 PCH_B WWL8 VDD VSS wvg_switch
xr8c12 WBL12 WBLB12 wvg8c12 RBL12 rvg8b VDD VSS bitcell
xw8c12 wvg8c12 PCH_B WWL8 VDD VSS wvg_switch
xr8c13 WBL13 WBLB13 wvg8c13 RBL13 rvg8b VDD VSS bitcell
xw8c13 wvg8c13 PCH_B WWL8 VDD VSS wvg_switch
xr8c14 WBL14 WBLB14 wvg8c14 RBL14 rvg8b VDD VSS bitcell
xw8c14 wvg8c14 PCH_B WWL8 VDD VSS wvg_switch
xr8c15 WBL15 WBLB15 wvg8c15 RBL15 rvg8b VDD VSS bitcell
xw8c15 wvg8c15 PCH_B WWL8 VDD VSS wvg_switch

* ROW 9
xr9c0 WBL0 WBLB0 wvg9c0 RBL0 rvg9a VDD VSS bitcell
xw9c0 wvg9c0 PCH_B WWL9 VDD VSS wvg_switch
xr9c1 WBL1 WBLB1 wvg9c1 RBL1 rvg9a VDD VSS bitcell
xw9c1 wvg9c1 PCH_B WWL9 VDD VSS wvg_switch
xr9c2 WBL2 WBLB2 wvg9c2 RBL2 rvg9a VDD VSS bitcell
xw9c2 wvg9c2 PCH_B WWL9 VDD VSS wvg_switch
xr9c3 WBL3 WBLB3 wvg9c3 RBL3 rvg9a VDD VSS bitcell
xw9c3 wvg9c3 PCH_B WWL9 VDD VSS wvg_switch
xr9c4 WBL4 WBLB4 wvg9c4 RBL4 rvg9a VDD VSS bitcell
xw9c4 wvg9c4 PCH_B WWL9 VDD VSS wvg_switch
xr9c5 WBL5 WBLB5 wvg9c5 RBL5 rvg9a VDD VSS bitcell
xw9c5 wvg9c5 PCH_B WWL9 VDD VSS wvg_switch
xr9c6 WBL6 WBLB6 wvg9c6 RBL6 rvg9a VDD VSS bitcell
xw9c6 wvg9c6 PCH_B WWL9 VDD VSS wvg_switch
xr9c7 WBL7 WBLB7 wvg9c7 RBL7 rvg9a VDD VSS bitcell
xw9c7 wvg9c7 PCH_B WWL9 VDD VSS wvg_switch
xr9c8 WBL8 WBLB8 wvg9c8 RBL8 rvg9b VDD VSS bitcell
xw9c8 wvg9c8 PCH_B WWL9 VDD VSS wvg_switch
xr9c9 WBL9 WBLB9 wvg9c9 RBL9 rvg9b VDD VSS bitcell
xw9c9 wvg9c9 PCH_B WWL9 VDD VSS wvg_switch
xr9c10 WBL10 WBLB10 wvg9c10 RBL10 rvg9b VDD VSS bitcell
xw9c10 wvg9c10 PCH_B WWL9 VDD VSS wvg_switch
xr9c11 WBL11 WBLB11 wvg9c11 RBL11 rvg9b VDD VSS bitcell
xw9c11 wvg9c11 PCH_B WWL9 VDD VSS wvg_switch
xr9c12 WBL12 WBLB12 wvg9c12 RBL12 rvg9b VDD VSS bitcell
xw9c12 wvg9c12 PCH_B WWL9 VDD VSS wvg_switch
xr9c13 WBL13 WBLB13 wvg9c13 RBL13 rvg9b VDD VSS bitcell
xw9c13 wvg9c13 PCH_B WWL9 VDD VSS wvg_switch
xr9c14 WBL14 WBLB14 wvg9c14 RBL14 rvg9b VDD VSS bitcell
xw9c14 wvg9c14 PCH_B WWL9 VDD VSS wvg_switch
xr9c15 WBL15 WBLB15 wvg9c15 RBL15 rvg9b VDD VSS bitcell
xw9c15 wvg9c15 PCH_B WWL9 VDD VSS wvg_switch

* ROW 10
xr10c0 WBL0 WBLB0 wvg10c0 RBL0 rvg10a VDD VSS bitcell
xw10c0 wvg10c0 PCH_B WWL10 VDD VSS wvg_switch
xr10c1 WBL1 WBLB1 wvg10c1 RBL1 rvg10a VDD VSS bitcell
xw10c1 wvg10c1 PCH_B WWL10 VDD VSS wvg_switch
xr10c2 WBL2 WBLB2 wvg10c2 RBL2 rvg10a VDD VSS bitcell
xw10c2 wvg10c2 PCH_B WWL10 VDD VSS wvg_switch
xr10c3 WBL3 WBLB3 wvg10c3 RBL3 rvg10a VDD VSS bitcell
xw10c3 wvg10c3 PCH_B WWL10 VDD VSS wvg_switch
xr10c4 WBL4 WBLB4 wvg10c4 RBL4 rvg10a VDD VSS bitcell
xw10c4 wvg10c4 PCH_B WWL10 VDD VSS wvg_switch
xr10c5 WBL5 WBLB5 wvg10c5 RBL5 rvg10a VDD VSS bitcell
xw10c5 wvg10c5 PCH_B WWL10 VDD VSS wvg_switch
xr10c6 WBL6 WBLB6 wvg10c6 RBL6 rvg10a VDD VSS bitcell
xw10c6 wvg10c6 PCH_B WWL10 VDD VSS wvg_switch
xr10c7 WBL7 WBLB7 wvg10c7 RBL7 rvg10a VDD VSS bitcell
xw10c7 wvg10c7 PCH_B WWL10 VDD VSS wvg_switch
xr10c8 WBL8 WBLB8 wvg10c8 RBL8 rvg10b VDD VSS bitcell
xw10c8 wvg10c8 PCH_B WWL10 VDD VSS wvg_switch
xr10c9 WBL9 WBLB9 wvg10c9 RBL9 rvg10b VDD VSS bitcell
xw10c9 wvg10c9 PCH_B WWL10 VDD VSS wvg_switch
xr10c10 WBL10 WBLB10 wvg10c10 RBL10 rvg10b VDD VSS bitcell
xw10c10 wvg10c10 PCH_B WWL10 VDD VSS wvg_switch
xr10c11 WBL11 WBLB11 wvg10c11 RBL11 rvg10b VDD VSS bitcell
xw10c11 wvg10c11 PCH_B WWL10 VDD VSS wvg_switch
xr10c12 WBL12 WBLB12 wvg10c12 RBL12 rvg10b VDD VSS bitcell
xw10c12 wvg10c12 PCH_B WWL10 VDD VSS wvg_switch
xr10c13 WBL13 WBLB13 wvg10c13 RBL13 rvg10b VDD VSS bitcell
xw10c13 wvg10c13 PCH_B WWL10 VDD VSS wvg_switch
xr10c14 WBL14 WBLB14 wvg10c14 RBL14 rvg10b VDD VSS bitcell
xw10c14 wvg10c14 PCH_B WWL10 VDD VSS wvg_switch
xr10c15 WBL15 WBLB15 wvg10c15 RBL15 rvg10b VDD VSS bitcell
xw10c15 wvg10c15 PCH_B WWL10 VDD VSS wvg_switch

* ROW 11
xr11c0 WBL0 WBLB0 wvg11c0 RBL0 rvg11a VDD VSS bitcell
xw11c0 wvg11c0 PCH_B WWL11 VDD VSS wvg_switch
xr11c1 WBL1 WBLB1 wvg11c1 RBL1 rvg11a VDD VSS bitcell
xw11c1 wvg11c1 PCH_B WWL11 VDD VSS wvg_switch
xr11c2 WBL2 WBLB2 wvg11c2 RBL2 rvg11a VDD VSS bitcell
xw11c2 wvg11c2 PCH_B WWL11 VDD VSS wvg_switch
xr11c3 WBL3 WBLB3 wvg11c3 RBL3 rvg11a VDD VSS bitcell
xw11c3 wvg11c3 PCH_B WWL11 VDD VSS wvg_switch
xr11c4 WBL4 WBLB4 wvg11c4 RBL4 rvg11a VDD VSS bitcell
xw11c4 wvg11c4 PCH_B WWL11 VDD VSS wvg_switch
xr11c5 WBL5 WBLB5 wvg11c5 RBL5 rvg11a VDD VSS bitcell
xw11c5 wvg11c5 PCH_B WWL11 VDD VSS wvg_switch
xr11c6 WBL6 WBLB6 wvg11c6 RBL6 rvg11a VDD VSS bitcell
xw11c6 wvg11c6 PCH_B WWL11 VDD VSS wvg_switch
xr11c7 WBL7 WBLB7 wvg11c7 RBL7 rvg11a VDD VSS bitcell
xw11c7 wvg11c7 PCH_B WWL11 VDD VSS wvg_switch
xr11c8 WBL8 WBLB8 wvg11c8 RBL8 rvg11b VDD VSS bitcell
xw11c8 wvg11c8 PCH_B WWL11 VDD VSS wvg_switch
xr11c9 WBL9 WBLB9 wvg11c9 RBL9 rvg11b VDD VSS bitcell
xw11c9 wvg11c9 PCH_B WWL11 VDD VSS wvg_switch
xr11c10 WBL10 WBLB10 wvg11c10 RBL10 rvg11b VDD VSS bitcell
xw11c10 wvg11c10 PCH_B WWL11 VDD VSS wvg_switch
xr11c11 WBL11 WBLB11 wvg11c11 RBL11 rvg11b VDD VSS bitcell
xw11c11 wvg11c11 PCH_B WWL11 VDD VSS wvg_switch
xr11c12 WBL12 WBLB12 wvg11c12 RBL12 rvg11b VDD VSS bitcell
xw11c12 wvg11c12 PCH_B WWL11 VDD VSS wvg_switch
xr11c13 WBL13 WBLB13 wvg11c13 RBL13 rvg11b VDD VSS bitcell
xw11c13 wvg11c13 PCH_B WWL11 VDD VSS wvg_switch
xr11c14 WBL14 WBLB14 wvg11c14 RBL14 rvg11b VDD VSS bitcell
xw11c14 wvg11c14 PCH_B WWL11 VDD VSS wvg_switch
xr11c15 WBL15 WBLB15 wvg11c15 RBL15 rvg11b VDD VSS bitcell
xw11c15 wvg11c15 PCH_B WWL11 VDD VSS wvg_switch

* ROW 12
xr12c0 WBL0 WBLB0 wvg12c0 RBL0 rvg12a VDD VSS bitcell
xw12c0 wvg12c0 PCH_B WWL12 VDD VSS wvg_switch
xr12c1 WBL1 WBLB1 wvg12c1 RBL1 rvg12a VDD VSS bitcell
xw12c1 wvg12c1 PCH_B WWL12 VDD VSS wvg_switch
xr12c2 WBL2 WBLB2 wvg12c2 RBL2 rvg12a VDD VSS bitcell
xw12c2 wvg12c2 PCH_B WWL12 VDD VSS wvg_switch
xr12c3 WBL3 WBLB3 wvg12c3 RBL3 rvg12a VDD VSS bitcell
xw12c3 wvg12c3 PCH_B WWL12 VDD VSS wvg_switch
xr12c4 WBL4 WBLB4 wvg12c4 RBL4 rvg12a VDD VSS bitcell
xw12c4 wvg12c4 PCH_B WWL12 VDD VSS wvg_switch
xr12c5 WBL5 WBLB5 wvg12c5 RBL5 rvg12a VDD VSS bitcell
xw12c5 wvg12c5 PCH_B WWL12 VDD VSS wvg_switch
xr12c6 WBL6 WBLB6 wvg12c6 RBL6 rvg12a VDD VSS bitcell
xw12c6 wvg12c6 PCH_B WWL12 VDD VSS wvg_switch
xr12c7 WBL7 WBLB7 wvg12c7 RBL7 rvg12a VDD VSS bitcell
xw12c7 wvg12c7 PCH_B WWL12 VDD VSS wvg_switch
xr12c8 WBL8 WBLB8 wvg12c8 RBL8 rvg12b VDD VSS bitcell
xw12c8 wvg12c8 PCH_B WWL12 VDD VSS wvg_switch
xr12c9 WBL9 WBLB9 wvg12c9 RBL9 rvg12b VDD VSS bitcell
xw12c9 wvg12c9 PCH_B WWL12 VDD VSS wvg_switch
xr12c10 WBL10 WBLB10 wvg12c10 RBL10 rvg12b VDD VSS bitcell
xw12c10 wvg12c10 PCH_B WWL12 VDD VSS wvg_switch
xr12c11 WBL11 WBLB11 wvg12c11 RBL11 rvg12b VDD VSS bitcell
xw12c11 wvg12c11 PCH_B WWL12 VDD VSS wvg_switch
xr12c12 WBL12 WBLB12 wvg12c12 RBL12 rvg12b VDD VSS bitcell
xw12c12 wvg12c12 PCH_B WWL12 VDD VSS wvg_switch
xr12c13 WBL13 WBLB13 wvg12c13 RBL13 rvg12b VDD VSS bitcell
xw12c13 wvg12c13 PCH_B WWL12 VDD VSS wvg_switch
xr12c14 WBL14 WBLB14 wvg12c14 RBL14 rvg12b VDD VSS bitcell
xw12c14 wvg12c14 PCH_B WWL12 VDD VSS wvg_switch
xr12c15 WBL15 WBLB15 wvg12c15 RBL15 rvg12b VDD VSS bitcell
xw12c15 wvg12c15 PCH_B WWL12 VDD VSS wvg_switch

* ROW 13
xr13c0 WBL0 WBLB0 wvg13c0 RBL0 rvg13a VDD VSS bitcell
xw13c0 wvg13c0 PCH_B WWL13 VDD VSS wvg_switch
xr13c1 WBL1 WBLB1 wvg13c1 RBL1 rvg13a VDD VSS bitcell
xw13c1 wvg13c1 PCH_B WWL13 VDD VSS wvg_switch
xr13c2 WBL2 WBLB2 wvg13c2 RBL2 rvg13a VDD VSS bitcell
xw13c2 wvg13c2 PCH_B WWL13 VDD VSS wvg_switch
xr13c3 WBL3 WBLB3 wvg13c3 RBL3 rvg13a VDD VSS bitcell
xw13c3 wvg13c3 PCH_B WWL13 VDD VSS wvg_switch
xr13c4 WBL4 WBLB4 wvg13c4 RBL4 rvg13a VDD VSS bitcell
xw13c4 wvg13c4 PCH_B WWL13 VDD VSS wvg_switch
xr13c5 WBL5 WBLB5 wvg13c5 RBL5 rvg13a VDD VSS bitcell
xw13c5 wvg13c5 PCH_B WWL13 VDD VSS wvg_switch
xr13c6 WBL6 WBLB6 wvg13c6 RBL6 rvg13a VDD VSS bitcell
xw13c6 wvg13c6 PCH_B WWL13 VDD VSS wvg_switch
xr13c7 WBL7 WBLB7 wvg13c7 RBL7 rvg13a VDD VSS bitcell
xw13c7 wvg13c7 PCH_B WWL13 VDD VSS wvg_switch
xr13c8 WBL8 WBLB8 wvg13c8 RBL8 rvg13b VDD VSS bitcell
xw13c8 wvg13c8 PCH_B WWL13 VDD VSS wvg_switch
xr13c9 WBL9 WBLB9 wvg13c9 RBL9 rvg13b VDD VSS bitcell
xw13c9 wvg13c9 PCH_B WWL13 VDD VSS wvg_switch
xr13c10 WBL10 WBLB10 wvg13c10 RBL10 rvg13b VDD VSS bitcell
xw13c10 wvg13c10 PCH_B WWL13 VDD VSS wvg_switch
xr13c11 WBL11 WBLB11 wvg13c11 RBL11 rvg13b VDD VSS bitcell
xw13c11 wvg13c11 PCH_B WWL13 VDD VSS wvg_switch
xr13c12 WBL12 WBLB12 wvg13c12 RBL12 rvg13b VDD VSS bitcell
xw13c12 wvg13c12 PCH_B WWL13 VDD VSS wvg_switch
xr13c13 WBL13 WBLB13 wvg13c13 RBL13 rvg13b VDD VSS bitcell
xw13c13 wvg13c13 PCH_B WWL13 VDD VSS wvg_switch
xr13c14 WBL14 WBLB14 wvg13c14 RBL14 rvg13b VDD VSS bitcell
xw13c14 wvg13c14 PCH_B WWL13 VDD VSS wvg_switch
xr13c15 WBL15 WBLB15 wvg13c15 RBL15 rvg13b VDD VSS bitcell
xw13c15 wvg13c15 PCH_B WWL13 VDD VSS wvg_switch

* ROW 14
xr14c0 WBL0 WBLB0 wvg14c0 RBL0 rvg14a VDD VSS bitcell
xw14c0 wvg14c0 PCH_B WWL14 VDD VSS wvg_switch
xr14c1 WBL1 WBLB1 wvg14c1 RBL1 rvg14a VDD VSS bitcell
xw14c1 wvg14c1 PCH_B WWL14 VDD VSS wvg_switch
xr14c2 WBL2 WBLB2 wvg14c2 RBL2 rvg14a VDD VSS bitcell
xw14c2 wvg14c2 PCH_B WWL14 VDD VSS wvg_switch
xr14c3 WBL3 WBLB3 wvg14c3 RBL3 rvg14a VDD VSS bitcell
xw14c3 wvg14c3 PCH_B WWL14 VDD VSS wvg_switch
xr14c4 WBL4 WBLB4 wvg14c4 RBL4 rvg14a VDD VSS bitcell
xw14c4 wvg14c4 PCH_B WWL14 VDD VSS wvg_switch
xr14c5 WBL5 WBLB5 wvg14c5 RBL5 rvg14a VDD VSS bitcell
xw14c5 wvg14c5 PCH_B WWL14 VDD VSS wvg_switch
xr14c6 WBL6 WBLB6 wvg14c6 RBL6 rvg14a VDD VSS bitcell
xw14c6 wvg14c6 PCH_B WWL14 VDD VSS wvg_switch
xr14c7 WBL7 WBLB7 wvg14c7 RBL7 rvg14a VDD VSS bitcell
xw14c7 wvg14c7 PCH_B WWL14 VDD VSS wvg_switch
xr14c8 WBL8 WBLB8 wvg14c8 RBL8 rvg14b VDD VSS bitcell
xw14c8 wvg14c8 PCH_B WWL14 VDD VSS wvg_switch
xr14c9 WBL9 WBLB9 wvg14c9 RBL9 rvg14b VDD VSS bitcell
xw14c9 wvg14c9 PCH_B WWL14 VDD VSS wvg_switch
xr14c10 WBL10 WBLB10 wvg14c10 RBL10 rvg14b VDD VSS bitcell
xw14c10 wvg14c10 PCH_B WWL14 VDD VSS wvg_switch
xr14c11 WBL11 WBLB11 wvg14c11 RBL11 rvg14b VDD VSS bitcell
xw14c11 wvg14c11 PCH_B WWL14 VDD VSS wvg_switch
xr14c12 WBL12 WBLB12 wvg14c12 RBL12 rvg14b VDD VSS bitcell
xw14c12 wvg14c12 PCH_B WWL14 VDD VSS wvg_switch
xr14c13 WBL13 WBLB13 wvg14c13 RBL13 rvg14b VDD VSS bitcell
xw14c13 wvg14c13 PCH_B WWL14 VDD VSS wvg_switch
xr14c14 WBL14 WBLB14 wvg14c14 RBL14 rvg14b VDD VSS bitcell
xw14c14 wvg14c14 PCH_B WWL14 VDD VSS wvg_switch
xr14c15 WBL15 WBLB15 wvg14c15 RBL15 rvg14b VDD VSS bitcell
xw14c15 wvg14c15 PCH_B WWL14 VDD VSS wvg_switch

* ROW 15
xr15c0 WBL0 WBLB0 wvg15c0 RBL0 rvg15a VDD VSS bitcell
xw15c0 wvg15c0 PCH_B WWL15 VDD VSS wvg_switch
xr15c1 WBL1 WBLB1 wvg15c1 RBL1 rvg15a VDD VSS bitcell
xw15c1 wvg15c1 PCH_B WWL15 VDD VSS wvg_switch
xr15c2 WBL2 WBLB2 wvg15c2 RBL2 rvg15a VDD VSS bitcell
xw15c2 wvg15c2 PCH_B WWL15 VDD VSS wvg_switch
xr15c3 WBL3 WBLB3 wvg15c3 RBL3 rvg15a VDD VSS bitcell
xw15c3 wvg15c3 PCH_B WWL15 VDD VSS wvg_switch
xr15c4 WBL4 WBLB4 wvg15c4 RBL4 rvg15a VDD VSS bitcell
xw15c4 wvg15c4 PCH_B WWL15 VDD VSS wvg_switch
xr15c5 WBL5 WBLB5 wvg15c5 RBL5 rvg15a VDD VSS bitcell
xw15c5 wvg15c5 PCH_B WWL15 VDD VSS wvg_switch
xr15c6 WBL6 WBLB6 wvg15c6 RBL6 rvg15a VDD VSS bitcell
xw15c6 wvg15c6 PCH_B WWL15 VDD VSS wvg_switch
xr15c7 WBL7 WBLB7 wvg15c7 RBL7 rvg15a VDD VSS bitcell
xw15c7 wvg15c7 PCH_B WWL15 VDD VSS wvg_switch
xr15c8 WBL8 WBLB8 wvg15c8 RBL8 rvg15b VDD VSS bitcell
xw15c8 wvg15c8 PCH_B WWL15 VDD VSS wvg_switch
xr15c9 WBL9 WBLB9 wvg15c9 RBL9 rvg15b VDD VSS bitcell
xw15c9 wvg15c9 PCH_B WWL15 VDD VSS wvg_switch
xr15c10 WBL10 WBLB10 wvg15c10 RBL10 rvg15b VDD VSS bitcell
xw15c10 wvg15c10 PCH_B WWL15 VDD VSS wvg_switch
xr15c11 WBL11 WBLB11 wvg15c11 RBL11 rvg15b VDD VSS bitcell
xw15c11 wvg15c11 PCH_B WWL15 VDD VSS wvg_switch
xr15c12 WBL12 WBLB12 wvg15c12 RBL12 rvg15b VDD VSS bitcell
xw15c12 wvg15c12 PCH_B WWL15 VDD VSS wvg_switch
xr15c13 WBL13 WBLB13 wvg15c13 RBL13 rvg15b VDD VSS bitcell
xw15c13 wvg15c13 PCH_B WWL15 VDD VSS wvg_switch
xr15c14 WBL14 WBLB14 wvg15c14 RBL14 rvg15b VDD VSS bitcell
xw15c14 wvg15c14 PCH_B WWL15 VDD VSS wvg_switch
xr15c15 WBL15 WBLB15 wvg15c15 RBL15 rvg15b VDD VSS bitcell
xw15c15 wvg15c15 PCH_B WWL15 VDD VSS wvg_switch

.ends array16x16
