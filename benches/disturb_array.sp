Write disturbance of half-selected cells, 16 x 16 array with its write drivers

.include $ROOT/cells/array16x16.spice

* SUPPLY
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

* WRITE DRIVERS
xwd0 D0 M0 WDE WBL0 WBLB0 vdd 0 write_driver
xwd1 D1 M1 WDE WBL1 WBLB1 vdd 0 write_driver
xwd2 D2 M2 WDE WBL2 WBLB2 vdd 0 write_driver
xwd3 D3 M3 WDE WBL3 WBLB3 vdd 0 write_driver
xwd4 D4 M4 WDE WBL4 WBLB4 vdd 0 write_driver
xwd5 D5 M5 WDE WBL5 WBLB5 vdd 0 write_driver
xwd6 D6 M6 WDE WBL6 WBLB6 vdd 0 write_driver
xwd7 D7 M7 WDE WBL7 WBLB7 vdd 0 write_driver
xwd8 D8 M8 WDE WBL8 WBLB8 vdd 0 write_driver
xwd9 D9 M9 WDE WBL9 WBLB9 vdd 0 write_driver
xwd10 D10 M10 WDE WBL10 WBLB10 vdd 0 write_driver
xwd11 D11 M11 WDE WBL11 WBLB11 vdd 0 write_driver
xwd12 D12 M12 WDE WBL12 WBLB12 vdd 0 write_driver
xwd13 D13 M13 WDE WBL13 WBLB13 vdd 0 write_driver
xwd14 D14 M14 WDE WBL14 WBLB14 vdd 0 write_driver
xwd15 D15 M15 WDE WBL15 WBLB15 vdd 0 write_driver
cwde WDE 0 11f ; 64 um along the drivers and 10 um from control

* READ SIDE AT REST
* RBL held by its precharge and RVG by its row driver, neither of which moves in a write.
rrbl0 RBL0 vdd 2k
rrbl1 RBL1 vdd 2k
rrbl2 RBL2 vdd 2k
rrbl3 RBL3 vdd 2k
rrbl4 RBL4 vdd 2k
rrbl5 RBL5 vdd 2k
rrbl6 RBL6 vdd 2k
rrbl7 RBL7 vdd 2k
rrbl8 RBL8 vdd 2k
rrbl9 RBL9 vdd 2k
rrbl10 RBL10 vdd 2k
rrbl11 RBL11 vdd 2k
rrbl12 RBL12 vdd 2k
rrbl13 RBL13 vdd 2k
rrbl14 RBL14 vdd 2k
rrbl15 RBL15 vdd 2k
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

* STIMULUS
* Stands in for the decoder and control until the macro is assembled. Row 7 is
* written in four cycles of 50 ns: one bit of 0 into column 2, one bit of 1 into
* column 11, then the word 0xAAAA and its inverse.
cpch PCH_B 0 190f ; 16 rows of 70 um and the slice lines
vpch pch_src 0 pwl(0 0 20n 0 20.2n {vdd} 45n {vdd} 45.2n 0 70n 0 70.2n {vdd} 95n {vdd} 95.2n 0 120n 0 120.2n {vdd} 145n {vdd} 145.2n 0 170n 0 170.2n {vdd} 195n {vdd} 195.2n 0)
rpch pch_src PCH_B 500
vwwl wwl_src 0 pwl(0 0 21n 0 21.2n {vdd} 43n {vdd} 43.2n 0 71n 0 71.2n {vdd} 93n {vdd} 93.2n 0 121n 0 121.2n {vdd} 143n {vdd} 143.2n 0 171n 0 171.2n {vdd} 193n {vdd} 193.2n 0)
rwwl7 wwl_src WWL7 500
rwwl0 WWL0 0 500
rwwl1 WWL1 0 500
rwwl2 WWL2 0 500
rwwl3 WWL3 0 500
rwwl4 WWL4 0 500
rwwl5 WWL5 0 500
rwwl6 WWL6 0 500
rwwl8 WWL8 0 500
rwwl9 WWL9 0 500
rwwl10 WWL10 0 500
rwwl11 WWL11 0 500
rwwl12 WWL12 0 500
rwwl13 WWL13 0 500
rwwl14 WWL14 0 500
rwwl15 WWL15 0 500
vwde wde_src 0 pwl(0 0 22n 0 22.2n {vdd} 42n {vdd} 42.2n 0 72n 0 72.2n {vdd} 92n {vdd} 92.2n 0 122n 0 122.2n {vdd} 142n {vdd} 142.2n 0 172n 0 172.2n {vdd} 192n {vdd} 192.2n 0)
rwde wde_src WDE 500

