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
.include $ROOT/benches/stimulus/vref.inc

.save v(CLK) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7) v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15) v(VDD) v(xdut.SAE) v(xdut.VREF) v(xdut.RVGR)
.tran 1n 450n uic

.control
run
wrdata pattern.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* SENSE INSTANTS
* The reads of word 3 are cycles 0 (TM 0) and 5 (TM 1), starting at 150 ns and 400 ns.
let vdd_v = v(vdd)[0]
let half = vdd_v / 2
let drop = vdd_v - 0.1
meas tran t_off when v(xdut.sae)=$&half rise=1 td=150n
meas tran t_on when v(xdut.sae)=$&half rise=1 td=400n
meas tran vref_off find v(xdut.vref) at=$&t_off
meas tran vref_on find v(xdut.vref) at=$&t_on

* FALL TIME
meas tran t_rvgr when v(xdut.rvgr)=$&half fall=1 td=150n
meas tran t_drop when v(xdut.vref)=$&drop fall=1 td=150n

let shift_mv = (vref_on - vref_off) * 1000
let vref_mv = vref_off * 1000
let fall100_ns = (t_drop - t_rvgr) * 1e9
echo "shift_mv = $&shift_mv"
echo "vref_mv = $&vref_mv"
echo "fall100_ns = $&fall100_ns"
.endc
.end
