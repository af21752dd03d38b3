Input offset of one sense slice, found by a bisection on the RBL step

.param vin=0
.param vcm=0.7

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.2
vgnd vss 0 0

* INPUTS
* VREF at its level at the sense instant and RBL above it by vin, each through
* a source impedance onto the bitline load of one column
vref_s vref_s 0 {vcm}
rvref vref_s vref 5k
cvref vref vss 14f ; 60 um of bitline and 16 read drains
vrbl_s rbl_s 0 {vcm+vin}
rrbl rbl_s rbl 5k
crbl rbl vss 14f

* SAE
vsae sae_s 0 pwl(0 0 1n 0 1.1n {vdd})
rsae sae_s sae 300
csae sae vss 1f

* SLICE AND LOAD
xsa rbl vref sae dout vdd vss sense_slice
cdout dout vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
xbuf dout vss vss vdd vdd dbuf sky130_fd_sc_hd__buf_2

.save v(vdd) v(dout)
.tran 20p 4n

.control
* Bisection between -40 and +40 mV to a 0.3 mV step. A high DOUT means RBL was
* taken as above VREF, so the offset is the vin at which DOUT changes.
let low = -0.04
let high = 0.04
let step = 0
let found = 1

alterparam vin=-0.04
reset
run
let half = 0.5*v(vdd)[0]
meas tran dlow find v(dout) at=4n
set keep = ( "$&low" "$&high" "$&half" "$&dlow" )
alterparam vin=0.04
reset
run
meas tran dhigh find v(dout) at=4n
let low = $keep[1]
let high = $keep[2]
let half = $keep[3]
let dlow = $keep[4]
if dlow gt half
  let found = 0
end
if dhigh lt half
  let found = 0
end

while step lt 8
  let mid = (low + high)/2
  set keep = ( "$&low" "$&high" "$&half" "$&step" "$&found" "$&mid" )
  alterparam vin=$&mid
  reset
  run
  meas tran dmid find v(dout) at=4n
  let low = $keep[1]
  let high = $keep[2]
  let half = $keep[3]
  let step = $keep[4] + 1
  let found = $keep[5]
  let mid = $keep[6]
  if dmid gt half
    let high = mid
  else
    let low = mid
  end
end

let offset_mv = 1000*(low + high)/2
if found gt 0
  echo "offset_mv = $&offset_mv"
else
  echo "offset_mv: the offset lies outside +-40 mV"
end
.endc
.end
