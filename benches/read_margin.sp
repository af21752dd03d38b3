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
* uic would start the supply nodes at 0 V and charge VDD through rsupply.
.ic v(supply)={vdd} v(VDD)={vdd} v(user_vdd)={vdd}
.include $ROOT/benches/stimulus/read_margin.inc
* DOUT starts high, as from a read of 1s, so that the first run's reads of 0s
* turn it over. Left to the uic start, it came up low at fs and no read turned it.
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
* SENSE WINDOWS
* VREF and RBL are still moving fast when SAE rises (about 1.5 mV/ps at ff),
* so a 1 ns step limit misplaces them by 10 mV or more at the sense instant.
* These sources set a time point every 40 ps from 0.3 to 3.8 ns after each
* measured rising edge, the first one for the rerun. A pulse train does not,
* because ngspice breaks only at its first pulse. They drive nothing but their
* own load, and each is cut once SAE has passed the sense instant, as in the
* vref testbench.
.include $ROOT/benches/stimulus/read_margin_window.inc

.save v(CLK) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7) v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15) v(VDD) v(xdut.SAE) v(xdut.VREF)
+ v(xdut.RBL0) v(xdut.RBL1) v(xdut.RBL2) v(xdut.RBL3) v(xdut.RBL4) v(xdut.RBL5) v(xdut.RBL6) v(xdut.RBL7) v(xdut.RBL8) v(xdut.RBL9) v(xdut.RBL10) v(xdut.RBL11) v(xdut.RBL12) v(xdut.RBL13) v(xdut.RBL14) v(xdut.RBL15)
* Bypass skips the evaluation of devices whose voltages have not moved. At ss
* it cut this run by 6% and moved each margin by 2 mV at most.
.option bypass=1
.tran 2n 350n uic

.control
* SLOW PULL-UPS
* Every MPR of word 0 is made 3 sigma slow (5.856 mV um over the root of W L) before
* the run, so QB recovers slowly after the 0 is written. A more negative delvto
* raises a pMOS threshold. The shift printed is read back from each device.
let col = 0
while col < 16
  let nominal = @m.xdut.xarray.xr0c{$&col}.xmpr.msky130_fd_pr__pfet_01v8[delvto]
  let w_um = @m.xdut.xarray.xr0c{$&col}.xmpr.msky130_fd_pr__pfet_01v8[w] * 1e6
  let l_um = @m.xdut.xarray.xr0c{$&col}.xmpr.msky130_fd_pr__pfet_01v8[l] * 1e6
  let shifted = nominal - 3 * 5.856e-3 / sqrt(w_um * l_um)
  alter @m.xdut.xarray.xr0c{$&col}.xmpr.msky130_fd_pr__pfet_01v8[delvto] = $&shifted
  let applied_mv = (nominal - @m.xdut.xarray.xr0c{$&col}.xmpr.msky130_fd_pr__pfet_01v8[delvto]) * 1000
  echo "pullup_shift_mv = $&applied_mv"
  let col = col + 1
end

* WINDOW CUTS
stop when time > 150.3n
run
delete all
stop when v(xdut.sae) > 0.9
resume
delete all
alter @vwindow0[pwl] = [ 0 0 1 0 ]
stop when time > 250.3n
resume
delete all
stop when v(xdut.sae) > 0.9
resume
delete all
alter @vwindow1[pwl] = [ 0 0 1 0 ]
stop when time > 300.3n
resume
delete all
stop when v(xdut.sae) > 0.9
resume
delete all
alter @vwindow2[pwl] = [ 0 0 1 0 ]
resume

set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(xdut.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
wrdata margin.dat v(clk) v(vdd) v(xdut.sae) v(xdut.vref)
+ v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)

* RERUN
* Writing all sixteen words to 1 would take sixteen cycles, so the array starts
* again from 1s and the first cycle reads a word of 1s with every other row at 1.
* The slow pull-ups of word 0 are gone after the reset, and no read of word 0 follows.
alterparam rerun=1
reset
stop when time > 150.3n
tran 2n 200n uic
delete all
stop when v(xdut.sae) > 0.9
resume
delete all
alter @vwindow0[pwl] = [ 0 0 1 0 ]
resume
wrdata pattern_rerun.dat v(clk) v(xdut.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
wrdata margin_rerun.dat v(clk) v(vdd) v(xdut.sae) v(xdut.vref)
+ v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)
.endc
.end
