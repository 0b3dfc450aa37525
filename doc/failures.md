# Design failures

Each entry is a failure met while building the first cut, on the schematic, with its cause and
what was done.

## CMDR -24 dB with equal main devices

- Seen: with MCG and MCS both 200 um, the CG output was 1.27 times the CS output at tt, and CMDR
  was -24 dB before any mismatch (ideal bias, ac analysis).
- Cause: MCG is driven at its source and delivers gm + gmb + gds, while MCS sees its gate through
  the Cc divider.
- Fix: MCG cut to 160 um. The branch ratio is 1.05 and CMDR is -42 dB at tt.

## S11 and NF with the MF of the match equation

- Seen: MF at 30 um (gmF near 5 mS, from eq. 1 with the real RL and gm) gave S11 of -7.9 dB at
  2.5 GHz at tt and NF of 5.37 dB at fast_hot.
- Cause: MF's gate sees outp through the output pole, so its term turns capacitive at the top of
  the band, and it returns the outp load noise to the input.
- Fix: MF cut to 10 um. A neutralising capacitor from outp to rfin was tried first (0.15 and
  0.25 pF). It lowered Im(Yin) but cost 1.3 to 2.2 dB of gain and 10 dB of CMDR through its
  dummy on outn, so it was dropped. See doc/operating_point.md.

## IIP3 set by MF, not by the core

- Seen: IIP3 near 0 dBm at tt with the 30 um MF, against +8 dBm with MF replaced by a linear
  transconductor of the same gm. Raising MF's gate bias from 0.70 to 0.80 V made it worse.
- Cause: MF's gate swings by (A - 1) times the input, about 2.5 times, and the positive feedback
  raises its distortion further.
- Fix: the smaller MF of the previous entry. IIP3 is +5.3 dBm at tt and +0.96 dBm at slow_hot.

## The weak-inversion pair adds IM3

- Seen: with en low (footer open) IM3 is 0.75 to 1.6 dB lower than with the pair running, at
  every corner (row pair_benefit). Taking the pair out of the top level gives +0.66 dB of IIP3
  and -0.15 dB of gain at tt (`make pairless`).
- Cause: a weak-inversion pair is expansive (g3 > 0). It can only cancel a compressive core.
  Our main devices sit at VGS near 0.58 V, below the g3 zero of this device near 0.68 V, and MF
  is expansive too, so the pair adds to the distortion. With the first MF and ideal bias sources,
  sweeping vb4 from 0 to 0.46 V, or crossing the pair's drains to the other outputs, moved IIP3
  by 0.7 dB or less.
- Not fixed. The row stays in signoff/pending. Moving the main devices above their g3 zero
  needs about 30 uA/um, twice the present density, which the 10 mW budget and the NF row do not allow at the present gm.

## Bias mirror out of range at the fast corners

- Seen: a plain wide-swing mirror with a diode fed from vdd for vb2 put the mirror cascode into
  triode at fast_hot (-130 mV of margin) and moved MCS by +5.4 percent.
- Cause: vb2 rose with vdd at the fast corners, while vb1 fell to 0.48 V.
- Fix: a level shift (Rs with Ms) above vb1 for the mirror input, and a shunt-regulated vb2 at a
  fixed diode current. MCS stays within 3.7 percent of tt at every corner.

## Floating reference pin left the macro on

- Seen: with the iref pin open, the macro still drew 0.72 mA.
- Cause: the rsil feed of vb2 biased the cascodes and, through them, the replica loops.
- Fix: a feed switch (Mkg) that opens when vb1 is low. With the pin open the floating bench
  (row open_reference) reads 0.027 uA at tt and 1.5 uA at fast_hot.

## Two-tone figures that moved with the bench

- Seen: IIP3 read 0.7 dB optimistic at tt with the record starting at 20 ns, and moved by up to
  1.3 dB with reltol at a 15.6 ps step.
- Cause: the Rb Cc coupling takes about 60 ns to absorb its rectified shift at -20 dBm, and
  linearize between off-grid points leaks interpolation error into the IM3 bins.
- Fix: the record starts at 100 ns and the step is 3.90625 ps, on the output grid. The result is
  then the same at reltol 1e-4 and 1e-6.

## Noise source not at 290 K

- Seen: an instance temp= on the source resistor gave a noise temperature of temp + TNOM in
  .noise, and a temper expression made the resistor noiseless.
- Fix: the noise bench sets dtemp from the circuit temperature, checks the source noise
  temperature from its own contribution, and writes no noise.raw (so nf fails) unless it is
  290 K.
