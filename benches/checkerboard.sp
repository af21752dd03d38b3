* sram16x16 checkerboard and its inverse from a supply ramp, and a read that holds DOUT
.include $ROOT/cells/array16x16.spice
.include $ROOT/cells/decoder.spice
.include $ROOT/cells/control.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/harness/macro.inc
* SUPPLY RAMP
vsupply supply 0 pwl(0 0 50n {vdd})
vuser user_vdd 0 pwl(0 0 50n {vdd})
.include $ROOT/benches/stimulus/checkerboard.inc

.save v(CLK) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7) v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15) v(xdut.SAE)
+ v(xdut.WWL0) v(xdut.WWL1) v(xdut.WWL2) v(xdut.WWL3) v(xdut.WWL4) v(xdut.WWL5) v(xdut.WWL6) v(xdut.WWL7) v(xdut.WWL8) v(xdut.WWL9) v(xdut.WWL10) v(xdut.WWL11) v(xdut.WWL12) v(xdut.WWL13) v(xdut.WWL14) v(xdut.WWL15) v(xdut.PCH_B)
* Bypass skips the evaluation of devices whose voltages have not moved. It cut
* an eight-cycle run by a quarter and moved its access time by 0.3%.
.option bypass=1
.tran 2n 3400n

.control
run
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(xdut.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15) v(xdut.pch_b)
.endc
.end
