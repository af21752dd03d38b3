* sram16x16 read margins at the latch input gates, and a word read right after its write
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
.include $ROOT/benches/stimulus/read_margin.inc

.save v(CLK) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7) v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15) v(VDD) v(xdut.SAE) v(xdut.VREF)
+ v(xdut.RBL0) v(xdut.RBL1) v(xdut.RBL2) v(xdut.RBL3) v(xdut.RBL4) v(xdut.RBL5) v(xdut.RBL6) v(xdut.RBL7) v(xdut.RBL8) v(xdut.RBL9) v(xdut.RBL10) v(xdut.RBL11) v(xdut.RBL12) v(xdut.RBL13) v(xdut.RBL14) v(xdut.RBL15)
.tran 1n 1150n uic

.control
* SLOW PULL-UPS
* Every MPR of word 0 is made 3 sigma slow (5.856 mV um over the root of W L) before
* the run, so QB recovers slowly after the 0 is written. A more negative delvto
* raises a pMOS threshold.
let col = 0
while col < 16
  let nominal = @m.xdut.xarray.xr0c{$&col}.xmpr.msky130_fd_pr__pfet_01v8[delvto]
  let w_um = @m.xdut.xarray.xr0c{$&col}.xmpr.msky130_fd_pr__pfet_01v8[w] * 1e6
  let l_um = @m.xdut.xarray.xr0c{$&col}.xmpr.msky130_fd_pr__pfet_01v8[l] * 1e6
  let shifted = nominal - 3 * 5.856e-3 / sqrt(w_um * l_um)
  alter @m.xdut.xarray.xr0c{$&col}.xmpr.msky130_fd_pr__pfet_01v8[delvto] = $&shifted
  let col = col + 1
end
let slow_mv = (nominal - shifted) * 1000
echo "pullup_shift_mv = $&slow_mv"

run
wrdata pattern.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* SENSE INSTANTS
* Reads of word 0 just written (cycle 1), word 1 at 0 (cycle 2) and word 1 at 1
* (cycle 19), each cycle starting 150 ns plus 50 ns a cycle into the run.
let vdd_v = v(vdd)[0]
let half = vdd_v / 2
meas tran t_written when v(xdut.sae)=$&half rise=1 td=200n
meas tran t_zero when v(xdut.sae)=$&half rise=1 td=250n
meas tran t_one when v(xdut.sae)=$&half rise=1 td=1100n
meas tran t_clock when v(clk)=$&half rise=1 td=249n
let sense_ns = (t_zero - t_clock) * 1e9
echo "clk_to_sae_ns = $&sense_ns"

* WORST COLUMN
let written = 10
let zero = 10
let one = 10
let col = 0
while col < 16
  let split = v(xdut.vref) - v(xdut.rbl{$&col})
  meas tran at_written find split at=$&t_written
  meas tran at_zero find split at=$&t_zero
  meas tran at_one find split at=$&t_one
  let written = written + (at_written - written) * (at_written lt written)
  let zero = zero + (at_zero - zero) * (at_zero lt zero)
  let one = one + (-at_one - one) * (-at_one lt one)
  let col = col + 1
end
let margin0_mv = zero * 1000
let margin1_mv = one * 1000
let written0_mv = written * 1000
echo "margin0_mv = $&margin0_mv"
echo "margin1_mv = $&margin1_mv"
echo "written0_mv = $&written0_mv"
.endc
.end
