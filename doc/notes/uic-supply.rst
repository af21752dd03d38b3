Supply level of the uic benches
===============================

What failed
   read_margin, vref and disturb took VDD as the first saved point of v(vdd).
   With the old decks and an ``echo`` of that value added, both vref and
   read_margin read 1.0042 V for 1.08 V at ss
   (``signoff sim signoff/sram16x16.toml vref --corner ss``, schematic,
   2026-12-22). The vref bench therefore timed the VREF fall to 0.904 V, a fall
   of 176 mV rather than 100 mV, and gave 0.487 ns for 0.321 ns. The disturbance
   fractions were divided by a VDD 7% low, and SAE at half that VDD set the
   sense instant about 16 ps early.

Cause
   The three benches start with ``uic`` from the array's initial conditions.
   A node without an ``.ic`` starts at 0 V in a ``uic`` run, VDD among them,
   and at the first saved point (10 ps) it is still charging through the
   0.5 ohm supply resistor.

Fix
   VDD and the supply side of the resistor start at VDD (``.ic``), and the
   scripts take VDD from the 10 ns before the first CLK edge, where it must
   be flat to 1 mV. The figure is printed as ``vdd_v``.

Note that the start from a full VDD also changes the state in which DOUT
powers up at some corners, and the time steps that the run takes. With the
same 1 ns step limit the vref shift then moved by up to 10 mV at sf and fs
(30.76 to 40.85 mV at sf), which the note on the vref step limit traces to
the step limit rather than to the supply.
