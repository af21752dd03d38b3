* sram16x16 standby supply current with CEN high and CLK stopped
.include $ROOT/cells/array16x16.spice
.include $ROOT/cells/decoder.spice
.include $ROOT/cells/control.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/harness/macro.inc

.param dout_level=0

* STEADY SUPPLY
* The array starts from its initial conditions and every other node settles from
* 0 V, so the supply is up from the start.
vsupply supply 0 {vdd}
vuser user_vdd 0 {vdd}
* uic would start the supply nodes at 0 V and charge VDD through rsupply.
.ic v(supply)={vdd} v(VDD)={vdd} v(user_vdd)={vdd}

* PINS
* An idle edge at 100 ns and a read of word 0 at 150 ns, after which CLK stops
* low and CEN stays high. Every other input is held low. Edges and source
* impedances are those of the patterns, and CEN meets its stated setup and hold.
vclk clk_source 0 pwl(0 0 100n 0 100.2n {vdd} 125n {vdd} 125.2n 0 150n 0 150.2n {vdd} 175n {vdd} 175.2n 0)
rclk clk_source CLK 100
vcen cen_source 0 pwl(0 {vdd} 120n {vdd} 120.2n 0 151n 0 151.2n {vdd})
rcen cen_source CEN 500
rwe WE 0 500
rtm TM 0 500
raddr0 ADDR0 0 500
raddr1 ADDR1 0 500
raddr2 ADDR2 0 500
raddr3 ADDR3 0 500
rdin0 DIN0 0 500
rdin1 DIN1 0 500
rdin2 DIN2 0 500
rdin3 DIN3 0 500
rdin4 DIN4 0 500
rdin5 DIN5 0 500
rdin6 DIN6 0 500
rdin7 DIN7 0 500
rdin8 DIN8 0 500
rdin9 DIN9 0 500
rdin10 DIN10 0 500
rdin11 DIN11 0 500
rdin12 DIN12 0 500
rdin13 DIN13 0 500
rdin14 DIN14 0 500
rdin15 DIN15 0 500
rwmask0 WMASK0 0 500
rwmask1 WMASK1 0 500
rwmask2 WMASK2 0 500
rwmask3 WMASK3 0 500
rwmask4 WMASK4 0 500
rwmask5 WMASK5 0 500
rwmask6 WMASK6 0 500
rwmask7 WMASK7 0 500
rwmask8 WMASK8 0 500
rwmask9 WMASK9 0 500
rwmask10 WMASK10 0 500
rwmask11 WMASK11 0 500
rwmask12 WMASK12 0 500
rwmask13 WMASK13 0 500
rwmask14 WMASK14 0 500
rwmask15 WMASK15 0 500

