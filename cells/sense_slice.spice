.subckt sense_slice RBL VREF SAE DOUT VDD VSS

* TAIL
* 6/0.3 carries what 3/0.15 did at ss (7 uA/um at VGS 0.84 V in the gm/ID table
* for both lengths) with half its Vt sigma. A low-Vt tail decided sooner but
* shortened the integration, and the offset sigma rose from 9.4 to 15.9 mV at ss.
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* INPUT PAIR
* 2.5 um2 a device at L 0.3, where the kit scales its Vt mismatch by 1.2 against
* 1.42 at L 0.15, for 2.6 mV a device. Drawn as two fingers each, A B B A.
xinp p RBL tail VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.3 ad=2.436 as=2.436 pd=17.38 ps=17.38
xinn n VREF tail VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.3 ad=2.436 as=2.436 pd=17.38 ps=17.38

* CHANNEL CHARGE RETURN
* When the tail falls, each input device forms its channel and draws its charge
* from the input, which pulls VREF, held still by HOLD, down with every slice
* that senses. A dummy of the input's type with source and drain on SAE returns
* a charge that follows the same gate overdrive, so the threshold stays at VREF
* over the corners. Its width sets the offset mean, about 20 mV a micron with
* the SAE timer's long detector. At 5.1 um the mean of 40 samples was -4.9 to
* +7.7 mV over the five corners, fs at 0 C and sf at 70 C with the short
* detector, and -11 (tt, ss, ff) to -19 mV (sf) with the long one; 5.7 um gives
* -5.4 (sf) to +5.3 mV (ff) over the five corners (40 samples, extracted, CI
* run 53f2a07). A MIM capacitor stepped
* both inputs by a fixed charge and lifted a floating RBL of a 1 by 0.2 V above
* VDD.
xdv SAE VREF SAE VSS sky130_fd_pr__nfet_01v8 w=5.7 l=0.3 ad=1.653 as=1.653 pd=11.98 ps=11.98
* On RBL the dummy moves with SAE delayed by two stages, after the sense
* instant, so that it restores a floating 1 once the tail has pulled it down and
* never lifts it above VDD before. An RBL of 0 is below the dummy's threshold.
xdr sae_late RBL sae_late VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.3 ad=1.218 as=1.218 pd=8.98 ps=8.98
xlate1p sae_mid SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate1n sae_mid SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate2p sae_late sae_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlate2n sae_late sae_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH
* nMOS at 4/0.3 for their share of the offset (0.26 mV per mV at ss). The pMOS are
* low-Vt because a pfet_01v8 at sf (|Vt| 0.93 V at 1.08 V) left the losing output
* near 0.7 V, which held qb up and delayed a 1 by 0.5 ns. Their mismatch does not
* show at the input at ss.
xlnp outn outp p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnn outp outn n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* outn and outp drive the lower nMOS of each stack, whose source is VSS, so that
* their gate load does not depend on the state held. On the upper device the load
* followed the last read and moved the offset by 19 mV at tt.
xsp1 q outn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsp2 q qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsn1 q qb sq VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsn2 sq outn VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xrp1 qb outp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrp2 qb q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrn1 qb q sqb VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xrn2 sqb outp VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* OUTPUT DRIVER
* about 30 fF with the wire, the user routing and a buf_2 input, sized at ss
xdp DOUT qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdn DOUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends
