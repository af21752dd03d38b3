* sense slice offsets over 40 mismatch draws, from a slow ramp of RBL through VREF

* SUPPLY
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.2
vgnd vss 0 0

* LEVELS, RAMP AND SAE TIMING
* Written by scripts/model_bench.py: VREF at the sense instant of the read path
* run, the ramp's ends, the SAE period, the run's length and a window source
* whose corners set the time points around each SAE rise.
.include offset.inc

* INPUT SOURCES
* Every input has its own 2 kOhm from a shared source, about the fight
* resistance of a column reading 0 at ss, so each slice's kickback settles on
* its own inputs and the same way on both sides.
vvref vref_s 0 {vref_level}
vramp ramp_s 0 pwl(0 {vref_level + split_low} {ramp_start} {vref_level + split_low} {ramp_end} {vref_level + split_high})

* SAE DRIVER
* An inverter of the sae_timer's output devices, scaled by 2.5 for 40 slices
* against 16, from a source through 200 Ohm with 0.2 ns edges.
vsae_b sae_s 0 pulse({vdd} 0 {sae_first} 0.2n 0.2n {sae_high} {period})
rsae_b sae_s sae_b 200
xsae_p1 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_p2 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_p3 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_p4 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_p5 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_p6 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_p7 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_p8 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_p9 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_p10 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_p11 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_p12 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsae_n1 sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsae_n2 sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsae_n3 sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsae_n4 sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsae_n5 sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
csae sae vss 32f ; 210 um across 40 slices

