Input latches reopening during a write
======================================

What failed
   The first control clocked its 38 dlxtn_1 input latches and write_pulse from
   the same CLK_BUF, and WDE fell from that edge. With inputs that change soon
   after CLK rises, as registers on the same clock drive them, the next word
   reached the write driver while the write was closing. In a run at ff
   1.32 V 70 C with the next write's inputs changed 2 ns after the rising
   edge, DATA0 changed 41 ps before WDE crossed half of VDD, and A0 535 ps
   before WWL9 fell.

Cause
   The latches opened at the falling clock edge, and only gate delays kept the
   new DATA and address away from the write drivers and the decoder until the
   write had closed.

Fix
   The latches open only while CLK is low and precharge is on (``latch_clock``,
   a NOR of CLK and PCH_B). The precharge interlock lets PCH_B fall only once
   every write line has fallen and RVGR is back high, so the next word reaches
   A, DATA and MASK only after the write has closed and the read pulse has
   ended. In an idle cycle PCH_B stays low and CLK alone opens the latches,
   never while CLK is high, so a CEN change in an idle cycle's high phase
   cannot start an access.

   Every whole-macro pattern but alternating now drives each input to its
   complement from its stated hold after each rising edge until its stated
   setup before the next, so those testbenches close each write with the
   inverse word at the latches. The macro_short pattern writes neighbouring rows with inverse
   data, reads after a write and writes after a read.

   With the stated figures (every input changing 0.3 ns after each rising
   edge) macro_short gave zero bit errors at all five corners (``signoff sim
   signoff/sram16x16.toml macro_short --corner CORNER``, 2026-12-22, schematic
   with the extracted hd cells). Its access time was 2.61 ns at tt, 4.99 ns at
   ss, 1.75 ns at ff, 4.26 ns at sf and 3.91 ns at fs, and each run took 129
   to 155 s of CPU.
