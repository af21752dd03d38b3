Input-referred noise of one sense slice at the start of its decision

.param vref_level=0.93
.param split=0
.param hold=1e12

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.2
vgnd vss 0 0

* INPUTS
* Both inputs sit at the VREF level of the sense instant, each through a source
* impedance onto the bitline load of one column. The source resistors are
* noiseless, so that the figure is the slice's own noise. split moves RBL for
* the decision runs.
vrbl_s rbl_s 0 dc {vref_level + split} ac 1
rrbl rbl_s rbl 2k noisy=0
crbl rbl vss 14f ; 60 um of bitline and 16 read drains
vvref_s vref_s 0 {vref_level}
rvref vref_s vref 2k noisy=0
cvref vref vss 14f

* SAE
* The DC value holds SAE high for the operating point and the noise analysis.
* A transient starts from the pulse's own level at 0, with SAE low.
vsae sae_s 0 dc {vdd} pwl(0 0 1n 0 1.1n {vdd})
rsae sae_s sae 300
csae sae vss 1f

* SLICE AND LOAD
xsa rbl vref sae dout vdd vss sense_slice
cdout dout vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
xbuf dout vss vss vdd vdd dbuf sky130_fd_sc_hd__buf_2

* LATCH OUTPUTS HELD
* ngspice has no periodic noise analysis, so the slice is linearised in one
* state of its decision. With SAE high and the latch free, the operating point
* is the balanced latch, with p and n pulled low and the input pair in triode,
* which no decision passes through. For the noise analysis hold drops to
* 100 ohm and keeps outn and outp near VDD, as they are while the input pair
* integrates its current onto p and n. The output is then the difference of
* the currents in these two noiseless resistors. The decision runs leave them
* at 1 TOhm.
rhold_n vdd xsa.outn {hold} noisy=0
rhold_p vdd xsa.outp {hold} noisy=0

.control
set wr_singlescale
set wr_vecnames

* DECISION TIMES
* A clear 1 and a clear 0, 100 mV either side of VREF, from SAE low.
alterparam split=0.1
reset
tran 10p 4n
wrdata decision_one.dat v(vdd) v(sae) v(xsa.outn) v(xsa.outp)
alterparam split=-0.1
reset
tran 10p 4n
wrdata decision_zero.dat v(vdd) v(sae) v(xsa.outn) v(xsa.outp)

* NOISE
alterparam split=0
alterparam hold=100
reset
op
let outn_v = v(xsa.outn)
let p_v = v(xsa.p)
let tail_v = v(xsa.tail)
let supply_ua = -i(vsup) * 1e6
echo "hold_outn_v = $&outn_v"
echo "hold_p_v = $&p_v"
echo "hold_tail_v = $&tail_v"
echo "hold_supply_ua = $&supply_ua"
noise v(xsa.outp, xsa.outn) vrbl_s dec 50 1k 100g
* noise leaves the integrated plot current; the spectra are in the one before
setplot previous
wrdata spectrum.dat inoise_spectrum onoise_spectrum
.endc
.end
