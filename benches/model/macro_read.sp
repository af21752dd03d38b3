* sram16x16 two reads of inverse words, for the access time that the macro model is held to
.include $ROOT/cells/array16x16.spice
.include $ROOT/cells/decoder.spice
.include $ROOT/cells/control.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/harness/macro.inc

* STEADY SUPPLY
* The array starts from its initial conditions, so the supply is up from the start and
* every other node settles in the precharge before the first cycle.
vsupply supply 0 {vdd}
vuser user_vdd 0 {vdd}
.ic v(supply)={vdd} v(VDD)={vdd} v(user_vdd)={vdd}
.include $ROOT/benches/stimulus/model_read.inc

.save v(clk) v(xdut.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.option bypass=1
.tran 1n 250n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(xdut.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