* ARRAY
* DOUT holds the word read last. Word 0 holds dout_level in every bit, so that
* every DOUT rests at that level, and the other words a checkerboard.
.ic v(xdut.xarray.xr0c0.q)={dout_level*vdd} v(xdut.xarray.xr0c0.qb)={(1-dout_level)*vdd} v(xdut.xarray.xr0c1.q)={dout_level*vdd} v(xdut.xarray.xr0c1.qb)={(1-dout_level)*vdd} v(xdut.xarray.xr0c2.q)={dout_level*vdd} v(xdut.xarray.xr0c2.qb)={(1-dout_level)*vdd} v(xdut.xarray.xr0c3.q)={dout_level*vdd} v(xdut.xarray.xr0c3.qb)={(1-dout_level)*vdd}
.ic v(xdut.xarray.xr0c4.q)={dout_level*vdd} v(xdut.xarray.xr0c4.qb)={(1-dout_level)*vdd} v(xdut.xarray.xr0c5.q)={dout_level*vdd} v(xdut.xarray.xr0c5.qb)={(1-dout_level)*vdd} v(xdut.xarray.xr0c6.q)={dout_level*vdd} v(xdut.xarray.xr0c6.qb)={(1-dout_level)*vdd} v(xdut.xarray.xr0c7.q)={dout_level*vdd} v(xdut.xarray.xr0c7.qb)={(1-dout_level)*vdd}
.ic v(xdut.xarray.xr0c8.q)={dout_level*vdd} v(xdut.xarray.xr0c8.qb)={(1-dout_level)*vdd} v(xdut.xarray.xr0c9.q)={dout_level*vdd} v(xdut.xarray.xr0c9.qb)={(1-dout_level)*vdd} v(xdut.xarray.xr0c10.q)={dout_level*vdd} v(xdut.xarray.xr0c10.qb)={(1-dout_level)*vdd} v(xdut.xarray.xr0c11.q)={dout_level*vdd} v(xdut.xarray.xr0c11.qb)={(1-dout_level)*vdd}
.ic v(xdut.xarray.xr0c12.q)={dout_level*vdd} v(xdut.xarray.xr0c12.qb)={(1-dout_level)*vdd} v(xdut.xarray.xr0c13.q)={dout_level*vdd} v(xdut.xarray.xr0c13.qb)={(1-dout_level)*vdd} v(xdut.xarray.xr0c14.q)={dout_level*vdd} v(xdut.xarray.xr0c14.qb)={(1-dout_level)*vdd} v(xdut.xarray.xr0c15.q)={dout_level*vdd} v(xdut.xarray.xr0c15.qb)={(1-dout_level)*vdd}
.ic v(xdut.xarray.xr1c0.q)={vdd} v(xdut.xarray.xr1c0.qb)=0 v(xdut.xarray.xr1c1.q)=0 v(xdut.xarray.xr1c1.qb)={vdd} v(xdut.xarray.xr1c2.q)={vdd} v(xdut.xarray.xr1c2.qb)=0 v(xdut.xarray.xr1c3.q)=0 v(xdut.xarray.xr1c3.qb)={vdd}
.ic v(xdut.xarray.xr1c4.q)={vdd} v(xdut.xarray.xr1c4.qb)=0 v(xdut.xarray.xr1c5.q)=0 v(xdut.xarray.xr1c5.qb)={vdd} v(xdut.xarray.xr1c6.q)={vdd} v(xdut.xarray.xr1c6.qb)=0 v(xdut.xarray.xr1c7.q)=0 v(xdut.xarray.xr1c7.qb)={vdd}
.ic v(xdut.xarray.xr1c8.q)={vdd} v(xdut.xarray.xr1c8.qb)=0 v(xdut.xarray.xr1c9.q)=0 v(xdut.xarray.xr1c9.qb)={vdd} v(xdut.xarray.xr1c10.q)={vdd} v(xdut.xarray.xr1c10.qb)=0 v(xdut.xarray.xr1c11.q)=0 v(xdut.xarray.xr1c11.qb)={vdd}
.ic v(xdut.xarray.xr1c12.q)={vdd} v(xdut.xarray.xr1c12.qb)=0 v(xdut.xarray.xr1c13.q)=0 v(xdut.xarray.xr1c13.qb)={vdd} v(xdut.xarray.xr1c14.q)={vdd} v(xdut.xarray.xr1c14.qb)=0 v(xdut.xarray.xr1c15.q)=0 v(xdut.xarray.xr1c15.qb)={vdd}
.ic v(xdut.xarray.xr2c0.q)=0 v(xdut.xarray.xr2c0.qb)={vdd} v(xdut.xarray.xr2c1.q)={vdd} v(xdut.xarray.xr2c1.qb)=0 v(xdut.xarray.xr2c2.q)=0 v(xdut.xarray.xr2c2.qb)={vdd} v(xdut.xarray.xr2c3.q)={vdd} v(xdut.xarray.xr2c3.qb)=0
.ic v(xdut.xarray.xr2c4.q)=0 v(xdut.xarray.xr2c4.qb)={vdd} v(xdut.xarray.xr2c5.q)={vdd} v(xdut.xarray.xr2c5.qb)=0 v(xdut.xarray.xr2c6.q)=0 v(xdut.xarray.xr2c6.qb)={vdd} v(xdut.xarray.xr2c7.q)={vdd} v(xdut.xarray.xr2c7.qb)=0
.ic v(xdut.xarray.xr2c8.q)=0 v(xdut.xarray.xr2c8.qb)={vdd} v(xdut.xarray.xr2c9.q)={vdd} v(xdut.xarray.xr2c9.qb)=0 v(xdut.xarray.xr2c10.q)=0 v(xdut.xarray.xr2c10.qb)={vdd} v(xdut.xarray.xr2c11.q)={vdd} v(xdut.xarray.xr2c11.qb)=0
.ic v(xdut.xarray.xr2c12.q)=0 v(xdut.xarray.xr2c12.qb)={vdd} v(xdut.xarray.xr2c13.q)={vdd} v(xdut.xarray.xr2c13.qb)=0 v(xdut.xarray.xr2c14.q)=0 v(xdut.xarray.xr2c14.qb)={vdd} v(xdut.xarray.xr2c15.q)={vdd} v(xdut.xarray.xr2c15.qb)=0
.ic v(xdut.xarray.xr3c0.q)={vdd} v(xdut.xarray.xr3c0.qb)=0 v(xdut.xarray.xr3c1.q)=0 v(xdut.xarray.xr3c1.qb)={vdd} v(xdut.xarray.xr3c2.q)={vdd} v(xdut.xarray.xr3c2.qb)=0 v(xdut.xarray.xr3c3.q)=0 v(xdut.xarray.xr3c3.qb)={vdd}
.ic v(xdut.xarray.xr3c4.q)={vdd} v(xdut.xarray.xr3c4.qb)=0 v(xdut.xarray.xr3c5.q)=0 v(xdut.xarray.xr3c5.qb)={vdd} v(xdut.xarray.xr3c6.q)={vdd} v(xdut.xarray.xr3c6.qb)=0 v(xdut.xarray.xr3c7.q)=0 v(xdut.xarray.xr3c7.qb)={vdd}
.ic v(xdut.xarray.xr3c8.q)={vdd} v(xdut.xarray.xr3c8.qb)=0 v(xdut.xarray.xr3c9.q)=0 v(xdut.xarray.xr3c9.qb)={vdd} v(xdut.xarray.xr3c10.q)={vdd} v(xdut.xarray.xr3c10.qb)=0 v(xdut.xarray.xr3c11.q)=0 v(xdut.xarray.xr3c11.qb)={vdd}
.ic v(xdut.xarray.xr3c12.q)={vdd} v(xdut.xarray.xr3c12.qb)=0 v(xdut.xarray.xr3c13.q)=0 v(xdut.xarray.xr3c13.qb)={vdd} v(xdut.xarray.xr3c14.q)={vdd} v(xdut.xarray.xr3c14.qb)=0 v(xdut.xarray.xr3c15.q)=0 v(xdut.xarray.xr3c15.qb)={vdd}
.ic v(xdut.xarray.xr4c0.q)=0 v(xdut.xarray.xr4c0.qb)={vdd} v(xdut.xarray.xr4c1.q)={vdd} v(xdut.xarray.xr4c1.qb)=0 v(xdut.xarray.xr4c2.q)=0 v(xdut.xarray.xr4c2.qb)={vdd} v(xdut.xarray.xr4c3.q)={vdd} v(xdut.xarray.xr4c3.qb)=0
.ic v(xdut.xarray.xr4c4.q)=0 v(xdut.xarray.xr4c4.qb)={vdd} v(xdut.xarray.xr4c5.q)={vdd} v(xdut.xarray.xr4c5.qb)=0 v(xdut.xarray.xr4c6.q)=0 v(xdut.xarray.xr4c6.qb)={vdd} v(xdut.xarray.xr4c7.q)={vdd} v(xdut.xarray.xr4c7.qb)=0
.ic v(xdut.xarray.xr4c8.q)=0 v(xdut.xarray.xr4c8.qb)={vdd} v(xdut.xarray.xr4c9.q)={vdd} v(xdut.xarray.xr4c9.qb)=0 v(xdut.xarray.xr4c10.q)=0 v(xdut.xarray.xr4c10.qb)={vdd} v(xdut.xarray.xr4c11.q)={vdd} v(xdut.xarray.xr4c11.qb)=0
.ic v(xdut.xarray.xr4c12.q)=0 v(xdut.xarray.xr4c12.qb)={vdd} v(xdut.xarray.xr4c13.q)={vdd} v(xdut.xarray.xr4c13.qb)=0 v(xdut.xarray.xr4c14.q)=0 v(xdut.xarray.xr4c14.qb)={vdd} v(xdut.xarray.xr4c15.q)={vdd} v(xdut.xarray.xr4c15.qb)=0
.ic v(xdut.xarray.xr5c0.q)={vdd} v(xdut.xarray.xr5c0.qb)=0 v(xdut.xarray.xr5c1.q)=0 v(xdut.xarray.xr5c1.qb)={vdd} v(xdut.xarray.xr5c2.q)={vdd} v(xdut.xarray.xr5c2.qb)=0 v(xdut.xarray.xr5c3.q)=0 v(xdut.xarray.xr5c3.qb)={vdd}
.ic v(xdut.xarray.xr5c4.q)={vdd} v(xdut.xarray.xr5c4.qb)=0 v(xdut.xarray.xr5c5.q)=0 v(xdut.xarray.xr5c5.qb)={vdd} v(xdut.xarray.xr5c6.q)={vdd} v(xdut.xarray.xr5c6.qb)=0 v(xdut.xarray.xr5c7.q)=0 v(xdut.xarray.xr5c7.qb)={vdd}
.ic v(xdut.xarray.xr5c8.q)={vdd} v(xdut.xarray.xr5c8.qb)=0 v(xdut.xarray.xr5c9.q)=0 v(xdut.xarray.xr5c9.qb)={vdd} v(xdut.xarray.xr5c10.q)={vdd} v(xdut.xarray.xr5c10.qb)=0 v(xdut.xarray.xr5c11.q)=0 v(xdut.xarray.xr5c11.qb)={vdd}
.ic v(xdut.xarray.xr5c12.q)={vdd} v(xdut.xarray.xr5c12.qb)=0 v(xdut.xarray.xr5c13.q)=0 v(xdut.xarray.xr5c13.qb)={vdd} v(xdut.xarray.xr5c14.q)={vdd} v(xdut.xarray.xr5c14.qb)=0 v(xdut.xarray.xr5c15.q)=0 v(xdut.xarray.xr5c15.qb)={vdd}
.ic v(xdut.xarray.xr6c0.q)=0 v(xdut.xarray.xr6c0.qb)={vdd} v(xdut.xarray.xr6c1.q)={vdd} v(xdut.xarray.xr6c1.qb)=0 v(xdut.xarray.xr6c2.q)=0 v(xdut.xarray.xr6c2.qb)={vdd} v(xdut.xarray.xr6c3.q)={vdd} v(xdut.xarray.xr6c3.qb)=0
.ic v(xdut.xarray.xr6c4.q)=0 v(xdut.xarray.xr6c4.qb)={vdd} v(xdut.xarray.xr6c5.q)={vdd} v(xdut.xarray.xr6c5.qb)=0 v(xdut.xarray.xr6c6.q)=0 v(xdut.xarray.xr6c6.qb)={vdd} v(xdut.xarray.xr6c7.q)={vdd} v(xdut.xarray.xr6c7.qb)=0
.ic v(xdut.xarray.xr6c8.q)=0 v(xdut.xarray.xr6c8.qb)={vdd} v(xdut.xarray.xr6c9.q)={vdd} v(xdut.xarray.xr6c9.qb)=0 v(xdut.xarray.xr6c10.q)=0 v(xdut.xarray.xr6c10.qb)={vdd} v(xdut.xarray.xr6c11.q)={vdd} v(xdut.xarray.xr6c11.qb)=0
.ic v(xdut.xarray.xr6c12.q)=0 v(xdut.xarray.xr6c12.qb)={vdd} v(xdut.xarray.xr6c13.q)={vdd} v(xdut.xarray.xr6c13.qb)=0 v(xdut.xarray.xr6c14.q)=0 v(xdut.xarray.xr6c14.qb)={vdd} v(xdut.xarray.xr6c15.q)={vdd} v(xdut.xarray.xr6c15.qb)=0
.ic v(xdut.xarray.xr7c0.q)={vdd} v(xdut.xarray.xr7c0.qb)=0 v(xdut.xarray.xr7c1.q)=0 v(xdut.xarray.xr7c1.qb)={vdd} v(xdut.xarray.xr7c2.q)={vdd} v(xdut.xarray.xr7c2.qb)=0 v(xdut.xarray.xr7c3.q)=0 v(xdut.xarray.xr7c3.qb)={vdd}
.ic v(xdut.xarray.xr7c4.q)={vdd} v(xdut.xarray.xr7c4.qb)=0 v(xdut.xarray.xr7c5.q)=0 v(xdut.xarray.xr7c5.qb)={vdd} v(xdut.xarray.xr7c6.q)={vdd} v(xdut.xarray.xr7c6.qb)=0 v(xdut.xarray.xr7c7.q)=0 v(xdut.xarray.xr7c7.qb)={vdd}
.ic v(xdut.xarray.xr7c8.q)={vdd} v(xdut.xarray.xr7c8.qb)=0 v(xdut.xarray.xr7c9.q)=0 v(xdut.xarray.xr7c9.qb)={vdd} v(xdut.xarray.xr7c10.q)={vdd} v(xdut.xarray.xr7c10.qb)=0 v(xdut.xarray.xr7c11.q)=0 v(xdut.xarray.xr7c11.qb)={vdd}
.ic v(xdut.xarray.xr7c12.q)={vdd} v(xdut.xarray.xr7c12.qb)=0 v(xdut.xarray.xr7c13.q)=0 v(xdut.xarray.xr7c13.qb)={vdd} v(xdut.xarray.xr7c14.q)={vdd} v(xdut.xarray.xr7c14.qb)=0 v(xdut.xarray.xr7c15.q)=0 v(xdut.xarray.xr7c15.qb)={vdd}
.ic v(xdut.xarray.xr8c0.q)=0 v(xdut.xarray.xr8c0.qb)={vdd} v(xdut.xarray.xr8c1.q)={vdd} v(xdut.xarray.xr8c1.qb)=0 v(xdut.xarray.xr8c2.q)=0 v(xdut.xarray.xr8c2.qb)={vdd} v(xdut.xarray.xr8c3.q)={vdd} v(xdut.xarray.xr8c3.qb)=0
.ic v(xdut.xarray.xr8c4.q)=0 v(xdut.xarray.xr8c4.qb)={vdd} v(xdut.xarray.xr8c5.q)={vdd} v(xdut.xarray.xr8c5.qb)=0 v(xdut.xarray.xr8c6.q)=0 v(xdut.xarray.xr8c6.qb)={vdd} v(xdut.xarray.xr8c7.q)={vdd} v(xdut.xarray.xr8c7.qb)=0
.ic v(xdut.xarray.xr8c8.q)=0 v(xdut.xarray.xr8c8.qb)={vdd} v(xdut.xarray.xr8c9.q)={vdd} v(xdut.xarray.xr8c9.qb)=0 v(xdut.xarray.xr8c10.q)=0 v(xdut.xarray.xr8c10.qb)={vdd} v(xdut.xarray.xr8c11.q)={vdd} v(xdut.xarray.xr8c11.qb)=0
.ic v(xdut.xarray.xr8c12.q)=0 v(xdut.xarray.xr8c12.qb)={vdd} v(xdut.xarray.xr8c13.q)={vdd} v(xdut.xarray.xr8c13.qb)=0 v(xdut.xarray.xr8c14.q)=0 v(xdut.xarray.xr8c14.qb)={vdd} v(xdut.xarray.xr8c15.q)={vdd} v(xdut.xarray.xr8c15.qb)=0
.ic v(xdut.xarray.xr9c0.q)={vdd} v(xdut.xarray.xr9c0.qb)=0 v(xdut.xarray.xr9c1.q)=0 v(xdut.xarray.xr9c1.qb)={vdd} v(xdut.xarray.xr9c2.q)={vdd} v(xdut.xarray.xr9c2.qb)=0 v(xdut.xarray.xr9c3.q)=0 v(xdut.xarray.xr9c3.qb)={vdd}
.ic v(xdut.xarray.xr9c4.q)={vdd} v(xdut.xarray.xr9c4.qb)=0 v(xdut.xarray.xr9c5.q)=0 v(xdut.xarray.xr9c5.qb)={vdd} v(xdut.xarray.xr9c6.q)={vdd} v(xdut.xarray.xr9c6.qb)=0 v(xdut.xarray.xr9c7.q)=0 v(xdut.xarray.xr9c7.qb)={vdd}
.ic v(xdut.xarray.xr9c8.q)={vdd} v(xdut.xarray.xr9c8.qb)=0 v(xdut.xarray.xr9c9.q)=0 v(xdut.xarray.xr9c9.qb)={vdd} v(xdut.xarray.xr9c10.q)={vdd} v(xdut.xarray.xr9c10.qb)=0 v(xdut.xarray.xr9c11.q)=0 v(xdut.xarray.xr9c11.qb)={vdd}
.ic v(xdut.xarray.xr9c12.q)={vdd} v(xdut.xarray.xr9c12.qb)=0 v(xdut.xarray.xr9c13.q)=0 v(xdut.xarray.xr9c13.qb)={vdd} v(xdut.xarray.xr9c14.q)={vdd} v(xdut.xarray.xr9c14.qb)=0 v(xdut.xarray.xr9c15.q)=0 v(xdut.xarray.xr9c15.qb)={vdd}
.ic v(xdut.xarray.xr10c0.q)=0 v(xdut.xarray.xr10c0.qb)={vdd} v(xdut.xarray.xr10c1.q)={vdd} v(xdut.xarray.xr10c1.qb)=0 v(xdut.xarray.xr10c2.q)=0 v(xdut.xarray.xr10c2.qb)={vdd} v(xdut.xarray.xr10c3.q)={vdd} v(xdut.xarray.xr10c3.qb)=0
.ic v(xdut.xarray.xr10c4.q)=0 v(xdut.xarray.xr10c4.qb)={vdd} v(xdut.xarray.xr10c5.q)={vdd} v(xdut.xarray.xr10c5.qb)=0 v(xdut.xarray.xr10c6.q)=0 v(xdut.xarray.xr10c6.qb)={vdd} v(xdut.xarray.xr10c7.q)={vdd} v(xdut.xarray.xr10c7.qb)=0
.ic v(xdut.xarray.xr10c8.q)=0 v(xdut.xarray.xr10c8.qb)={vdd} v(xdut.xarray.xr10c9.q)={vdd} v(xdut.xarray.xr10c9.qb)=0 v(xdut.xarray.xr10c10.q)=0 v(xdut.xarray.xr10c10.qb)={vdd} v(xdut.xarray.xr10c11.q)={vdd} v(xdut.xarray.xr10c11.qb)=0
.ic v(xdut.xarray.xr10c12.q)=0 v(xdut.xarray.xr10c12.qb)={vdd} v(xdut.xarray.xr10c13.q)={vdd} v(xdut.xarray.xr10c13.qb)=0 v(xdut.xarray.xr10c14.q)=0 v(xdut.xarray.xr10c14.qb)={vdd} v(xdut.xarray.xr10c15.q)={vdd} v(xdut.xarray.xr10c15.qb)=0
.ic v(xdut.xarray.xr11c0.q)={vdd} v(xdut.xarray.xr11c0.qb)=0 v(xdut.xarray.xr11c1.q)=0 v(xdut.xarray.xr11c1.qb)={vdd} v(xdut.xarray.xr11c2.q)={vdd} v(xdut.xarray.xr11c2.qb)=0 v(xdut.xarray.xr11c3.q)=0 v(xdut.xarray.xr11c3.qb)={vdd}
.ic v(xdut.xarray.xr11c4.q)={vdd} v(xdut.xarray.xr11c4.qb)=0 v(xdut.xarray.xr11c5.q)=0 v(xdut.xarray.xr11c5.qb)={vdd} v(xdut.xarray.xr11c6.q)={vdd} v(xdut.xarray.xr11c6.qb)=0 v(xdut.xarray.xr11c7.q)=0 v(xdut.xarray.xr11c7.qb)={vdd}
.ic v(xdut.xarray.xr11c8.q)={vdd} v(xdut.xarray.xr11c8.qb)=0 v(xdut.xarray.xr11c9.q)=0 v(xdut.xarray.xr11c9.qb)={vdd} v(xdut.xarray.xr11c10.q)={vdd} v(xdut.xarray.xr11c10.qb)=0 v(xdut.xarray.xr11c11.q)=0 v(xdut.xarray.xr11c11.qb)={vdd}
.ic v(xdut.xarray.xr11c12.q)={vdd} v(xdut.xarray.xr11c12.qb)=0 v(xdut.xarray.xr11c13.q)=0 v(xdut.xarray.xr11c13.qb)={vdd} v(xdut.xarray.xr11c14.q)={vdd} v(xdut.xarray.xr11c14.qb)=0 v(xdut.xarray.xr11c15.q)=0 v(xdut.xarray.xr11c15.qb)={vdd}
.ic v(xdut.xarray.xr12c0.q)=0 v(xdut.xarray.xr12c0.qb)={vdd} v(xdut.xarray.xr12c1.q)={vdd} v(xdut.xarray.xr12c1.qb)=0 v(xdut.xarray.xr12c2.q)=0 v(xdut.xarray.xr12c2.qb)={vdd} v(xdut.xarray.xr12c3.q)={vdd} v(xdut.xarray.xr12c3.qb)=0
.ic v(xdut.xarray.xr12c4.q)=0 v(xdut.xarray.xr12c4.qb)={vdd} v(xdut.xarray.xr12c5.q)={vdd} v(xdut.xarray.xr12c5.qb)=0 v(xdut.xarray.xr12c6.q)=0 v(xdut.xarray.xr12c6.qb)={vdd} v(xdut.xarray.xr12c7.q)={vdd} v(xdut.xarray.xr12c7.qb)=0
.ic v(xdut.xarray.xr12c8.q)=0 v(xdut.xarray.xr12c8.qb)={vdd} v(xdut.xarray.xr12c9.q)={vdd} v(xdut.xarray.xr12c9.qb)=0 v(xdut.xarray.xr12c10.q)=0 v(xdut.xarray.xr12c10.qb)={vdd} v(xdut.xarray.xr12c11.q)={vdd} v(xdut.xarray.xr12c11.qb)=0
.ic v(xdut.xarray.xr12c12.q)=0 v(xdut.xarray.xr12c12.qb)={vdd} v(xdut.xarray.xr12c13.q)={vdd} v(xdut.xarray.xr12c13.qb)=0 v(xdut.xarray.xr12c14.q)=0 v(xdut.xarray.xr12c14.qb)={vdd} v(xdut.xarray.xr12c15.q)={vdd} v(xdut.xarray.xr12c15.qb)=0
.ic v(xdut.xarray.xr13c0.q)={vdd} v(xdut.xarray.xr13c0.qb)=0 v(xdut.xarray.xr13c1.q)=0 v(xdut.xarray.xr13c1.qb)={vdd} v(xdut.xarray.xr13c2.q)={vdd} v(xdut.xarray.xr13c2.qb)=0 v(xdut.xarray.xr13c3.q)=0 v(xdut.xarray.xr13c3.qb)={vdd}
.ic v(xdut.xarray.xr13c4.q)={vdd} v(xdut.xarray.xr13c4.qb)=0 v(xdut.xarray.xr13c5.q)=0 v(xdut.xarray.xr13c5.qb)={vdd} v(xdut.xarray.xr13c6.q)={vdd} v(xdut.xarray.xr13c6.qb)=0 v(xdut.xarray.xr13c7.q)=0 v(xdut.xarray.xr13c7.qb)={vdd}
.ic v(xdut.xarray.xr13c8.q)={vdd} v(xdut.xarray.xr13c8.qb)=0 v(xdut.xarray.xr13c9.q)=0 v(xdut.xarray.xr13c9.qb)={vdd} v(xdut.xarray.xr13c10.q)={vdd} v(xdut.xarray.xr13c10.qb)=0 v(xdut.xarray.xr13c11.q)=0 v(xdut.xarray.xr13c11.qb)={vdd}
.ic v(xdut.xarray.xr13c12.q)={vdd} v(xdut.xarray.xr13c12.qb)=0 v(xdut.xarray.xr13c13.q)=0 v(xdut.xarray.xr13c13.qb)={vdd} v(xdut.xarray.xr13c14.q)={vdd} v(xdut.xarray.xr13c14.qb)=0 v(xdut.xarray.xr13c15.q)=0 v(xdut.xarray.xr13c15.qb)={vdd}
.ic v(xdut.xarray.xr14c0.q)=0 v(xdut.xarray.xr14c0.qb)={vdd} v(xdut.xarray.xr14c1.q)={vdd} v(xdut.xarray.xr14c1.qb)=0 v(xdut.xarray.xr14c2.q)=0 v(xdut.xarray.xr14c2.qb)={vdd} v(xdut.xarray.xr14c3.q)={vdd} v(xdut.xarray.xr14c3.qb)=0
.ic v(xdut.xarray.xr14c4.q)=0 v(xdut.xarray.xr14c4.qb)={vdd} v(xdut.xarray.xr14c5.q)={vdd} v(xdut.xarray.xr14c5.qb)=0 v(xdut.xarray.xr14c6.q)=0 v(xdut.xarray.xr14c6.qb)={vdd} v(xdut.xarray.xr14c7.q)={vdd} v(xdut.xarray.xr14c7.qb)=0
.ic v(xdut.xarray.xr14c8.q)=0 v(xdut.xarray.xr14c8.qb)={vdd} v(xdut.xarray.xr14c9.q)={vdd} v(xdut.xarray.xr14c9.qb)=0 v(xdut.xarray.xr14c10.q)=0 v(xdut.xarray.xr14c10.qb)={vdd} v(xdut.xarray.xr14c11.q)={vdd} v(xdut.xarray.xr14c11.qb)=0
.ic v(xdut.xarray.xr14c12.q)=0 v(xdut.xarray.xr14c12.qb)={vdd} v(xdut.xarray.xr14c13.q)={vdd} v(xdut.xarray.xr14c13.qb)=0 v(xdut.xarray.xr14c14.q)=0 v(xdut.xarray.xr14c14.qb)={vdd} v(xdut.xarray.xr14c15.q)={vdd} v(xdut.xarray.xr14c15.qb)=0
.ic v(xdut.xarray.xr15c0.q)={vdd} v(xdut.xarray.xr15c0.qb)=0 v(xdut.xarray.xr15c1.q)=0 v(xdut.xarray.xr15c1.qb)={vdd} v(xdut.xarray.xr15c2.q)={vdd} v(xdut.xarray.xr15c2.qb)=0 v(xdut.xarray.xr15c3.q)=0 v(xdut.xarray.xr15c3.qb)={vdd}
.ic v(xdut.xarray.xr15c4.q)={vdd} v(xdut.xarray.xr15c4.qb)=0 v(xdut.xarray.xr15c5.q)=0 v(xdut.xarray.xr15c5.qb)={vdd} v(xdut.xarray.xr15c6.q)={vdd} v(xdut.xarray.xr15c6.qb)=0 v(xdut.xarray.xr15c7.q)=0 v(xdut.xarray.xr15c7.qb)={vdd}
.ic v(xdut.xarray.xr15c8.q)={vdd} v(xdut.xarray.xr15c8.qb)=0 v(xdut.xarray.xr15c9.q)=0 v(xdut.xarray.xr15c9.qb)={vdd} v(xdut.xarray.xr15c10.q)={vdd} v(xdut.xarray.xr15c10.qb)=0 v(xdut.xarray.xr15c11.q)=0 v(xdut.xarray.xr15c11.qb)={vdd}
.ic v(xdut.xarray.xr15c12.q)={vdd} v(xdut.xarray.xr15c12.qb)=0 v(xdut.xarray.xr15c13.q)=0 v(xdut.xarray.xr15c13.qb)={vdd} v(xdut.xarray.xr15c14.q)={vdd} v(xdut.xarray.xr15c14.qb)=0 v(xdut.xarray.xr15c15.q)=0 v(xdut.xarray.xr15c15.qb)={vdd}

.save i(vsupply) v(vdd) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7)
+ v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15)
* Gear, because the trapezoidal rule rings point to point on the 0.5 ohm supply
* resistor into the macro's capacitance, by 70 uA either way at ff, around a
* mean of a few tens of uA.
.option method=gear
.tran 1n 450n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata supply.dat i(vsupply) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