* SLICES
* Each is its own instance, so each takes its own mismatch draw.
rrbl0 ramp_s rbl0 2k
crbl0 rbl0 vss 9f ; 48 um of array and 12 um to the slice
rvref0 vref_s vref0 2k
cvref0 vref0 vss 9f ; 60 um, as the RBL side
xsa0 rbl0 vref0 sae dout0 vdd vss sense_slice
cdout0 dout0 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl1 ramp_s rbl1 2k
crbl1 rbl1 vss 9f ; 48 um of array and 12 um to the slice
rvref1 vref_s vref1 2k
cvref1 vref1 vss 9f ; 60 um, as the RBL side
xsa1 rbl1 vref1 sae dout1 vdd vss sense_slice
cdout1 dout1 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl2 ramp_s rbl2 2k
crbl2 rbl2 vss 9f ; 48 um of array and 12 um to the slice
rvref2 vref_s vref2 2k
cvref2 vref2 vss 9f ; 60 um, as the RBL side
xsa2 rbl2 vref2 sae dout2 vdd vss sense_slice
cdout2 dout2 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl3 ramp_s rbl3 2k
crbl3 rbl3 vss 9f ; 48 um of array and 12 um to the slice
rvref3 vref_s vref3 2k
cvref3 vref3 vss 9f ; 60 um, as the RBL side
xsa3 rbl3 vref3 sae dout3 vdd vss sense_slice
cdout3 dout3 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl4 ramp_s rbl4 2k
crbl4 rbl4 vss 9f ; 48 um of array and 12 um to the slice
rvref4 vref_s vref4 2k
cvref4 vref4 vss 9f ; 60 um, as the RBL side
xsa4 rbl4 vref4 sae dout4 vdd vss sense_slice
cdout4 dout4 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl5 ramp_s rbl5 2k
crbl5 rbl5 vss 9f ; 48 um of array and 12 um to the slice
rvref5 vref_s vref5 2k
cvref5 vref5 vss 9f ; 60 um, as the RBL side
xsa5 rbl5 vref5 sae dout5 vdd vss sense_slice
cdout5 dout5 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl6 ramp_s rbl6 2k
crbl6 rbl6 vss 9f ; 48 um of array and 12 um to the slice
rvref6 vref_s vref6 2k
cvref6 vref6 vss 9f ; 60 um, as the RBL side
xsa6 rbl6 vref6 sae dout6 vdd vss sense_slice
cdout6 dout6 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl7 ramp_s rbl7 2k
crbl7 rbl7 vss 9f ; 48 um of array and 12 um to the slice
rvref7 vref_s vref7 2k
cvref7 vref7 vss 9f ; 60 um, as the RBL side
xsa7 rbl7 vref7 sae dout7 vdd vss sense_slice
cdout7 dout7 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl8 ramp_s rbl8 2k
crbl8 rbl8 vss 9f ; 48 um of array and 12 um to the slice
rvref8 vref_s vref8 2k
cvref8 vref8 vss 9f ; 60 um, as the RBL side
xsa8 rbl8 vref8 sae dout8 vdd vss sense_slice
cdout8 dout8 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl9 ramp_s rbl9 2k
crbl9 rbl9 vss 9f ; 48 um of array and 12 um to the slice
rvref9 vref_s vref9 2k
cvref9 vref9 vss 9f ; 60 um, as the RBL side
xsa9 rbl9 vref9 sae dout9 vdd vss sense_slice
cdout9 dout9 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl10 ramp_s rbl10 2k
crbl10 rbl10 vss 9f ; 48 um of array and 12 um to the slice
rvref10 vref_s vref10 2k
cvref10 vref10 vss 9f ; 60 um, as the RBL side
xsa10 rbl10 vref10 sae dout10 vdd vss sense_slice
cdout10 dout10 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl11 ramp_s rbl11 2k
crbl11 rbl11 vss 9f ; 48 um of array and 12 um to the slice
rvref11 vref_s vref11 2k
cvref11 vref11 vss 9f ; 60 um, as the RBL side
xsa11 rbl11 vref11 sae dout11 vdd vss sense_slice
cdout11 dout11 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl12 ramp_s rbl12 2k
crbl12 rbl12 vss 9f ; 48 um of array and 12 um to the slice
rvref12 vref_s vref12 2k
cvref12 vref12 vss 9f ; 60 um, as the RBL side
xsa12 rbl12 vref12 sae dout12 vdd vss sense_slice
cdout12 dout12 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl13 ramp_s rbl13 2k
crbl13 rbl13 vss 9f ; 48 um of array and 12 um to the slice
rvref13 vref_s vref13 2k
cvref13 vref13 vss 9f ; 60 um, as the RBL side
xsa13 rbl13 vref13 sae dout13 vdd vss sense_slice
cdout13 dout13 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl14 ramp_s rbl14 2k
crbl14 rbl14 vss 9f ; 48 um of array and 12 um to the slice
rvref14 vref_s vref14 2k
cvref14 vref14 vss 9f ; 60 um, as the RBL side
xsa14 rbl14 vref14 sae dout14 vdd vss sense_slice
cdout14 dout14 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl15 ramp_s rbl15 2k
crbl15 rbl15 vss 9f ; 48 um of array and 12 um to the slice
rvref15 vref_s vref15 2k
cvref15 vref15 vss 9f ; 60 um, as the RBL side
xsa15 rbl15 vref15 sae dout15 vdd vss sense_slice
cdout15 dout15 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl16 ramp_s rbl16 2k
crbl16 rbl16 vss 9f ; 48 um of array and 12 um to the slice
rvref16 vref_s vref16 2k
cvref16 vref16 vss 9f ; 60 um, as the RBL side
xsa16 rbl16 vref16 sae dout16 vdd vss sense_slice
cdout16 dout16 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl17 ramp_s rbl17 2k
crbl17 rbl17 vss 9f ; 48 um of array and 12 um to the slice
rvref17 vref_s vref17 2k
cvref17 vref17 vss 9f ; 60 um, as the RBL side
xsa17 rbl17 vref17 sae dout17 vdd vss sense_slice
cdout17 dout17 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl18 ramp_s rbl18 2k
crbl18 rbl18 vss 9f ; 48 um of array and 12 um to the slice
rvref18 vref_s vref18 2k
cvref18 vref18 vss 9f ; 60 um, as the RBL side
xsa18 rbl18 vref18 sae dout18 vdd vss sense_slice
cdout18 dout18 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl19 ramp_s rbl19 2k
crbl19 rbl19 vss 9f ; 48 um of array and 12 um to the slice
rvref19 vref_s vref19 2k
cvref19 vref19 vss 9f ; 60 um, as the RBL side
xsa19 rbl19 vref19 sae dout19 vdd vss sense_slice
cdout19 dout19 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl20 ramp_s rbl20 2k
crbl20 rbl20 vss 9f ; 48 um of array and 12 um to the slice
rvref20 vref_s vref20 2k
cvref20 vref20 vss 9f ; 60 um, as the RBL side
xsa20 rbl20 vref20 sae dout20 vdd vss sense_slice
cdout20 dout20 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl21 ramp_s rbl21 2k
crbl21 rbl21 vss 9f ; 48 um of array and 12 um to the slice
rvref21 vref_s vref21 2k
cvref21 vref21 vss 9f ; 60 um, as the RBL side
xsa21 rbl21 vref21 sae dout21 vdd vss sense_slice
cdout21 dout21 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl22 ramp_s rbl22 2k
crbl22 rbl22 vss 9f ; 48 um of array and 12 um to the slice
rvref22 vref_s vref22 2k
cvref22 vref22 vss 9f ; 60 um, as the RBL side
xsa22 rbl22 vref22 sae dout22 vdd vss sense_slice
cdout22 dout22 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl23 ramp_s rbl23 2k
crbl23 rbl23 vss 9f ; 48 um of array and 12 um to the slice
rvref23 vref_s vref23 2k
cvref23 vref23 vss 9f ; 60 um, as the RBL side
xsa23 rbl23 vref23 sae dout23 vdd vss sense_slice
cdout23 dout23 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl24 ramp_s rbl24 2k
crbl24 rbl24 vss 9f ; 48 um of array and 12 um to the slice
rvref24 vref_s vref24 2k
cvref24 vref24 vss 9f ; 60 um, as the RBL side
xsa24 rbl24 vref24 sae dout24 vdd vss sense_slice
cdout24 dout24 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl25 ramp_s rbl25 2k
crbl25 rbl25 vss 9f ; 48 um of array and 12 um to the slice
rvref25 vref_s vref25 2k
cvref25 vref25 vss 9f ; 60 um, as the RBL side
xsa25 rbl25 vref25 sae dout25 vdd vss sense_slice
cdout25 dout25 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl26 ramp_s rbl26 2k
crbl26 rbl26 vss 9f ; 48 um of array and 12 um to the slice
rvref26 vref_s vref26 2k
cvref26 vref26 vss 9f ; 60 um, as the RBL side
xsa26 rbl26 vref26 sae dout26 vdd vss sense_slice
cdout26 dout26 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl27 ramp_s rbl27 2k
crbl27 rbl27 vss 9f ; 48 um of array and 12 um to the slice
rvref27 vref_s vref27 2k
cvref27 vref27 vss 9f ; 60 um, as the RBL side
xsa27 rbl27 vref27 sae dout27 vdd vss sense_slice
cdout27 dout27 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl28 ramp_s rbl28 2k
crbl28 rbl28 vss 9f ; 48 um of array and 12 um to the slice
rvref28 vref_s vref28 2k
cvref28 vref28 vss 9f ; 60 um, as the RBL side
xsa28 rbl28 vref28 sae dout28 vdd vss sense_slice
cdout28 dout28 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl29 ramp_s rbl29 2k
crbl29 rbl29 vss 9f ; 48 um of array and 12 um to the slice
rvref29 vref_s vref29 2k
cvref29 vref29 vss 9f ; 60 um, as the RBL side
xsa29 rbl29 vref29 sae dout29 vdd vss sense_slice
cdout29 dout29 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl30 ramp_s rbl30 2k
crbl30 rbl30 vss 9f ; 48 um of array and 12 um to the slice
rvref30 vref_s vref30 2k
cvref30 vref30 vss 9f ; 60 um, as the RBL side
xsa30 rbl30 vref30 sae dout30 vdd vss sense_slice
cdout30 dout30 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl31 ramp_s rbl31 2k
crbl31 rbl31 vss 9f ; 48 um of array and 12 um to the slice
rvref31 vref_s vref31 2k
cvref31 vref31 vss 9f ; 60 um, as the RBL side
xsa31 rbl31 vref31 sae dout31 vdd vss sense_slice
cdout31 dout31 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl32 ramp_s rbl32 2k
crbl32 rbl32 vss 9f ; 48 um of array and 12 um to the slice
rvref32 vref_s vref32 2k
cvref32 vref32 vss 9f ; 60 um, as the RBL side
xsa32 rbl32 vref32 sae dout32 vdd vss sense_slice
cdout32 dout32 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl33 ramp_s rbl33 2k
crbl33 rbl33 vss 9f ; 48 um of array and 12 um to the slice
rvref33 vref_s vref33 2k
cvref33 vref33 vss 9f ; 60 um, as the RBL side
xsa33 rbl33 vref33 sae dout33 vdd vss sense_slice
cdout33 dout33 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl34 ramp_s rbl34 2k
crbl34 rbl34 vss 9f ; 48 um of array and 12 um to the slice
rvref34 vref_s vref34 2k
cvref34 vref34 vss 9f ; 60 um, as the RBL side
xsa34 rbl34 vref34 sae dout34 vdd vss sense_slice
cdout34 dout34 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl35 ramp_s rbl35 2k
crbl35 rbl35 vss 9f ; 48 um of array and 12 um to the slice
rvref35 vref_s vref35 2k
cvref35 vref35 vss 9f ; 60 um, as the RBL side
xsa35 rbl35 vref35 sae dout35 vdd vss sense_slice
cdout35 dout35 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl36 ramp_s rbl36 2k
crbl36 rbl36 vss 9f ; 48 um of array and 12 um to the slice
rvref36 vref_s vref36 2k
cvref36 vref36 vss 9f ; 60 um, as the RBL side
xsa36 rbl36 vref36 sae dout36 vdd vss sense_slice
cdout36 dout36 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl37 ramp_s rbl37 2k
crbl37 rbl37 vss 9f ; 48 um of array and 12 um to the slice
rvref37 vref_s vref37 2k
cvref37 vref37 vss 9f ; 60 um, as the RBL side
xsa37 rbl37 vref37 sae dout37 vdd vss sense_slice
cdout37 dout37 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl38 ramp_s rbl38 2k
crbl38 rbl38 vss 9f ; 48 um of array and 12 um to the slice
rvref38 vref_s vref38 2k
cvref38 vref38 vss 9f ; 60 um, as the RBL side
xsa38 rbl38 vref38 sae dout38 vdd vss sense_slice
cdout38 dout38 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing
rrbl39 ramp_s rbl39 2k
crbl39 rbl39 vss 9f ; 48 um of array and 12 um to the slice
rvref39 vref_s vref39 2k
cvref39 vref39 vss 9f ; 60 um, as the RBL side
xsa39 rbl39 vref39 sae dout39 vdd vss sense_slice
cdout39 dout39 vss 24.5f ; 30 um to the macro edge and 20 fF of user routing

