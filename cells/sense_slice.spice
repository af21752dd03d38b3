.subckt sense_slice RBL VREF SAE DOUT VDD VSS

* TAIL
* 3 um keeps the integration long enough for a 60 mV step with both inputs near
* VDD at ff. At 4 um that case resolved the wrong way.
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INPUT PAIR
* 1 um2 a device for 3.4 mV of Vt sigma. Near threshold the current per um hardly
* depends on L, so the area goes into width at minimum length, which also matches
* the replica diode's threshold.
xinp p RBL tail VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xinn n VREF tail VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* KICKBACK COMPENSATION
* SAE steps both inputs up by about 0.1 VDD through equal MIM capacitors. This
* offsets the charge that the conducting input's falling drain pulls off VREF,
* which only the replica diodes hold and which would otherwise sink below the
* input threshold at ss and fs before a 0 is decided.
xcr RBL SAE sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xcv VREF SAE sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3

* LATCH
* nMOS at 3/0.2 for their share of the offset. The pMOS are low-Vt because a
* pfet_01v8 at sf (|Vt| 0.93 V at 1.08 V) left the losing output near 0.7 V, which
* held qb up and delayed a 1 by 0.5 ns. Their mismatch hardly shows at the input.
xlnp outn outp p VSS sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlnn outp outn n VSS sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlpp outn outp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn outp outn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
xrop outn SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xron outp SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp p SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn n SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR LATCH
* Low-Vt pMOS at 0.35 um, the kit's shortest for it, because a pfet_01v8 with |Vt|
* 0.88 V at ss only starts to conduct in the last 0.2 V of its gate swing.
* outn falls for RBL above VREF and sets q, outp falls for RBL below VREF and clears it.
* The two gates are equal so that outn and outp carry the same load. Their
* pull-downs are wide because a 1 reaches DOUT through q, qb and the driver.
xsp1 q outn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsp2 q qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsn1 q outn sq VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsn2 sq qb VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xrp1 qb outp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrp2 qb q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrn1 qb outp sqb VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xrn2 sqb q VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* OUTPUT DRIVER
* about 30 fF with the wire, the user routing and a buf_2 input, sized at ss
xdp DOUT qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdn DOUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends
