Decision and output times of one sense slice for inputs 60 mV apart

.param rbl_level=0
.param rbl_top=1
.param vref_level=-0.06
.param vref_top=1
.param q0=0

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.2
vgnd vss 0 0

* INPUTS
* each through a source impedance onto the bitline load of one column
vrbl_s rbl_s 0 {rbl_level + rbl_top*vdd}
rrbl rbl_s rbl 2k
crbl rbl vss 14f ; 60 um of bitline and 16 read drains
vref_s vref_s 0 {vref_level + vref_top*vdd}
rvref vref_s vref 2k
cvref vref vss 14f

* SAE
vsae sae_s 0 pwl(0 0 1n 0 1.1n {vdd})
rsae sae_s sae 300
csae sae vss 1f

* SLICE AND LOAD
xsa rbl vref sae dout vdd vss sense_slice
cdout dout vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
xbuf dout vss vss vdd vdd dbuf sky130_fd_sc_hd__buf_2

* SR LATCH START
* DOUT starts at the other value, so that every case drives an edge. A case is first
* checked on the time points, so that one that never decides does not void the run.
.ic v(xsa.q)={q0*vdd} v(xsa.qb)={(1-q0)*vdd}

.save v(vdd) v(sae) v(dout) v(xsa.outp) v(xsa.outn)
.tran 20p 4n

.control
* Case one has RBL at VDD and VREF 60 mV below it. The zero cases have VREF at
* 0.70, 0.78 and 0.86 V and RBL 60 mV below it. VREF at the sense instant now
* lies at 0.80 to 0.96 V, and at ss the 0.70 V case does not decide in the run.

* ONE
run
let half = 0.5*v(vdd)[0]
meas tran t_sae when v(sae)=$&half rise=1
let t_latch = vecmin(time + 1*(v(xsa.outn) gt half))
let t_dout = vecmin(time + 1*(v(dout) lt half))
if t_dout lt 1
  meas tran t_latch when v(xsa.outn)=$&half fall=1
  meas tran t_dout when v(dout)=$&half rise=1
  let decide1_ns = (t_latch - t_sae)*1e9
  let dout1_ns = (t_dout - t_sae)*1e9
  echo "decide1_ns = $&decide1_ns"
  echo "dout1_ns = $&dout1_ns"
else
  echo "case one: no decision within the run"
end

* ZERO
alterparam rbl_top=0
alterparam vref_top=0
alterparam q0=1
foreach level 700 780 860
  let vr = $level/1000
  let vb = vr - 0.06
  set vr_s = "$&vr"
  set vb_s = "$&vb"
  alterparam vref_level=$vr_s
  alterparam rbl_level=$vb_s
  reset
  run
  let half = 0.5*v(vdd)[0]
  meas tran t_sae when v(sae)=$&half rise=1
  let t_latch = vecmin(time + 1*(v(xsa.outp) gt half))
  let t_dout = vecmin(time + 1*(v(dout) gt half))
  if t_dout lt 1
    meas tran t_latch when v(xsa.outp)=$&half fall=1
    meas tran t_dout when v(dout)=$&half fall=1
    let decide0_ns = (t_latch - t_sae)*1e9
    let dout0_ns = (t_dout - t_sae)*1e9
    echo "decide0_ns_vref$level = $&decide0_ns"
    echo "dout0_ns_vref$level = $&dout0_ns"
  else
    echo "case zero at VREF $level mV: no decision within the run"
  end
end
.endc
.end
