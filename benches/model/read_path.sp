* sram16x16 read path with two real rows, for the timing and levels of the macro model
.include $ROOT/cells/decoder.spice
.include $ROOT/cells/control.spice
.include $ROOT/benches/model/read_path.spice
.include $ROOT/benches/harness/macro.inc

* STEADY SUPPLY
vsupply supply 0 {vdd}
vuser user_vdd 0 {vdd}
.ic v(supply)={vdd} v(VDD)={vdd} v(user_vdd)={vdd}

* PINS, ROWS 0 AND 1, SENSE WINDOWS
* Written by scripts/model_bench.py from benches/model/read_path.pat. The window
* sources put a breakpoint every 80 ps around each read's sense instant and
* drive nothing but their own load. Each is cut once SAE has passed the sense
* instant, by control lines that scripts/model_bench.py writes below its mark.
* Bypass is left off, because VREF moves by up to 2 mV/ps at the sense instant.
.include read_path.inc

.save v(clk) v(vdd) v(xdut.rvg0) v(xdut.rvg1) v(xdut.sae) v(xdut.vref)
+ v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7)
+ v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 1n 350n uic

.control
* WINDOW CUTS

set wr_singlescale
set wr_vecnames
wrdata path.dat v(clk) v(vdd) v(xdut.rvg0) v(xdut.rvg1) v(xdut.sae) v(xdut.vref)
+ v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7)
+ v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
