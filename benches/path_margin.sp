* sram16x16 read path with two real rows, margin 0 of a word of 0s with every unselected row at 0
.include $ROOT/cells/decoder.spice
.include $ROOT/cells/control.spice
.include $ROOT/benches/model/read_path.spice
.include $ROOT/benches/harness/macro.inc

* STEADY SUPPLY
vsupply supply 0 {vdd}
vuser user_vdd 0 {vdd}
* uic would start the supply nodes at 0 V and charge VDD through rsupply.
.ic v(supply)={vdd} v(VDD)={vdd} v(user_vdd)={vdd}
.include $ROOT/benches/stimulus/path_margin.inc
* DOUT starts high from the last read, so that the read of 0s turns it over.
.ic v(xdut.xsa0.q)={vdd} v(xdut.xsa0.qb)=0
.ic v(xdut.xsa1.q)={vdd} v(xdut.xsa1.qb)=0
.ic v(xdut.xsa2.q)={vdd} v(xdut.xsa2.qb)=0
.ic v(xdut.xsa3.q)={vdd} v(xdut.xsa3.qb)=0
.ic v(xdut.xsa4.q)={vdd} v(xdut.xsa4.qb)=0
.ic v(xdut.xsa5.q)={vdd} v(xdut.xsa5.qb)=0
.ic v(xdut.xsa6.q)={vdd} v(xdut.xsa6.qb)=0
.ic v(xdut.xsa7.q)={vdd} v(xdut.xsa7.qb)=0
.ic v(xdut.xsa8.q)={vdd} v(xdut.xsa8.qb)=0
.ic v(xdut.xsa9.q)={vdd} v(xdut.xsa9.qb)=0
.ic v(xdut.xsa10.q)={vdd} v(xdut.xsa10.qb)=0
.ic v(xdut.xsa11.q)={vdd} v(xdut.xsa11.qb)=0
.ic v(xdut.xsa12.q)={vdd} v(xdut.xsa12.qb)=0
.ic v(xdut.xsa13.q)={vdd} v(xdut.xsa13.qb)=0
.ic v(xdut.xsa14.q)={vdd} v(xdut.xsa14.qb)=0
.ic v(xdut.xsa15.q)={vdd} v(xdut.xsa15.qb)=0

* SENSE WINDOW
* A time point every 40 ps from 0.3 ns after the rising edge, cut once SAE has
* passed the sense instant, as in the vref testbench.
.include $ROOT/benches/stimulus/path_margin_window.inc

.save v(CLK) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7) v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15) v(VDD) v(xdut.SAE) v(xdut.VREF)
+ v(xdut.RBL0) v(xdut.RBL1) v(xdut.RBL2) v(xdut.RBL3) v(xdut.RBL4) v(xdut.RBL5) v(xdut.RBL6) v(xdut.RBL7) v(xdut.RBL8) v(xdut.RBL9) v(xdut.RBL10) v(xdut.RBL11) v(xdut.RBL12) v(xdut.RBL13) v(xdut.RBL14) v(xdut.RBL15)
.option bypass=1
.tran 2n 200n uic

.control
* WINDOW CUT
stop when time > 150.3n
run
delete all
stop when v(xdut.sae) > 0.9
resume
delete all
alter @vwindow0[pwl] = [ 0 0 1 0 ]
resume

set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(xdut.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
wrdata margin.dat v(clk) v(vdd) v(xdut.sae) v(xdut.vref)
+ v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)
.endc
.end