* Masks change and data are set up in the low phase, as the input latches would.
vm0 m0_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm0 m0_src M0 500
vd0 d0_src 0 pwl(0 0 160n 0 160.2n {vdd})
rd0 d0_src D0 500
vm1 m1_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm1 m1_src M1 500
vd1 d1_src 0 pwl(0 {vdd} 160n {vdd} 160.2n 0)
rd1 d1_src D1 500
vm2 m2_src 0 pwl(0 0 10n 0 10.2n {vdd} 60n {vdd} 60.2n 0 110n 0 110.2n {vdd})
rm2 m2_src M2 500
vd2 d2_src 0 pwl(0 0 160n 0 160.2n {vdd})
rd2 d2_src D2 500
vm3 m3_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm3 m3_src M3 500
vd3 d3_src 0 pwl(0 {vdd} 160n {vdd} 160.2n 0)
rd3 d3_src D3 500
vm4 m4_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm4 m4_src M4 500
vd4 d4_src 0 pwl(0 0 160n 0 160.2n {vdd})
rd4 d4_src D4 500
vm5 m5_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm5 m5_src M5 500
vd5 d5_src 0 pwl(0 {vdd} 160n {vdd} 160.2n 0)
rd5 d5_src D5 500
vm6 m6_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm6 m6_src M6 500
vd6 d6_src 0 pwl(0 0 160n 0 160.2n {vdd})
rd6 d6_src D6 500
vm7 m7_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm7 m7_src M7 500
vd7 d7_src 0 pwl(0 {vdd} 160n {vdd} 160.2n 0)
rd7 d7_src D7 500
vm8 m8_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm8 m8_src M8 500
vd8 d8_src 0 pwl(0 0 160n 0 160.2n {vdd})
rd8 d8_src D8 500
vm9 m9_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm9 m9_src M9 500
vd9 d9_src 0 pwl(0 {vdd} 160n {vdd} 160.2n 0)
rd9 d9_src D9 500
vm10 m10_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm10 m10_src M10 500
vd10 d10_src 0 pwl(0 0 160n 0 160.2n {vdd})
rd10 d10_src D10 500
vm11 m11_src 0 pwl(0 0 60n 0 60.2n {vdd})
rm11 m11_src M11 500
vd11 d11_src 0 pwl(0 {vdd} 160n {vdd} 160.2n 0)
rd11 d11_src D11 500
vm12 m12_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm12 m12_src M12 500
vd12 d12_src 0 pwl(0 0 160n 0 160.2n {vdd})
rd12 d12_src D12 500
vm13 m13_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm13 m13_src M13 500
vd13 d13_src 0 pwl(0 {vdd} 160n {vdd} 160.2n 0)
rd13 d13_src D13 500
vm14 m14_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm14 m14_src M14 500
vd14 d14_src 0 pwl(0 0 160n 0 160.2n {vdd})
rd14 d14_src D14 500
vm15 m15_src 0 pwl(0 0 110n 0 110.2n {vdd})
rm15 m15_src M15 500
vd15 d15_src 0 pwl(0 {vdd} 160n {vdd} 160.2n 0)
rd15 d15_src D15 500

