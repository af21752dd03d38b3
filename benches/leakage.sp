Standby leakage of the 16 x 16 array

.include $ROOT/cells/array16x16.spice

* SUPPLY
* RBL and RVG are held from the same supply, so their junction leakage is counted too.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* ARRAY
xarray
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ RVG0 RVG1 RVG2 RVG3 RVG4 RVG5 RVG6 RVG7 RVG8 RVG9 RVG10 RVG11 RVG12 RVG13 RVG14 RVG15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PCH_B vdd 0 array16x16

* STANDBY LEVELS
* Precharge on, every write line and write bitline low, read lines at VDD.
rpch PCH_B 0 1k
rwbl0 WBL0 0 1k
rwbl1 WBL1 0 1k
rwbl2 WBL2 0 1k
rwbl3 WBL3 0 1k
rwbl4 WBL4 0 1k
rwbl5 WBL5 0 1k
rwbl6 WBL6 0 1k
rwbl7 WBL7 0 1k
rwbl8 WBL8 0 1k
rwbl9 WBL9 0 1k
rwbl10 WBL10 0 1k
rwbl11 WBL11 0 1k
rwbl12 WBL12 0 1k
rwbl13 WBL13 0 1k
rwbl14 WBL14 0 1k
rwbl15 WBL15 0 1k
rwblb0 WBLB0 0 1k
rwblb1 WBLB1 0 1k
rwblb2 WBLB2 0 1k
rwblb3 WBLB3 0 1k
rwblb4 WBLB4 0 1k
rwblb5 WBLB5 0 1k
rwblb6 WBLB6 0 1k
rwblb7 WBLB7 0 1k
rwblb8 WBLB8 0 1k
rwblb9 WBLB9 0 1k
rwblb10 WBLB10 0 1k
rwblb11 WBLB11 0 1k
rwblb12 WBLB12 0 1k
rwblb13 WBLB13 0 1k
rwblb14 WBLB14 0 1k
rwblb15 WBLB15 0 1k
rwwl0 WWL0 0 1k
rwwl1 WWL1 0 1k
rwwl2 WWL2 0 1k
rwwl3 WWL3 0 1k
rwwl4 WWL4 0 1k
rwwl5 WWL5 0 1k
rwwl6 WWL6 0 1k
rwwl7 WWL7 0 1k
rwwl8 WWL8 0 1k
rwwl9 WWL9 0 1k
rwwl10 WWL10 0 1k
rwwl11 WWL11 0 1k
rwwl12 WWL12 0 1k
rwwl13 WWL13 0 1k
rwwl14 WWL14 0 1k
rwwl15 WWL15 0 1k
rrbl0 RBL0 vdd 1k
rrbl1 RBL1 vdd 1k
rrbl2 RBL2 vdd 1k
rrbl3 RBL3 vdd 1k
rrbl4 RBL4 vdd 1k
rrbl5 RBL5 vdd 1k
rrbl6 RBL6 vdd 1k
rrbl7 RBL7 vdd 1k
rrbl8 RBL8 vdd 1k
rrbl9 RBL9 vdd 1k
rrbl10 RBL10 vdd 1k
rrbl11 RBL11 vdd 1k
rrbl12 RBL12 vdd 1k
rrbl13 RBL13 vdd 1k
rrbl14 RBL14 vdd 1k
rrbl15 RBL15 vdd 1k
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

* CHECKERBOARD
.ic v(xarray.xr0c0.q)=0 v(xarray.xr0c0.qb)={vdd} v(xarray.xr0c1.q)={vdd} v(xarray.xr0c1.qb)=0 v(xarray.xr0c2.q)=0 v(xarray.xr0c2.qb)={vdd} v(xarray.xr0c3.q)={vdd} v(xarray.xr0c3.qb)=0
+ v(xarray.xr0c4.q)=0 v(xarray.xr0c4.qb)={vdd} v(xarray.xr0c5.q)={vdd} v(xarray.xr0c5.qb)=0 v(xarray.xr0c6.q)=0 v(xarray.xr0c6.qb)={vdd} v(xarray.xr0c7.q)={vdd} v(xarray.xr0c7.qb)=0
+ v(xarray.xr0c8.q)=0 v(xarray.xr0c8.qb)={vdd} v(xarray.xr0c9.q)={vdd} v(xarray.xr0c9.qb)=0 v(xarray.xr0c10.q)=0 v(xarray.xr0c10.qb)={vdd} v(xarray.xr0c11.q)={vdd} v(xarray.xr0c11.qb)=0
+ v(xarray.xr0c12.q)=0 v(xarray.xr0c12.qb)={vdd} v(xarray.xr0c13.q)={vdd} v(xarray.xr0c13.qb)=0 v(xarray.xr0c14.q)=0 v(xarray.xr0c14.qb)={vdd} v(xarray.xr0c15.q)={vdd} v(xarray.xr0c15.qb)=0
.ic v(xarray.xr1c0.q)={vdd} v(xarray.xr1c0.qb)=0 v(xarray.xr1c1.q)=0 v(xarray.xr1c1.qb)={vdd} v(xarray.xr1c2.q)={vdd} v(xarray.xr1c2.qb)=0 v(xarray.xr1c3.q)=0 v(xarray.xr1c3.qb)={vdd}
+ v(xarray.xr1c4.q)={vdd} v(xarray.xr1c4.qb)=0 v(xarray.xr1c5.q)=0 v(xarray.xr1c5.qb)={vdd} v(xarray.xr1c6.q)={vdd} v(xarray.xr1c6.qb)=0 v(xarray.xr1c7.q)=0 v(xarray.xr1c7.qb)={vdd}
+ v(xarray.xr1c8.q)={vdd} v(xarray.xr1c8.qb)=0 v(xarray.xr1c9.q)=0 v(xarray.xr1c9.qb)={vdd} v(xarray.xr1c10.q)={vdd} v(xarray.xr1c10.qb)=0 v(xarray.xr1c11.q)=0 v(xarray.xr1c11.qb)={vdd}
+ v(xarray.xr1c12.q)={vdd} v(xarray.xr1c12.qb)=0 v(xarray.xr1c13.q)=0 v(xarray.xr1c13.qb)={vdd} v(xarray.xr1c14.q)={vdd} v(xarray.xr1c14.qb)=0 v(xarray.xr1c15.q)=0 v(xarray.xr1c15.qb)={vdd}
.ic v(xarray.xr2c0.q)=0 v(xarray.xr2c0.qb)={vdd} v(xarray.xr2c1.q)={vdd} v(xarray.xr2c1.qb)=0 v(xarray.xr2c2.q)=0 v(xarray.xr2c2.qb)={vdd} v(xarray.xr2c3.q)={vdd} v(xarray.xr2c3.qb)=0
+ v(xarray.xr2c4.q)=0 v(xarray.xr2c4.qb)={vdd} v(xarray.xr2c5.q)={vdd} v(xarray.xr2c5.qb)=0 v(xarray.xr2c6.q)=0 v(xarray.xr2c6.qb)={vdd} v(xarray.xr2c7.q)={vdd} v(xarray.xr2c7.qb)=0
+ v(xarray.xr2c8.q)=0 v(xarray.xr2c8.qb)={vdd} v(xarray.xr2c9.q)={vdd} v(xarray.xr2c9.qb)=0 v(xarray.xr2c10.q)=0 v(xarray.xr2c10.qb)={vdd} v(xarray.xr2c11.q)={vdd} v(xarray.xr2c11.qb)=0
+ v(xarray.xr2c12.q)=0 v(xarray.xr2c12.qb)={vdd} v(xarray.xr2c13.q)={vdd} v(xarray.xr2c13.qb)=0 v(xarray.xr2c14.q)=0 v(xarray.xr2c14.qb)={vdd} v(xarray.xr2c15.q)={vdd} v(xarray.xr2c15.qb)=0
.ic v(xarray.xr3c0.q)={vdd} v(xarray.xr3c0.qb)=0 v(xarray.xr3c1.q)=0 v(xarray.xr3c1.qb)={vdd} v(xarray.xr3c2.q)={vdd} v(xarray.xr3c2.qb)=0 v(xarray.xr3c3.q)=0 v(xarray.xr3c3.qb)={vdd}
+ v(xarray.xr3c4.q)={vdd} v(xarray.xr3c4.qb)=0 v(xarray.xr3c5.q)=0 v(xarray.xr3c5.qb)={vdd} v(xarray.xr3c6.q)={vdd} v(xarray.xr3c6.qb)=0 v(xarray.xr3c7.q)=0 v(xarray.xr3c7.qb)={vdd}
+ v(xarray.xr3c8.q)={vdd} v(xarray.xr3c8.qb)=0 v(xarray.xr3c9.q)=0 v(xarray.xr3c9.qb)={vdd} v(xarray.xr3c10.q)={vdd} v(xarray.xr3c10.qb)=0 v(xarray.xr3c11.q)=0 v(xarray.xr3c11.qb)={vdd}
+ v(xarray.xr3c12.q)={vdd} v(xarray.xr3c12.qb)=0 v(xarray.xr3c13.q)=0 v(xarray.xr3c13.qb)={vdd} v(xarray.xr3c14.q)={vdd} v(xarray.xr3c14.qb)=0 v(xarray.xr3c15.q)=0 v(xarray.xr3c15.qb)={vdd}
.ic v(xarray.xr4c0.q)=0 v(xarray.xr4c0.qb)={vdd} v(xarray.xr4c1.q)={vdd} v(xarray.xr4c1.qb)=0 v(xarray.xr4c2.q)=0 v(xarray.xr4c2.qb)={vdd} v(xarray.xr4c3.q)={vdd} v(xarray.xr4c3.qb)=0
+ v(xarray.xr4c4.q)=0 v(xarray.xr4c4.qb)={vdd} v(xarray.xr4c5.q)={vdd} v(xarray.xr4c5.qb)=0 v(xarray.xr4c6.q)=0 v(xarray.xr4c6.qb)={vdd} v(xarray.xr4c7.q)={vdd} v(xarray.xr4c7.qb)=0
+ v(xarray.xr4c8.q)=0 v(xarray.xr4c8.qb)={vdd} v(xarray.xr4c9.q)={vdd} v(xarray.xr4c9.qb)=0 v(xarray.xr4c10.q)=0 v(xarray.xr4c10.qb)={vdd} v(xarray.xr4c11.q)={vdd} v(xarray.xr4c11.qb)=0
+ v(xarray.xr4c12.q)=0 v(xarray.xr4c12.qb)={vdd} v(xarray.xr4c13.q)={vdd} v(xarray.xr4c13.qb)=0 v(xarray.xr4c14.q)=0 v(xarray.xr4c14.qb)={vdd} v(xarray.xr4c15.q)={vdd} v(xarray.xr4c15.qb)=0
.ic v(xarray.xr5c0.q)={vdd} v(xarray.xr5c0.qb)=0 v(xarray.xr5c1.q)=0 v(xarray.xr5c1.qb)={vdd} v(xarray.xr5c2.q)={vdd} v(xarray.xr5c2.qb)=0 v(xarray.xr5c3.q)=0 v(xarray.xr5c3.qb)={vdd}
+ v(xarray.xr5c4.q)={vdd} v(xarray.xr5c4.qb)=0 v(xarray.xr5c5.q)=0 v(xarray.xr5c5.qb)={vdd} v(xarray.xr5c6.q)={vdd} v(xarray.xr5c6.qb)=0 v(xarray.xr5c7.q)=0 v(xarray.xr5c7.qb)={vdd}
+ v(xarray.xr5c8.q)={vdd} v(xarray.xr5c8.qb)=0 v(xarray.xr5c9.q)=0 v(xarray.xr5c9.qb)={vdd} v(xarray.xr5c10.q)={vdd} v(xarray.xr5c10.qb)=0 v(xarray.xr5c11.q)=0 v(xarray.xr5c11.qb)={vdd}
+ v(xarray.xr5c12.q)={vdd} v(xarray.xr5c12.qb)=0 v(xarray.xr5c13.q)=0 v(xarray.xr5c13.qb)={vdd} v(xarray.xr5c14.q)={vdd} v(xarray.xr5c14.qb)=0 v(xarray.xr5c15.q)=0 v(xarray.xr5c15.qb)={vdd}
.ic v(xarray.xr6c0.q)=0 v(xarray.xr6c0.qb)={vdd} v(xarray.xr6c1.q)={vdd} v(xarray.xr6c1.qb)=0 v(xarray.xr6c2.q)=0 v(xarray.xr6c2.qb)={vdd} v(xarray.xr6c3.q)={vdd} v(xarray.xr6c3.qb)=0
+ v(xarray.xr6c4.q)=0 v(xarray.xr6c4.qb)={vdd} v(xarray.xr6c5.q)={vdd} v(xarray.xr6c5.qb)=0 v(xarray.xr6c6.q)=0 v(xarray.xr6c6.qb)={vdd} v(xarray.xr6c7.q)={vdd} v(xarray.xr6c7.qb)=0
+ v(xarray.xr6c8.q)=0 v(xarray.xr6c8.qb)={vdd} v(xarray.xr6c9.q)={vdd} v(xarray.xr6c9.qb)=0 v(xarray.xr6c10.q)=0 v(xarray.xr6c10.qb)={vdd} v(xarray.xr6c11.q)={vdd} v(xarray.xr6c11.qb)=0
+ v(xarray.xr6c12.q)=0 v(xarray.xr6c12.qb)={vdd} v(xarray.xr6c13.q)={vdd} v(xarray.xr6c13.qb)=0 v(xarray.xr6c14.q)=0 v(xarray.xr6c14.qb)={vdd} v(xarray.xr6c15.q)={vdd} v(xarray.xr6c15.qb)=0
.ic v(xarray.xr7c0.q)={vdd} v(xarray.xr7c0.qb)=0 v(xarray.xr7c1.q)=0 v(xarray.xr7c1.qb)={vdd} v(xarray.xr7c2.q)={vdd} v(xarray.xr7c2.qb)=0 v(xarray.xr7c3.q)=0 v(xarray.xr7c3.qb)={vdd}
+ v(xarray.xr7c4.q)={vdd} v(xarray.xr7c4.qb)=0 v(xarray.xr7c5.q)=0 v(xarray.xr7c5.qb)={vdd} v(xarray.xr7c6.q)={vdd} v(xarray.xr7c6.qb)=0 v(xarray.xr7c7.q)=0 v(xarray.xr7c7.qb)={vdd}
+ v(xarray.xr7c8.q)={vdd} v(xarray.xr7c8.qb)=0 v(xarray.xr7c9.q)=0 v(xarray.xr7c9.qb)={vdd} v(xarray.xr7c10.q)={vdd} v(xarray.xr7c10.qb)=0 v(xarray.xr7c11.q)=0 v(xarray.xr7c11.qb)={vdd}
+ v(xarray.xr7c12.q)={vdd} v(xarray.xr7c12.qb)=0 v(xarray.xr7c13.q)=0 v(xarray.xr7c13.qb)={vdd} v(xarray.xr7c14.q)={vdd} v(xarray.xr7c14.qb)=0 v(xarray.xr7c15.q)=0 v(xarray.xr7c15.qb)={vdd}
.ic v(xarray.xr8c0.q)=0 v(xarray.xr8c0.qb)={vdd} v(xarray.xr8c1.q)={vdd} v(xarray.xr8c1.qb)=0 v(xarray.xr8c2.q)=0 v(xarray.xr8c2.qb)={vdd} v(xarray.xr8c3.q)={vdd} v(xarray.xr8c3.qb)=0
+ v(xarray.xr8c4.q)=0 v(xarray.xr8c4.qb)={vdd} v(xarray.xr8c5.q)={vdd} v(xarray.xr8c5.qb)=0 v(xarray.xr8c6.q)=0 v(xarray.xr8c6.qb)={vdd} v(xarray.xr8c7.q)={vdd} v(xarray.xr8c7.qb)=0
+ v(xarray.xr8c8.q)=0 v(xarray.xr8c8.qb)={vdd} v(xarray.xr8c9.q)={vdd} v(xarray.xr8c9.qb)=0 v(xarray.xr8c10.q)=0 v(xarray.xr8c10.qb)={vdd} v(xarray.xr8c11.q)={vdd} v(xarray.xr8c11.qb)=0
+ v(xarray.xr8c12.q)=0 v(xarray.xr8c12.qb)={vdd} v(xarray.xr8c13.q)={vdd} v(xarray.xr8c13.qb)=0 v(xarray.xr8c14.q)=0 v(xarray.xr8c14.qb)={vdd} v(xarray.xr8c15.q)={vdd} v(xarray.xr8c15.qb)=0
.ic v(xarray.xr9c0.q)={vdd} v(xarray.xr9c0.qb)=0 v(xarray.xr9c1.q)=0 v(xarray.xr9c1.qb)={vdd} v(xarray.xr9c2.q)={vdd} v(xarray.xr9c2.qb)=0 v(xarray.xr9c3.q)=0 v(xarray.xr9c3.qb)={vdd}
+ v(xarray.xr9c4.q)={vdd} v(xarray.xr9c4.qb)=0 v(xarray.xr9c5.q)=0 v(xarray.xr9c5.qb)={vdd} v(xarray.xr9c6.q)={vdd} v(xarray.xr9c6.qb)=0 v(xarray.xr9c7.q)=0 v(xarray.xr9c7.qb)={vdd}
+ v(xarray.xr9c8.q)={vdd} v(xarray.xr9c8.qb)=0 v(xarray.xr9c9.q)=0 v(xarray.xr9c9.qb)={vdd} v(xarray.xr9c10.q)={vdd} v(xarray.xr9c10.qb)=0 v(xarray.xr9c11.q)=0 v(xarray.xr9c11.qb)={vdd}
+ v(xarray.xr9c12.q)={vdd} v(xarray.xr9c12.qb)=0 v(xarray.xr9c13.q)=0 v(xarray.xr9c13.qb)={vdd} v(xarray.xr9c14.q)={vdd} v(xarray.xr9c14.qb)=0 v(xarray.xr9c15.q)=0 v(xarray.xr9c15.qb)={vdd}
.ic v(xarray.xr10c0.q)=0 v(xarray.xr10c0.qb)={vdd} v(xarray.xr10c1.q)={vdd} v(xarray.xr10c1.qb)=0 v(xarray.xr10c2.q)=0 v(xarray.xr10c2.qb)={vdd} v(xarray.xr10c3.q)={vdd} v(xarray.xr10c3.qb)=0
+ v(xarray.xr10c4.q)=0 v(xarray.xr10c4.qb)={vdd} v(xarray.xr10c5.q)={vdd} v(xarray.xr10c5.qb)=0 v(xarray.xr10c6.q)=0 v(xarray.xr10c6.qb)={vdd} v(xarray.xr10c7.q)={vdd} v(xarray.xr10c7.qb)=0
+ v(xarray.xr10c8.q)=0 v(xarray.xr10c8.qb)={vdd} v(xarray.xr10c9.q)={vdd} v(xarray.xr10c9.qb)=0 v(xarray.xr10c10.q)=0 v(xarray.xr10c10.qb)={vdd} v(xarray.xr10c11.q)={vdd} v(xarray.xr10c11.qb)=0
+ v(xarray.xr10c12.q)=0 v(xarray.xr10c12.qb)={vdd} v(xarray.xr10c13.q)={vdd} v(xarray.xr10c13.qb)=0 v(xarray.xr10c14.q)=0 v(xarray.xr10c14.qb)={vdd} v(xarray.xr10c15.q)={vdd} v(xarray.xr10c15.qb)=0
.ic v(xarray.xr11c0.q)={vdd} v(xarray.xr11c0.qb)=0 v(xarray.xr11c1.q)=0 v(xarray.xr11c1.qb)={vdd} v(xarray.xr11c2.q)={vdd} v(xarray.xr11c2.qb)=0 v(xarray.xr11c3.q)=0 v(xarray.xr11c3.qb)={vdd}
+ v(xarray.xr11c4.q)={vdd} v(xarray.xr11c4.qb)=0 v(xarray.xr11c5.q)=0 v(xarray.xr11c5.qb)={vdd} v(xarray.xr11c6.q)={vdd} v(xarray.xr11c6.qb)=0 v(xarray.xr11c7.q)=0 v(xarray.xr11c7.qb)={vdd}
+ v(xarray.xr11c8.q)={vdd} v(xarray.xr11c8.qb)=0 v(xarray.xr11c9.q)=0 v(xarray.xr11c9.qb)={vdd} v(xarray.xr11c10.q)={vdd} v(xarray.xr11c10.qb)=0 v(xarray.xr11c11.q)=0 v(xarray.xr11c11.qb)={vdd}
+ v(xarray.xr11c12.q)={vdd} v(xarray.xr11c12.qb)=0 v(xarray.xr11c13.q)=0 v(xarray.xr11c13.qb)={vdd} v(xarray.xr11c14.q)={vdd} v(xarray.xr11c14.qb)=0 v(xarray.xr11c15.q)=0 v(xarray.xr11c15.qb)={vdd}
.ic v(xarray.xr12c0.q)=0 v(xarray.xr12c0.qb)={vdd} v(xarray.xr12c1.q)={vdd} v(xarray.xr12c1.qb)=0 v(xarray.xr12c2.q)=0 v(xarray.xr12c2.qb)={vdd} v(xarray.xr12c3.q)={vdd} v(xarray.xr12c3.qb)=0
+ v(xarray.xr12c4.q)=0 v(xarray.xr12c4.qb)={vdd} v(xarray.xr12c5.q)={vdd} v(xarray.xr12c5.qb)=0 v(xarray.xr12c6.q)=0 v(xarray.xr12c6.qb)={vdd} v(xarray.xr12c7.q)={vdd} v(xarray.xr12c7.qb)=0
+ v(xarray.xr12c8.q)=0 v(xarray.xr12c8.qb)={vdd} v(xarray.xr12c9.q)={vdd} v(xarray.xr12c9.qb)=0 v(xarray.xr12c10.q)=0 v(xarray.xr12c10.qb)={vdd} v(xarray.xr12c11.q)={vdd} v(xarray.xr12c11.qb)=0
+ v(xarray.xr12c12.q)=0 v(xarray.xr12c12.qb)={vdd} v(xarray.xr12c13.q)={vdd} v(xarray.xr12c13.qb)=0 v(xarray.xr12c14.q)=0 v(xarray.xr12c14.qb)={vdd} v(xarray.xr12c15.q)={vdd} v(xarray.xr12c15.qb)=0
.ic v(xarray.xr13c0.q)={vdd} v(xarray.xr13c0.qb)=0 v(xarray.xr13c1.q)=0 v(xarray.xr13c1.qb)={vdd} v(xarray.xr13c2.q)={vdd} v(xarray.xr13c2.qb)=0 v(xarray.xr13c3.q)=0 v(xarray.xr13c3.qb)={vdd}
+ v(xarray.xr13c4.q)={vdd} v(xarray.xr13c4.qb)=0 v(xarray.xr13c5.q)=0 v(xarray.xr13c5.qb)={vdd} v(xarray.xr13c6.q)={vdd} v(xarray.xr13c6.qb)=0 v(xarray.xr13c7.q)=0 v(xarray.xr13c7.qb)={vdd}
+ v(xarray.xr13c8.q)={vdd} v(xarray.xr13c8.qb)=0 v(xarray.xr13c9.q)=0 v(xarray.xr13c9.qb)={vdd} v(xarray.xr13c10.q)={vdd} v(xarray.xr13c10.qb)=0 v(xarray.xr13c11.q)=0 v(xarray.xr13c11.qb)={vdd}
+ v(xarray.xr13c12.q)={vdd} v(xarray.xr13c12.qb)=0 v(xarray.xr13c13.q)=0 v(xarray.xr13c13.qb)={vdd} v(xarray.xr13c14.q)={vdd} v(xarray.xr13c14.qb)=0 v(xarray.xr13c15.q)=0 v(xarray.xr13c15.qb)={vdd}
.ic v(xarray.xr14c0.q)=0 v(xarray.xr14c0.qb)={vdd} v(xarray.xr14c1.q)={vdd} v(xarray.xr14c1.qb)=0 v(xarray.xr14c2.q)=0 v(xarray.xr14c2.qb)={vdd} v(xarray.xr14c3.q)={vdd} v(xarray.xr14c3.qb)=0
+ v(xarray.xr14c4.q)=0 v(xarray.xr14c4.qb)={vdd} v(xarray.xr14c5.q)={vdd} v(xarray.xr14c5.qb)=0 v(xarray.xr14c6.q)=0 v(xarray.xr14c6.qb)={vdd} v(xarray.xr14c7.q)={vdd} v(xarray.xr14c7.qb)=0
+ v(xarray.xr14c8.q)=0 v(xarray.xr14c8.qb)={vdd} v(xarray.xr14c9.q)={vdd} v(xarray.xr14c9.qb)=0 v(xarray.xr14c10.q)=0 v(xarray.xr14c10.qb)={vdd} v(xarray.xr14c11.q)={vdd} v(xarray.xr14c11.qb)=0
+ v(xarray.xr14c12.q)=0 v(xarray.xr14c12.qb)={vdd} v(xarray.xr14c13.q)={vdd} v(xarray.xr14c13.qb)=0 v(xarray.xr14c14.q)=0 v(xarray.xr14c14.qb)={vdd} v(xarray.xr14c15.q)={vdd} v(xarray.xr14c15.qb)=0
.ic v(xarray.xr15c0.q)={vdd} v(xarray.xr15c0.qb)=0 v(xarray.xr15c1.q)=0 v(xarray.xr15c1.qb)={vdd} v(xarray.xr15c2.q)={vdd} v(xarray.xr15c2.qb)=0 v(xarray.xr15c3.q)=0 v(xarray.xr15c3.qb)={vdd}
+ v(xarray.xr15c4.q)={vdd} v(xarray.xr15c4.qb)=0 v(xarray.xr15c5.q)=0 v(xarray.xr15c5.qb)={vdd} v(xarray.xr15c6.q)={vdd} v(xarray.xr15c6.qb)=0 v(xarray.xr15c7.q)=0 v(xarray.xr15c7.qb)={vdd}
+ v(xarray.xr15c8.q)={vdd} v(xarray.xr15c8.qb)=0 v(xarray.xr15c9.q)=0 v(xarray.xr15c9.qb)={vdd} v(xarray.xr15c10.q)={vdd} v(xarray.xr15c10.qb)=0 v(xarray.xr15c11.q)=0 v(xarray.xr15c11.qb)={vdd}
+ v(xarray.xr15c12.q)={vdd} v(xarray.xr15c12.qb)=0 v(xarray.xr15c13.q)=0 v(xarray.xr15c13.qb)={vdd} v(xarray.xr15c14.q)={vdd} v(xarray.xr15c14.qb)=0 v(xarray.xr15c15.q)=0 v(xarray.xr15c15.qb)={vdd}

.save i(vsupply)
.tran 1n 300n

.control
run
set wr_singlescale
set wr_vecnames
wrdata supply.dat i(vsupply)
.endc

.end
