Noise of the sense slice
========================

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the slice's noise is an estimate from ``.noise`` about one DC
operating point. The slice_noise testbench holds one extracted sense_slice with
SAE high, both inputs at the VREF level of the sense instant through noiseless
2 kOhm sources, and refers the noise to RBL.

What failed
   The first testbench left the latch free. With SAE high and equal inputs the
   operating point was the balanced latch (outn and outp at 0.694 V at tt),
   where the latch nMOS pull p and n down to 9 mV and the input pair sits in
   deep triode. The gain from RBL to the latch outputs was 0.0135, and the
   input-referred density 1.3 uV/rtHz at 100 MHz, 32 mV rms over the band
   below (``signoff sim signoff/sram16x16.toml slice_noise --corner tt --at
   vref_level=0.928``, and the same deck with the latch left free, 2026-12-23,
   extracted slice).

Cause
   With SAE high, the balanced latch is the only DC state of a StrongARM with
   equal inputs. No decision passes through it: while the input pair
   integrates, outn and outp are still near VDD and p and n are falling from
   it.

Fix
   For the noise analysis two noiseless 100 ohm resistors hold outn and outp
   near VDD (1.19 V at tt), as they are while the input pair integrates, and
   the output is the difference of the currents in them. The latch nMOS then
   act as cascodes, p and n sit at 0.25 V (tt) and 0.17 V (ss), and the tail
   carries 191 uA (tt) and 124 uA (ss). The decision runs of the same deck
   leave the resistors at 1 TOhm.

   In this state the input pair is still close to triode, with p only 0.16 V
   (tt) and 0.10 V (ss) above the tail, so its transconductance is lower and
   the latch nMOS noise higher than during most of the integration. We
   therefore expect the figure to overstate the slice's noise rather than
   understate it.

Band
   A decision integrates its input for about the time from SAE through VDD/2
   to the first latch output through VDD/2, and an integration over a time T
   passes white noise as a band of 1/(2T). The deck measures that time for a
   read of 1 and a read of 0, 100 mV either side of VREF, and
   scripts/slice_noise.py integrates the input-referred density from 1 kHz to
   1/(2T) of the shorter one. A weaker input takes longer to decide, so the band
   and the figure are upper bounds. Flicker noise hardly counts: moving the
   lower edge from 1 kHz to 10 MHz lowers the figure by 2.5% at tt and 3.4% at
   ss.

Result
   ``make slice-noise``, 2026-12-23, extracted slice:

   .. list-table::
      :header-rows: 1

      * - Corner
        - VREF level, mV
        - Decision of 1 and 0, ns
        - Band, GHz
        - Density at 100 MHz, nV/rtHz
        - Input-referred noise, uV rms
      * - tt
        - 928
        - 0.317, 0.360
        - 1.58
        - 9.9
        - 422
      * - ss
        - 914
        - 0.471, 0.531
        - 1.06
        - 12.5
        - 426

   The VREF levels are those of the sense instant in the vref testbench of CI
   run 4430f7a. The noise is a sixteenth (tt) to a twentieth (ss) of the
   offset sigma of the same slice (6.85 mV and 8.35 mV over 40 samples), so it
   adds nothing that the offset does not already dominate.