* ADVERSARIAL PATTERN
* Unselected rows hold the column's own index parity (0 in even columns), which is the
* value each column gets in the first three writes, so every half-selected cell in a
* written column shares its charge with a precharged WVG. Row 7 starts inverted.
.ic v(xarray.xr0c0.q)=0 v(xarray.xr0c0.qb)={vdd} v(xarray.xr0c1.q)={vdd} v(xarray.xr0c1.qb)=0 v(xarray.xr0c2.q)=0 v(xarray.xr0c2.qb)={vdd} v(xarray.xr0c3.q)={vdd} v(xarray.xr0c3.qb)=0
+ v(xarray.xr0c4.q)=0 v(xarray.xr0c4.qb)={vdd} v(xarray.xr0c5.q)={vdd} v(xarray.xr0c5.qb)=0 v(xarray.xr0c6.q)=0 v(xarray.xr0c6.qb)={vdd} v(xarray.xr0c7.q)={vdd} v(xarray.xr0c7.qb)=0
+ v(xarray.xr0c8.q)=0 v(xarray.xr0c8.qb)={vdd} v(xarray.xr0c9.q)={vdd} v(xarray.xr0c9.qb)=0 v(xarray.xr0c10.q)=0 v(xarray.xr0c10.qb)={vdd} v(xarray.xr0c11.q)={vdd} v(xarray.xr0c11.qb)=0
+ v(xarray.xr0c12.q)=0 v(xarray.xr0c12.qb)={vdd} v(xarray.xr0c13.q)={vdd} v(xarray.xr0c13.qb)=0 v(xarray.xr0c14.q)=0 v(xarray.xr0c14.qb)={vdd} v(xarray.xr0c15.q)={vdd} v(xarray.xr0c15.qb)=0
.ic v(xarray.xr1c0.q)=0 v(xarray.xr1c0.qb)={vdd} v(xarray.xr1c1.q)={vdd} v(xarray.xr1c1.qb)=0 v(xarray.xr1c2.q)=0 v(xarray.xr1c2.qb)={vdd} v(xarray.xr1c3.q)={vdd} v(xarray.xr1c3.qb)=0
+ v(xarray.xr1c4.q)=0 v(xarray.xr1c4.qb)={vdd} v(xarray.xr1c5.q)={vdd} v(xarray.xr1c5.qb)=0 v(xarray.xr1c6.q)=0 v(xarray.xr1c6.qb)={vdd} v(xarray.xr1c7.q)={vdd} v(xarray.xr1c7.qb)=0
+ v(xarray.xr1c8.q)=0 v(xarray.xr1c8.qb)={vdd} v(xarray.xr1c9.q)={vdd} v(xarray.xr1c9.qb)=0 v(xarray.xr1c10.q)=0 v(xarray.xr1c10.qb)={vdd} v(xarray.xr1c11.q)={vdd} v(xarray.xr1c11.qb)=0
+ v(xarray.xr1c12.q)=0 v(xarray.xr1c12.qb)={vdd} v(xarray.xr1c13.q)={vdd} v(xarray.xr1c13.qb)=0 v(xarray.xr1c14.q)=0 v(xarray.xr1c14.qb)={vdd} v(xarray.xr1c15.q)={vdd} v(xarray.xr1c15.qb)=0
.ic v(xarray.xr2c0.q)=0 v(xarray.xr2c0.qb)={vdd} v(xarray.xr2c1.q)={vdd} v(xarray.xr2c1.qb)=0 v(xarray.xr2c2.q)=0 v(xarray.xr2c2.qb)={vdd} v(xarray.xr2c3.q)={vdd} v(xarray.xr2c3.qb)=0
+ v(xarray.xr2c4.q)=0 v(xarray.xr2c4.qb)={vdd} v(xarray.xr2c5.q)={vdd} v(xarray.xr2c5.qb)=0 v(xarray.xr2c6.q)=0 v(xarray.xr2c6.qb)={vdd} v(xarray.xr2c7.q)={vdd} v(xarray.xr2c7.qb)=0
+ v(xarray.xr2c8.q)=0 v(xarray.xr2c8.qb)={vdd} v(xarray.xr2c9.q)={vdd} v(xarray.xr2c9.qb)=0 v(xarray.xr2c10.q)=0 v(xarray.xr2c10.qb)={vdd} v(xarray.xr2c11.q)={vdd} v(xarray.xr2c11.qb)=0
+ v(xarray.xr2c12.q)=0 v(xarray.xr2c12.qb)={vdd} v(xarray.xr2c13.q)={vdd} v(xarray.xr2c13.qb)=0 v(xarray.xr2c14.q)=0 v(xarray.xr2c14.qb)={vdd} v(xarray.xr2c15.q)={vdd} v(xarray.xr2c15.qb)=0
.ic v(xarray.xr3c0.q)=0 v(xarray.xr3c0.qb)={vdd} v(xarray.xr3c1.q)={vdd} v(xarray.xr3c1.qb)=0 v(xarray.xr3c2.q)=0 v(xarray.xr3c2.qb)={vdd} v(xarray.xr3c3.q)={vdd} v(xarray.xr3c3.qb)=0
+ v(xarray.xr3c4.q)=0 v(xarray.xr3c4.qb)={vdd} v(xarray.xr3c5.q)={vdd} v(xarray.xr3c5.qb)=0 v(xarray.xr3c6.q)=0 v(xarray.xr3c6.qb)={vdd} v(xarray.xr3c7.q)={vdd} v(xarray.xr3c7.qb)=0
+ v(xarray.xr3c8.q)=0 v(xarray.xr3c8.qb)={vdd} v(xarray.xr3c9.q)={vdd} v(xarray.xr3c9.qb)=0 v(xarray.xr3c10.q)=0 v(xarray.xr3c10.qb)={vdd} v(xarray.xr3c11.q)={vdd} v(xarray.xr3c11.qb)=0
+ v(xarray.xr3c12.q)=0 v(xarray.xr3c12.qb)={vdd} v(xarray.xr3c13.q)={vdd} v(xarray.xr3c13.qb)=0 v(xarray.xr3c14.q)=0 v(xarray.xr3c14.qb)={vdd} v(xarray.xr3c15.q)={vdd} v(xarray.xr3c15.qb)=0
.ic v(xarray.xr4c0.q)=0 v(xarray.xr4c0.qb)={vdd} v(xarray.xr4c1.q)={vdd} v(xarray.xr4c1.qb)=0 v(xarray.xr4c2.q)=0 v(xarray.xr4c2.qb)={vdd} v(xarray.xr4c3.q)={vdd} v(xarray.xr4c3.qb)=0
+ v(xarray.xr4c4.q)=0 v(xarray.xr4c4.qb)={vdd} v(xarray.xr4c5.q)={vdd} v(xarray.xr4c5.qb)=0 v(xarray.xr4c6.q)=0 v(xarray.xr4c6.qb)={vdd} v(xarray.xr4c7.q)={vdd} v(xarray.xr4c7.qb)=0
+ v(xarray.xr4c8.q)=0 v(xarray.xr4c8.qb)={vdd} v(xarray.xr4c9.q)={vdd} v(xarray.xr4c9.qb)=0 v(xarray.xr4c10.q)=0 v(xarray.xr4c10.qb)={vdd} v(xarray.xr4c11.q)={vdd} v(xarray.xr4c11.qb)=0
+ v(xarray.xr4c12.q)=0 v(xarray.xr4c12.qb)={vdd} v(xarray.xr4c13.q)={vdd} v(xarray.xr4c13.qb)=0 v(xarray.xr4c14.q)=0 v(xarray.xr4c14.qb)={vdd} v(xarray.xr4c15.q)={vdd} v(xarray.xr4c15.qb)=0
.ic v(xarray.xr5c0.q)=0 v(xarray.xr5c0.qb)={vdd} v(xarray.xr5c1.q)={vdd} v(xarray.xr5c1.qb)=0 v(xarray.xr5c2.q)=0 v(xarray.xr5c2.qb)={vdd} v(xarray.xr5c3.q)={vdd} v(xarray.xr5c3.qb)=0
+ v(xarray.xr5c4.q)=0 v(xarray.xr5c4.qb)={vdd} v(xarray.xr5c5.q)={vdd} v(xarray.xr5c5.qb)=0 v(xarray.xr5c6.q)=0 v(xarray.xr5c6.qb)={vdd} v(xarray.xr5c7.q)={vdd} v(xarray.xr5c7.qb)=0
+ v(xarray.xr5c8.q)=0 v(xarray.xr5c8.qb)={vdd} v(xarray.xr5c9.q)={vdd} v(xarray.xr5c9.qb)=0 v(xarray.xr5c10.q)=0 v(xarray.xr5c10.qb)={vdd} v(xarray.xr5c11.q)={vdd} v(xarray.xr5c11.qb)=0
+ v(xarray.xr5c12.q)=0 v(xarray.xr5c12.qb)={vdd} v(xarray.xr5c13.q)={vdd} v(xarray.xr5c13.qb)=0 v(xarray.xr5c14.q)=0 v(xarray.xr5c14.qb)={vdd} v(xarray.xr5c15.q)={vdd} v(xarray.xr5c15.qb)=0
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
.ic v(xarray.xr9c0.q)=0 v(xarray.xr9c0.qb)={vdd} v(xarray.xr9c1.q)={vdd} v(xarray.xr9c1.qb)=0 v(xarray.xr9c2.q)=0 v(xarray.xr9c2.qb)={vdd} v(xarray.xr9c3.q)={vdd} v(xarray.xr9c3.qb)=0
+ v(xarray.xr9c4.q)=0 v(xarray.xr9c4.qb)={vdd} v(xarray.xr9c5.q)={vdd} v(xarray.xr9c5.qb)=0 v(xarray.xr9c6.q)=0 v(xarray.xr9c6.qb)={vdd} v(xarray.xr9c7.q)={vdd} v(xarray.xr9c7.qb)=0
+ v(xarray.xr9c8.q)=0 v(xarray.xr9c8.qb)={vdd} v(xarray.xr9c9.q)={vdd} v(xarray.xr9c9.qb)=0 v(xarray.xr9c10.q)=0 v(xarray.xr9c10.qb)={vdd} v(xarray.xr9c11.q)={vdd} v(xarray.xr9c11.qb)=0
+ v(xarray.xr9c12.q)=0 v(xarray.xr9c12.qb)={vdd} v(xarray.xr9c13.q)={vdd} v(xarray.xr9c13.qb)=0 v(xarray.xr9c14.q)=0 v(xarray.xr9c14.qb)={vdd} v(xarray.xr9c15.q)={vdd} v(xarray.xr9c15.qb)=0
.ic v(xarray.xr10c0.q)=0 v(xarray.xr10c0.qb)={vdd} v(xarray.xr10c1.q)={vdd} v(xarray.xr10c1.qb)=0 v(xarray.xr10c2.q)=0 v(xarray.xr10c2.qb)={vdd} v(xarray.xr10c3.q)={vdd} v(xarray.xr10c3.qb)=0
+ v(xarray.xr10c4.q)=0 v(xarray.xr10c4.qb)={vdd} v(xarray.xr10c5.q)={vdd} v(xarray.xr10c5.qb)=0 v(xarray.xr10c6.q)=0 v(xarray.xr10c6.qb)={vdd} v(xarray.xr10c7.q)={vdd} v(xarray.xr10c7.qb)=0
+ v(xarray.xr10c8.q)=0 v(xarray.xr10c8.qb)={vdd} v(xarray.xr10c9.q)={vdd} v(xarray.xr10c9.qb)=0 v(xarray.xr10c10.q)=0 v(xarray.xr10c10.qb)={vdd} v(xarray.xr10c11.q)={vdd} v(xarray.xr10c11.qb)=0
+ v(xarray.xr10c12.q)=0 v(xarray.xr10c12.qb)={vdd} v(xarray.xr10c13.q)={vdd} v(xarray.xr10c13.qb)=0 v(xarray.xr10c14.q)=0 v(xarray.xr10c14.qb)={vdd} v(xarray.xr10c15.q)={vdd} v(xarray.xr10c15.qb)=0
.ic v(xarray.xr11c0.q)=0 v(xarray.xr11c0.qb)={vdd} v(xarray.xr11c1.q)={vdd} v(xarray.xr11c1.qb)=0 v(xarray.xr11c2.q)=0 v(xarray.xr11c2.qb)={vdd} v(xarray.xr11c3.q)={vdd} v(xarray.xr11c3.qb)=0
+ v(xarray.xr11c4.q)=0 v(xarray.xr11c4.qb)={vdd} v(xarray.xr11c5.q)={vdd} v(xarray.xr11c5.qb)=0 v(xarray.xr11c6.q)=0 v(xarray.xr11c6.qb)={vdd} v(xarray.xr11c7.q)={vdd} v(xarray.xr11c7.qb)=0
+ v(xarray.xr11c8.q)=0 v(xarray.xr11c8.qb)={vdd} v(xarray.xr11c9.q)={vdd} v(xarray.xr11c9.qb)=0 v(xarray.xr11c10.q)=0 v(xarray.xr11c10.qb)={vdd} v(xarray.xr11c11.q)={vdd} v(xarray.xr11c11.qb)=0
+ v(xarray.xr11c12.q)=0 v(xarray.xr11c12.qb)={vdd} v(xarray.xr11c13.q)={vdd} v(xarray.xr11c13.qb)=0 v(xarray.xr11c14.q)=0 v(xarray.xr11c14.qb)={vdd} v(xarray.xr11c15.q)={vdd} v(xarray.xr11c15.qb)=0
.ic v(xarray.xr12c0.q)=0 v(xarray.xr12c0.qb)={vdd} v(xarray.xr12c1.q)={vdd} v(xarray.xr12c1.qb)=0 v(xarray.xr12c2.q)=0 v(xarray.xr12c2.qb)={vdd} v(xarray.xr12c3.q)={vdd} v(xarray.xr12c3.qb)=0
+ v(xarray.xr12c4.q)=0 v(xarray.xr12c4.qb)={vdd} v(xarray.xr12c5.q)={vdd} v(xarray.xr12c5.qb)=0 v(xarray.xr12c6.q)=0 v(xarray.xr12c6.qb)={vdd} v(xarray.xr12c7.q)={vdd} v(xarray.xr12c7.qb)=0
+ v(xarray.xr12c8.q)=0 v(xarray.xr12c8.qb)={vdd} v(xarray.xr12c9.q)={vdd} v(xarray.xr12c9.qb)=0 v(xarray.xr12c10.q)=0 v(xarray.xr12c10.qb)={vdd} v(xarray.xr12c11.q)={vdd} v(xarray.xr12c11.qb)=0
+ v(xarray.xr12c12.q)=0 v(xarray.xr12c12.qb)={vdd} v(xarray.xr12c13.q)={vdd} v(xarray.xr12c13.qb)=0 v(xarray.xr12c14.q)=0 v(xarray.xr12c14.qb)={vdd} v(xarray.xr12c15.q)={vdd} v(xarray.xr12c15.qb)=0
.ic v(xarray.xr13c0.q)=0 v(xarray.xr13c0.qb)={vdd} v(xarray.xr13c1.q)={vdd} v(xarray.xr13c1.qb)=0 v(xarray.xr13c2.q)=0 v(xarray.xr13c2.qb)={vdd} v(xarray.xr13c3.q)={vdd} v(xarray.xr13c3.qb)=0
+ v(xarray.xr13c4.q)=0 v(xarray.xr13c4.qb)={vdd} v(xarray.xr13c5.q)={vdd} v(xarray.xr13c5.qb)=0 v(xarray.xr13c6.q)=0 v(xarray.xr13c6.qb)={vdd} v(xarray.xr13c7.q)={vdd} v(xarray.xr13c7.qb)=0
+ v(xarray.xr13c8.q)=0 v(xarray.xr13c8.qb)={vdd} v(xarray.xr13c9.q)={vdd} v(xarray.xr13c9.qb)=0 v(xarray.xr13c10.q)=0 v(xarray.xr13c10.qb)={vdd} v(xarray.xr13c11.q)={vdd} v(xarray.xr13c11.qb)=0
+ v(xarray.xr13c12.q)=0 v(xarray.xr13c12.qb)={vdd} v(xarray.xr13c13.q)={vdd} v(xarray.xr13c13.qb)=0 v(xarray.xr13c14.q)=0 v(xarray.xr13c14.qb)={vdd} v(xarray.xr13c15.q)={vdd} v(xarray.xr13c15.qb)=0
.ic v(xarray.xr14c0.q)=0 v(xarray.xr14c0.qb)={vdd} v(xarray.xr14c1.q)={vdd} v(xarray.xr14c1.qb)=0 v(xarray.xr14c2.q)=0 v(xarray.xr14c2.qb)={vdd} v(xarray.xr14c3.q)={vdd} v(xarray.xr14c3.qb)=0
+ v(xarray.xr14c4.q)=0 v(xarray.xr14c4.qb)={vdd} v(xarray.xr14c5.q)={vdd} v(xarray.xr14c5.qb)=0 v(xarray.xr14c6.q)=0 v(xarray.xr14c6.qb)={vdd} v(xarray.xr14c7.q)={vdd} v(xarray.xr14c7.qb)=0
+ v(xarray.xr14c8.q)=0 v(xarray.xr14c8.qb)={vdd} v(xarray.xr14c9.q)={vdd} v(xarray.xr14c9.qb)=0 v(xarray.xr14c10.q)=0 v(xarray.xr14c10.qb)={vdd} v(xarray.xr14c11.q)={vdd} v(xarray.xr14c11.qb)=0
+ v(xarray.xr14c12.q)=0 v(xarray.xr14c12.qb)={vdd} v(xarray.xr14c13.q)={vdd} v(xarray.xr14c13.qb)=0 v(xarray.xr14c14.q)=0 v(xarray.xr14c14.qb)={vdd} v(xarray.xr14c15.q)={vdd} v(xarray.xr14c15.qb)=0
.ic v(xarray.xr15c0.q)=0 v(xarray.xr15c0.qb)={vdd} v(xarray.xr15c1.q)={vdd} v(xarray.xr15c1.qb)=0 v(xarray.xr15c2.q)=0 v(xarray.xr15c2.qb)={vdd} v(xarray.xr15c3.q)={vdd} v(xarray.xr15c3.qb)=0
+ v(xarray.xr15c4.q)=0 v(xarray.xr15c4.qb)={vdd} v(xarray.xr15c5.q)={vdd} v(xarray.xr15c5.qb)=0 v(xarray.xr15c6.q)=0 v(xarray.xr15c6.qb)={vdd} v(xarray.xr15c7.q)={vdd} v(xarray.xr15c7.qb)=0
+ v(xarray.xr15c8.q)=0 v(xarray.xr15c8.qb)={vdd} v(xarray.xr15c9.q)={vdd} v(xarray.xr15c9.qb)=0 v(xarray.xr15c10.q)=0 v(xarray.xr15c10.qb)={vdd} v(xarray.xr15c11.q)={vdd} v(xarray.xr15c11.qb)=0
+ v(xarray.xr15c12.q)=0 v(xarray.xr15c12.qb)={vdd} v(xarray.xr15c13.q)={vdd} v(xarray.xr15c13.qb)=0 v(xarray.xr15c14.q)=0 v(xarray.xr15c14.qb)={vdd} v(xarray.xr15c15.q)={vdd} v(xarray.xr15c15.qb)=0