* Bypass left every offset unchanged at ss and cut the run from 89 to 56 s of CPU.
.option klu bypass=1
.save v(vdd) v(sae)
+ v(rbl0) v(vref0) v(dout0)
+ v(rbl1) v(vref1) v(dout1)
+ v(rbl2) v(vref2) v(dout2)
+ v(rbl3) v(vref3) v(dout3)
+ v(rbl4) v(vref4) v(dout4)
+ v(rbl5) v(vref5) v(dout5)
+ v(rbl6) v(vref6) v(dout6)
+ v(rbl7) v(vref7) v(dout7)
+ v(rbl8) v(vref8) v(dout8)
+ v(rbl9) v(vref9) v(dout9)
+ v(rbl10) v(vref10) v(dout10)
+ v(rbl11) v(vref11) v(dout11)
+ v(rbl12) v(vref12) v(dout12)
+ v(rbl13) v(vref13) v(dout13)
+ v(rbl14) v(vref14) v(dout14)
+ v(rbl15) v(vref15) v(dout15)
+ v(rbl16) v(vref16) v(dout16)
+ v(rbl17) v(vref17) v(dout17)
+ v(rbl18) v(vref18) v(dout18)
+ v(rbl19) v(vref19) v(dout19)
+ v(rbl20) v(vref20) v(dout20)
+ v(rbl21) v(vref21) v(dout21)
+ v(rbl22) v(vref22) v(dout22)
+ v(rbl23) v(vref23) v(dout23)
+ v(rbl24) v(vref24) v(dout24)
+ v(rbl25) v(vref25) v(dout25)
+ v(rbl26) v(vref26) v(dout26)
+ v(rbl27) v(vref27) v(dout27)
+ v(rbl28) v(vref28) v(dout28)
+ v(rbl29) v(vref29) v(dout29)
+ v(rbl30) v(vref30) v(dout30)
+ v(rbl31) v(vref31) v(dout31)
+ v(rbl32) v(vref32) v(dout32)
+ v(rbl33) v(vref33) v(dout33)
+ v(rbl34) v(vref34) v(dout34)
+ v(rbl35) v(vref35) v(dout35)
+ v(rbl36) v(vref36) v(dout36)
+ v(rbl37) v(vref37) v(dout37)
+ v(rbl38) v(vref38) v(dout38)
+ v(rbl39) v(vref39) v(dout39)
.control
run
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(vdd) v(sae)
+ v(rbl0) v(vref0) v(dout0)
+ v(rbl1) v(vref1) v(dout1)
+ v(rbl2) v(vref2) v(dout2)
+ v(rbl3) v(vref3) v(dout3)
+ v(rbl4) v(vref4) v(dout4)
+ v(rbl5) v(vref5) v(dout5)
+ v(rbl6) v(vref6) v(dout6)
+ v(rbl7) v(vref7) v(dout7)
+ v(rbl8) v(vref8) v(dout8)
+ v(rbl9) v(vref9) v(dout9)
+ v(rbl10) v(vref10) v(dout10)
+ v(rbl11) v(vref11) v(dout11)
+ v(rbl12) v(vref12) v(dout12)
+ v(rbl13) v(vref13) v(dout13)
+ v(rbl14) v(vref14) v(dout14)
+ v(rbl15) v(vref15) v(dout15)
+ v(rbl16) v(vref16) v(dout16)
+ v(rbl17) v(vref17) v(dout17)
+ v(rbl18) v(vref18) v(dout18)
+ v(rbl19) v(vref19) v(dout19)
+ v(rbl20) v(vref20) v(dout20)
+ v(rbl21) v(vref21) v(dout21)
+ v(rbl22) v(vref22) v(dout22)
+ v(rbl23) v(vref23) v(dout23)
+ v(rbl24) v(vref24) v(dout24)
+ v(rbl25) v(vref25) v(dout25)
+ v(rbl26) v(vref26) v(dout26)
+ v(rbl27) v(vref27) v(dout27)
+ v(rbl28) v(vref28) v(dout28)
+ v(rbl29) v(vref29) v(dout29)
+ v(rbl30) v(vref30) v(dout30)
+ v(rbl31) v(vref31) v(dout31)
+ v(rbl32) v(vref32) v(dout32)
+ v(rbl33) v(vref33) v(dout33)
+ v(rbl34) v(vref34) v(dout34)
+ v(rbl35) v(vref35) v(dout35)
+ v(rbl36) v(vref36) v(dout36)
+ v(rbl37) v(vref37) v(dout37)
+ v(rbl38) v(vref38) v(dout38)
+ v(rbl39) v(vref39) v(dout39)
.endc
.end
