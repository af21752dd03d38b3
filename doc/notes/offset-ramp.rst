Offset ramp of the model
========================

What failed
   The model's offset run drives 40 slices, each with its own mismatch draw,
   with VREF fixed and RBL on a ramp of 2 mV a SAE cycle from 40 mV below
   VREF to 40 mV above it, and takes each slice's offset where its decision
   turns over. At ff every slice read 1 once, then 0 for one cycle, then 1
   for the rest of the ramp, and at fs some slices did the same, so the run
   stopped for want of a single turnover.

   With a 1 ns step limit at tt, six slices turned back at the same cycle and
   the others moved by one step against a 0.1 ns limit.

Cause
   A slice that has just read 1 needs more split to read 1 again than one
   that last read 0. At ff and fs the difference is more than one step of the
   ramp (2 mV) and less than two; at tt and ss it stays inside one step. The slices that turned back
   together at 1 ns come from the solver, not the circuit.

Fix
   The decisions may mix between the first 1 and the last 0, and the offset
   is the middle of the splits from the last one before the first 1 to the
   first one after the last 0. The run prints the widest such span
   (``model_offset_mixed_span_mv``) and fails if it exceeds 10 mV. The step
   limit is 0.1 ns. Against 0.05 ns it moved seven of 40 offsets by one step
   and sigma from 3.86 to 3.87 mV at tt. A 0.2 ns limit gave 4.08 mV.
   Bypass left every offset unchanged at ss and cut the run from 89 to 56 s
   of CPU.

Breakpoints in place of the step limit
   The 0.1 ns limit held over the whole run, 4,708 time points at tt. The run
   now takes breakpoints every 0.5 ns from 0.5 ns before each SAE rise to
   2.5 ns after it, where ngspice places four or five points between two, and
   a 1 ns limit elsewhere: 2,678 points. At tt sigma moved from 4.025 to
   4.061 mV and the mean from -4.77 to -4.52 mV, inside the spread that the
   step limit gave above.