.save v(vdd)
.tran 0.5n 220n

.control
save v(vdd) v(WBLB2)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xarray.xr{$r}c{$c}.q) v(xarray.xr{$r}c{$c}.qb)
  end
end
run
let vdd_v = v(vdd)[0]

* COLUMN HALF-SELECT
* Every unselected row over all four writes. The low node is q in even columns.
let window = (time ge 20n) & (time le 220n)
let column_worst = 0
foreach r 0 1 2 3 4 5 6 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $c % 2 = 0
      let low = v(xarray.xr{$r}c{$c}.q)
      let high = v(xarray.xr{$r}c{$c}.qb)
    else
      let low = v(xarray.xr{$r}c{$c}.qb)
      let high = v(xarray.xr{$r}c{$c}.q)
    end
    let rise = vecmax(low * window)
    let fall = vdd_v - vecmin(high + (1 - window) * 10)
    let column_worst = max(column_worst, max(rise, fall))
  end
end

* ROW HALF-SELECT
* Masked cells of row 7 in the two one-bit writes. Row 7 holds 1 in even columns,
* except column 2 after the first write.
let row_worst = 0
foreach cycle 1 2
  if $cycle = 1
    let window = (time ge 20n) & (time le 70n)
    set written = 2
  else
    let window = (time ge 70n) & (time le 120n)
    set written = 11
  end
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $c = $written
      continue
    end
    if ($c % 2 = 1) | ($cycle = 2 & $c = 2)
      let low = v(xarray.xr7c{$c}.q)
      let high = v(xarray.xr7c{$c}.qb)
    else
      let low = v(xarray.xr7c{$c}.qb)
      let high = v(xarray.xr7c{$c}.q)
    end
    let rise = vecmax(low * window)
    let fall = vdd_v - vecmin(high + (1 - window) * 10)
    let row_worst = max(row_worst, max(rise, fall))
  end
end

* WRITE BITLINE EDGES
* Column 2 in the one-bit write, 10 to 90 percent.
let low_level = 0.1 * vdd_v
let high_level = 0.9 * vdd_v
meas tran rise_start when v(WBLB2)=$&low_level rise=1
meas tran rise_end when v(WBLB2)=$&high_level rise=1
meas tran fall_start when v(WBLB2)=$&high_level fall=1
meas tran fall_end when v(WBLB2)=$&low_level fall=1
let wbl_rise_ns = (rise_end - rise_start) * 1e9
let wbl_fall_ns = (fall_end - fall_start) * 1e9
echo "wbl_rise_ns = $&wbl_rise_ns"
echo "wbl_fall_ns = $&wbl_fall_ns"

let column_frac = column_worst / vdd_v
let row_frac = row_worst / vdd_v
echo "column_frac = $&column_frac"
echo "row_frac = $&row_frac"
.endc

.end
