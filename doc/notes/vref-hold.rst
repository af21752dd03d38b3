VREF held through the decision
==============================

What failed
   The offset testbench gave a systematic offset of -15 mV at ss to -138 mV
   at ff over its 40 samples, so the latch's threshold sat well below VREF
   and moved with the corner. Waveforms of the step nearest the threshold
   (ff, no mismatch) showed VREF falling from 0.95 V at the sense instant to
   0.78 V 0.3 ns later, while the slice was still deciding against an RBL
   held by the fight.

Cause
   The replica bitlines kept discharging through their diodes until the read
   pulse ended, a latch delay after SAE. Near its threshold the latch takes
   0.3 to 1 ns to decide, and it compares RBL with the VREF of that later
   time, not with the VREF of the sense instant. VREF falls fastest at ff
   (about 1.5 mV a picosecond), which is where the offset was largest.
   Ending the replica row's read pulse from SAE through an inverter and the
   row driver stopped VREF only 0.5 to 1 ns after SAE, too late, and made
   the offset worse (-151 mV at ff).

Fix
   Each replica has a switch in its diode stack, two 1.5/0.15 nMOS between
   the top diode and the second one, gated by HOLD. The SAE timer drives
   HOLD from its detector, one stage before SAE rises, through its own
   inverter (8 um nMOS), so VREF stands still from just before the sense
   instant until the next precharge. A switch at the foot of the stack let
   VREF charge the stack's inner nodes after it opened and VREF still fell
   by 20 to 40 mV. Below the top diode only node d1 is left to charge, and
   the switch sees nearly VDD on its gate. With HOLD and the channel charge
   return of the slice, the offset without mismatch on the schematic is
   -7.1 to +6.1 mV over the five corners, fs at 0 C and sf at 70 C (offset
   testbench, 2026-12-23).
