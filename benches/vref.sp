* sram16x16 reference shift in margin test mode, with the real control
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
* uic would start the supply nodes at 0 V and charge VDD through rsupply.
.ic v(supply)={vdd} v(VDD)={vdd} v(user_vdd)={vdd}
.include $ROOT/benches/stimulus/vref.inc
* SENSE WINDOWS
* VREF and RBL are still moving fast when SAE rises (about 1.5 mV/ps at ff),
* so a 1 ns step limit misplaces them by 10 mV or more at the sense instant.
* These sources set a time point every 40 ps from 0.3 to 3.8 ns after each
* measured rising edge. A pulse train does not, because ngspice breaks
* only at its first pulse. They drive nothing but their own load, and each is
* cut once SAE has passed the sense instant (below).
.include $ROOT/benches/stimulus/vref_window.inc

.save v(CLK) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7) v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15) v(VDD) v(xdut.SAE) v(xdut.VREF) v(xdut.RVGR)
.tran 2n 450n uic

.control
* WINDOW CUTS
* The run stops as each window opens and again once SAE is above 0.9 V, which
* lies above VDD/2 at every corner, and the window source is then flattened.
* Its points after the sense instant bought no figure. SAE starts high for a
* moment under uic, so each SAE stop is set only once its window is open.
stop when time > 150.3n
run
delete all
stop when v(xdut.sae) > 0.9
resume
delete all
alter @vwindow0[pwl] = [ 0 0 1 0 ]
stop when time > 400.3n
resume
delete all
stop when v(xdut.sae) > 0.9
resume
delete all
alter @vwindow1[pwl] = [ 0 0 1 0 ]
resume

set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(xdut.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
wrdata vref.dat v(clk) v(vdd) v(xdut.sae) v(xdut.vref) v(xdut.rvgr)
.endc
.end
