RBL precharge at sf
===================

What failed
   With a 1/0.15 precharge pMOS, read_window at sf found RBL not back at
   VDD - 20 mV 3.3 ns after PCH_B fell.

Cause
   Two things. The stand-in PCH_B fell 0.5 ns after RWE, while RSEL_B from the
   hd nand2_2 was still rising (it takes about 2 ns at ss), so the selected
   row still pulled RBL down. And at sf the pfet_01v8 has |Vt| 0.93 V at
   1.08 V, so a 1 um device restores 20 fF from 0.3 V in 2.5 ns.

Fix
   The precharge is 2/0.15 (1.5 ns into 20 fF at sf and 1.3 ns at ss, one
   device with ideal edges). In the testbench PCH_B falls 3.5 ns after RWE,
   and the restore time is taken from the later of PCH_B falling and RVG0
   back at 0.9 VDD. The control must keep this order, as the architecture
   requires.
