Channel charge of the input pair
================================

What failed
   Once HOLD stopped VREF, the MIM capacitors from SAE to both inputs, sized
   for a falling VREF, stepped VREF up by 60 to 100 mV just before the
   decision and the offset moved to +64 mV (ff) and +141 mV (ss). A floating
   RBL of a 1 rose to about 1.28 V at ss, 0.2 V above VDD. Removing the
   capacitors left the opposite error, because when the tail falls each
   input device forms its channel and draws that charge from its gate, and
   VREF, now held by nothing, takes sixteen such kicks.

Cause
   The charge that a capacitor returns is fixed by its size and VDD, while
   the channel charge follows the input's gate overdrive, which changes
   with the corner and the input level. The RBL side is held by the fight
   of its column (0.7 to 3 kOhm), so its kick decays, and the VREF side
   keeps all of its kick.

Fix
   A dummy of the input's own type (nfet_01v8, L 0.3) with its gate on the
   input and source and drain on SAE returns a charge that follows the
   same overdrive. On VREF the dummy is 5.1 um wide and sits on SAE. Its
   width sets the offset mean: about 37 mV a micron. On RBL a 4.2 um dummy
   sits on SAE delayed by two inverters in the slice, so that it acts after
   the sense instant and never lifts a floating 1 above VDD, and restores
   the 1 after the tail has pulled it down. An RBL of 0 is below the
   dummy's threshold and takes nothing. A low-Vt tail was tried first and
   decided sooner, but it shortened the integration and the offset sigma
   rose from 9.4 to 15.9 mV at ss (schematic, 40 samples).

Later
   With the SAE timer's long detector the VREF dummy is 5.7 um (the design
   note on the sense instant spread).
