TM shift under HOLD
===================

What failed
   In the CI run of the commit that put HOLD in the replicas (2026-12-23),
   the locked row vref_test_shift gave 17.865 mV at sf, under its 20 mV,
   and the project row model_tm_shift 18.2245 mV; the other corners lay
   between 18 and 26.4 mV.

Cause
   Expected, not separated by runs: HOLD stops VREF a stage before SAE rises, earlier than the sense instant
   at which the shift used to grow, and the two HOLD switches add their
   resistance to the stack in both modes, so lengthening the stack by the
   third diode changes its current by a smaller share. The bypass of the
   third diode was 1.5/0.25, lengthened earlier so that it shorted the
   diode less well and kept ff under 40 mV.

Fix
   The bypass is 1.5/0.2. In the vref testbench (extracted replica,
   2026-12-23) it gives 22.9 mV at sf and 32.8 mV at ff, and 25.5 to
   32.8 mV at the crossings ff_hot_low, ff_passives_high and ff_cold_high.
   At 0.15 it gave 26.1 mV at sf and 37.5 mV at ff, too close to 40 mV for
   the ff crossings. The layout keeps the slot of the 0.25 gate, so the TM
   inverter stays where it was: drawn with the bypass at 0.15 and the
   inverter moved in, li.3 and li.c2 failed beside it.
