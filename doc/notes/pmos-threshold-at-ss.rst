Custom pull-ups with pfet_01v8 at ss
====================================

What failed
   The first custom stages (SAE timer, PCH_B driver, RWE driver) pulled up through
   pfet_01v8 at L 0.15. In the path bench at ss (schematic, 1.08 V, 0 C) SAE came
   1.75 ns after RVG fell, against 1.0 ns in the access budget, and PCH_B reached
   half of VDD 0.8 ns after CLK. The detector on the dummy bitline switched only
   once the line was below about 0.2 V.

Cause
   pfet_01v8 has a threshold of 0.88 V at ss (vth table), so at 1.08 V a pMOS
   conducts only in the last 0.2 V of its gate's fall. Each inverting stage
   therefore waits for the full swing of the one before it. The SAE driver was
   also sized for 90 fF before the sense slice existed, and the slice's tail
   and reset gates make about 200 fF with the wire.

Fix
   Pull-ups on timed edges are pfet_01v8_lvt at L 0.35 (threshold 0.52 V at ss
   in the vth table), which conducts from about half of its gate's fall. The
   SAE driver was resized for 200 fF, and the dummy bitline got four read
   devices instead of two. The same bench at ss then gave SAE 1.03 ns after
   RVG falls, and PCH_B is now up 1.17 ns before RVG falls.
