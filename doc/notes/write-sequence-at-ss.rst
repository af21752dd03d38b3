Write sequence too slow at ss
=============================

What failed
   The first control built the write enables and the word-line sense from hd
   cells: a21o_2 for WWE, and3_4 for WDE, four nor4_1 and a nand4_1 for the OR
   of the 16 write lines, and an or2b_1 that merged it with RVGR for the
   precharge interlock. In the path bench at ss (schematic, 1.08 V, 0 C) WDE rose
   12 ns after CLK, and after CLK fell the write line took 9.5 ns to fall. The OR
   of the write lines was still high 15 ns after CLK fell, so precharge had not
   started with 10 ns of the low phase left.

Cause
   Every rising hd edge pulls up through pfet_01v8_hvt, which gives about
   4 uA/um at ss. The nor4_1 output rises through four of them in series, and
   the and3_4 and a21o_2 outputs fall only after an internal node has risen the
   same way.

Fix
   The word-line sense (``wordline_sense``), the WDE and WWE gates
   (``write_pulse``) and the interlock (now inside ``pch_driver``) are custom
   stages. The NOR4 stacks keep plain pfet_01v8, so a line still counts as fallen
   only once it is below VDD less one pMOS threshold. The drivers use
   pfet_01v8_lvt. The decoder's write gates went from and3_2 to and3_4. With
   these changes the same bench at ss gave 2.8 ns from CLK to WWL, 2.9 ns from
   WWL to WDE and 5.1 ns from WWL falling to precharge.
