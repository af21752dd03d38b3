* sram16x16 reads and bit-masked writes alternating at 20 MHz
.include $ROOT/cells/array16x16.spice
.include $ROOT/cells/decoder.spice
.include $ROOT/cells/control.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/benches/harness/macro.inc
* SUPPLY RAMP
vsupply supply 0 pwl(0 0 50n {vdd})
vuser user_vdd 0 pwl(0 0 50n {vdd})
.include $ROOT/benches/stimulus/alternating.inc

.save v(CLK) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7) v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15) v(xdut.SAE) i(vsupply)
* Bypass skips the evaluation of devices whose voltages have not moved, as in
* the read_margin testbench.
.option bypass=1
.tran 2n 1350n

.control
run
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(xdut.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
wrdata supply.dat i(vsupply)
.endc
.end
