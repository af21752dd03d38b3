Subcircuits of more than 100 ports
==================================

What failed
   After PCH was added as the 101st port of control, the whole-macro
   testbenches powered up with every node of the control block between 0.2
   and 0.45 V and never precharged. An operating point with the supply
   steady showed the outputs of unrelated gates in control at one common
   voltage near 5 mV.

Cause
   In these decks ngspice left the supply of a subcircuit with 101 ports
   unconnected, although the port lists of the definition and the instance
   matched name for name. The same decks with 100 ports are correct. A
   small deck of resistors with 101 ports was correct too, so the limit
   was not found in isolation.

Fix
   control keeps 100 ports. PCH is made from PCH_B by an inverter at the
   macro's top level, where the column precharges are.
