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

- Seen: with the pair's sources on the footer and each drain on the output of opposite phase to
  its gate (the orientation that adds gain), IM3 was 0.75 to 1.6 dB lower with en low than with
  the pair running, at every corner (row pair_benefit). Taking the pair out gave +0.66 dB of
  IIP3 and -0.15 dB of gain at tt (`make pairless` at the time).
- First reading, which the runs below showed wrong: the main devices sit below their g3 zero and
  are expansive like the pair, so no bias of the pair can help. Sweeping vb4 from 0 to 0.46 V
  with the first MF and ideal bias sources moved IIP3 by 0.7 dB or less.
- Runs that found the cause, each `signoff sim signoff/divbalun.toml twotone --corner tt` on a
  copy of the cells with one change, figure pair_im3_gain_db (IM3 with en low less IM3 with the
  pair running):
  1. drains crossed to the outputs of the same phase, sources still on the footer: -0.83 dB.
     Both orientations raise IM3, so the pair's odd-order term is not what dominates.
  2. footer replaced by an ideal 100 uA tail source: -1.74 dB uncrossed, +2.01 dB crossed.
     With a tail that holds the pair's even-order current, the pair follows a tanh law, its
     third-order term is compressive, and in the crossed orientation it cancels the core.
  3. the ideal tail replaced by an rppd resistor Rt between the sources and the footer (0.5 to
     4 kohm, crossed, about 90 uA): +2.1 to +3.5 dB at tt. Rt with a 2 to 4 pF capacitor from the
     sources to vss, uncrossed: -1.2 to -1.4 dB.
  4. the 20 um pair with Rt = 1.06 kohm at every corner: +0.93 to +5.2 dB, but the crossed pair
     takes 0.47 dB of gain against the first cut and NF at fast_hot rose to 5.03 dB against the 5 dB limit
     (`signoff sim ... noise --corner fast_hot`). Gates coupled from their own drains instead of
     ncg and ncs gave +0.53 dB at 1 um and -3 to -16 dB at 2 to 8 um (over-cancelling).
- Fix: Ma at 10 um each (24 uA at tt), drains on the outputs of the same phase as their gates,
  Rt = 2.1 kohm (2 gma Rt near 3, 0.1 V), and the vb4 replica Mar on Rr, which drops the same
  0.1 V at its current. pair_benefit is +1.07 dB at slow_hot (the least), +2.06 dB at tt and
  +3.22 dB at fast_cold, NF at fast_hot 4.94 dB (`make signoff`). Against a copy without the pair (`make
  pairless`, tt) IIP3 rises by 1.02 dB and the gain falls by 0.17 dB, so the pair no longer
  raises the gain as the reference describes. The paper's
  orientation assumes a strongly compressive main device; the runs above do not separate how much
  of our core's IM3 comes from MCG and MCS and how much from MF.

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
  (row open_reference) reads 0.025 uA at tt and 1.46 uA at fast_hot (`make signoff`).

## Two-tone figures that moved with the bench

- Seen: IIP3 read 0.7 dB optimistic at tt with the record starting at 20 ns, and moved by up to
  1.3 dB with reltol at a 15.6 ps step.
- Cause: the Rb Cc coupling takes about 60 ns to absorb its rectified shift at -20 dBm, and
  linearize between off-grid points leaks interpolation error into the IM3 bins.
- Fix: the record starts at 100 ns and the step is 3.90625 ps, on the output grid. The result is
  then the same at reltol 1e-4 and 1e-6.
  With the extracted core the step went to 7.8125 ps, still on the grid, which moved IIP3 by
  under 0.003 dB at tt and slow_hot and halved the run.

## Noise source not at 290 K

- Seen: an instance temp= on the source resistor gave a noise temperature of temp + TNOM in
  .noise, and a temper expression made the resistor noiseless.
- Fix: the noise bench sets dtemp from the circuit temperature, checks the source noise
  temperature from its own contribution, and writes no noise.raw (so nf fails) unless it is
  290 K.

## Open-pin bench fell back to a transient start

- Seen: after the pair change, the floating bench at slow_cold found no operating point by gmin
  or source stepping, and ngspice fell back to a transient start.
- Cause: with the iref pin open nothing sets the reference line at DC.
- Fix: `.option rshunt=1e12` in the bench, as in the wake-up bench. slow_cold then converges
  without the fallback (`signoff sim signoff/divbalun.toml floating --corner slow_cold`).

## Gain at fast_cold and headroom at slow_hot pulled on the same resistor

- Seen: gain 14.14 dB at fast_cold and outn 0.52 V at slow_hot in the first cut, and no width or
  current change moved one without the other (doc/operating_point.md, attempts 1 and 2).
- Cause: the rsil loads run from 0.68 to 1.34 times nominal over the corners (sheet resistance
  and 3100 ppm/K) while the mirror holds the current.
- Fix: rppd loads (0.89 to 1.11 times nominal), sized for the same I RL at slow_hot. The worst
  gain went to 15.41 dB (fast_hot) with NF 4.53 dB.

## Longer Mx lowered vb2 - vb1

- Seen: Mx and Mxc at 0.15 and 0.18 um length cut the MCS margin at the F1 crossing from 51.6 to
  37.2 and 30.3 mV, where a larger VGS was expected.
- Cause: the threshold of sg13_lv falls from 0.13 to 0.18 um (halo implants), so the diode needs
  less VGS at the same current.
- Fix: a narrower Mx and Mxc (0.26 um at 0.13 um), which raised the margin to 65.4 mV there.

## Bias-loop gain margin not reached within 10 GHz

- Seen: with the loop-gain sweep ending at 10 GHz, neither the mirror loop nor the vb2 shunt
  loop reached -180 degrees, so their gain margin was not decided (tt, loops bench).
- Cause: the mirror loop's phase passes -180 degrees only near 23 GHz, and the shunt loop's phase
  turns back near 3 GHz at the zero of gm and Cgs of Msh, so it never gets there.
- Fix: the sweep runs to 100 GHz. Where the phase still does not reach -180 degrees, the gain
  margin figure is the attenuation at 100 GHz, and the bench prints 1e11 as its frequency.

## Loop-gain bench wrote no vectors and exited 0

- Seen: the first loops bench at tt wrote no raw file for the mirror loop, and ngspice still
  exited 0.
- Cause: vb1 and iref_int are ports of the bias cell, so their vectors are xdut.vb1 and
  xdut.iref_int, not xdut.xbias.vb1. ngspice reports "Error during 'write'" and carries on.
- Fix: the bench saves the probe node inside the cell (xdut.xbias.loop_NAME), and it fails on
  any error, failure or transient-start line in the ngspice log and on a missing raw file.

## Power-down operating point on the extracted core

- Seen: with rfcore extracted, the wakeup and floating benches at slow_cold fell back to a
  transient start again, although rshunt was in place (`signoff run signoff/divbalun.toml`).
- Cause: the extracted netlist adds nets that only capacitors and the idle devices touch, and
  the default iteration limits ran out in gmin and source stepping.
- Fix: `itl1=500 itl6=500` beside rshunt in both benches. Both converge at every corner without
  the fallback, and the open-pin current at slow_cold reads 0.00096 uA against 0.00107 uA on the
  schematic.

## Model IM3 with series in the input voltage alone

- Seen: the first model read IIP3 +6.3 dBm at tt, close to the twotone bench's +5.80 dBm, but
  with the pair's terms removed it rose to +8.7 dBm, where the transistors fall to +4.90 dBm with
  the pair off. The model had the pair's effect with the wrong sign.
- Cause: each device's current was a series in its input voltage only. The cascode nodes and the
  outputs swing about as much as the inputs, and the drain terms of MCS, MC1 and MC2 change the
  sign of the third-order sum. The model also read only the lower IM3 product, while the bench
  reads the larger one, which is the upper at tt.
- Fix: two-dimensional DC sweeps of each device (input terminal and drain), both products, and the
  pair swept as a block with Rt. The model now reads +6.23 and +5.02 dBm with and without the
  pair's terms (doc/model.md).

## Fault builds removed each other's PCell files

- Seen: with two planted faults that both rebuild the layout, `signoff run
  signoff/divbalun.toml` failed cc_undersized because its build stopped in the kit's PCell
  library (FileNotFoundError on via_stack_code_pre.py in /tmp).
- Cause: the library writes and deletes its preprocessed modules in the temp folder under fixed
  names, and signoff builds the two faults at once.
- Fix: layout/rfcore.py gives the library a temp folder of its own before importing it. The GDS
  is the same geometry as before (KLayout layout comparison).

## Balance in second order cost IIP3 through MF

- Seen: with MCG in the isolated p-well and RL2 raised for equal branch gain, IIP3 at slow_cold
  fell from +3.98 to +2.72 dBm on the schematic, and to +1.94 dBm once Cc went to 9.4 pF
  (attempts 1 and 2 of doc/balance_attempts.md). IIP3 at slow_cold fell by about 0.65 dB for
  each 6 percent of RL2, with or without the well.
- Cause: MF's gate followed all of outp through the 1 pF Cf, so it swung about seven times the
  input, and its third-order current, returned to rfin, set IIP3. A larger RL2 raises that swing.
- Fix: a smaller Cf forms a divider with the MF gate, and Rf at 203 kohm keeps the divider's
  corner near 20 MHz. At 31 fF (0.67 of outp) the pair then added IM3 (next note), so Cf is
  0.1 pF (0.87). IIP3 at slow_cold is +3.68 dBm on the schematic.

## The pair added IM3 once MF's was gone

- Seen: with Cf at 31 fF, IM3 with the pair running was 6.6 dB above IM3 with en low at tt and
  8.8 dB above at fast_cold (row pair_benefit, attempts 3 and 4 of doc/balance_attempts.md).
- Cause: the pair was sized to cancel the core's third-order term with MF's in it. Without
  most of MF's, the pair's own term dominates. Less pair current (Mar 72 to 144 um) and other Rt
  and Ca values did not bring every corner back above zero.
- Fix: Cf at 0.1 pF, which leaves the pair its share to cancel. The pair's benefit is positive at
  every corner.

## One long Rf in the schematic read better than the drawn bars

- Seen: NF at fast_hot 0.24 dB lower and IIP3 at slow_cold 1.4 dB higher on the schematic than
  with the eight 50 um bars that the layout draws and LVS merges.
- Cause: the kit's rppd puts half its body capacitance at each end, 19 fF for one 400 um device,
  which shunted the MF gate and part of Rf's noise.
- Fix: the cells hold the eight bars as drawn.

## IIP2 held by a quadrature product after the magnitudes matched

- Seen: with the branch products within 4 percent at tt, IIP2 stayed near +23 dBm, and
  rebalancing the magnitudes moved it by tenths of a dB. The outp product lags the outn product
  by 5 to 9 degrees at every corner.
- Cause: the CG branch's second-order current returns through rfin, and the 33 nH choke turns
  it into a 10 MHz voltage that both branches amplify as signal (AC test current at 10 MHz).
  A first check with a lossless 10 MHz trap on rfin in the two-tone transient showed no change,
  because the trap had not built up within the record. It was misleading, and the AC run was
  used instead.
- Fix: none within the macro. The spacing dependence is recorded (doc/iip2_records.md), and
  the stretch rows stay unmet with their figures.

## Cc too large for one MIM and for the MCS gate's antenna ratio

- Seen: an 84 um Cc broke MIM.g (at most 5625 um2 for one MIM), and the review of the change
  found its Metal5 plate at 215 times the MCS gate area against Ant.b's 200.
- Cause: one MIM for the whole 20 times the gate load, with its bottom plate on the gate.
- Fix: two 56 um MIMs (9.4 pF), with their top plates on the MCS gate and the bottom plates on
  rfin, which reaches diffusion through MCG and MF.

## The isolated p-well's junction missing from the extraction

- Seen: Magic extracts MCG's body inside nBuLay as its own net and LVS matches with the bulk on
  rfin, but it extracts no device for the well's junction (about 86 fF from rfin to vdd), and a
  schematic that holds the kit's isolbox fails LVS.
- Cause: the sign-off's extraction and LVS know no isolbox device.
- Fix: cells/divbalun.spice holds the junction outside rfcore, so the schematic and the
  extracted runs both carry it; signoff/pending has the 'tool:' row.

## Parallel runs of one bench in one folder

- Seen: scratch runs of the same bench at five corners in one project copy read each other's
  missing raw files.
- Cause: each `signoff sim` empties its bench's run folder first.
- Fix: one run folder for each worker (design/balance.py gives each corner its own `--out`).

## Gain step under 8 dB at the slow corners

- Seen: with 72 and 42 um switches, each about 60 percent of its Rsh, the step was 7.35 dB at
  slow_hot and 10.34 dB at fast_cold on the schematic (ac bench, low_gain = 1).
- Cause: the switch's on-resistance spreads 0.66 to 1.44 times its tt value over the corners,
  while the rppd loads and shunt resistors track each other.
- Fix: 100 and 60 um switches (about half of Rsh) and shorter resistors, which put the step at
  8.70 to 11.14 dB on the schematic (doc/operating_point.md, section Gain step).

## Gain step off centre on the extracted core

- Seen: the extracted core read a step of 8.38 dB at slow_hot against 8.70 dB on the schematic,
  with the resistors chosen on the schematic (ac bench, extracted).
- Cause: the drawn output rails and switch drains add capacitance at both modes' outputs, and
  the extraction simulates each switch finger by finger.
- Fix: Rsh1 1.1 um and Rsh2 2.0 um long instead of 1.25 and 2.25 um, about 5 percent less Rsh.

## High-gain cost of the off switches above its estimate

- Seen: the lowest high-gain gain at fast_hot fell from 14.91 to 14.32 dB on the extracted core
  (0.58 to 0.72 dB at 2.5 GHz over the corners), against an estimate of about 0.1 dB.
- Cause: the off switch's drain reaches the output through only 18 to 30 ohm of resistor, and
  on-resistance times drain capacitance of an sg13_lv PMOS is fixed, so a switch small enough to
  add 15 fF would be larger than the whole Rsh. The drawn rails and drains add the rest.
- Fix: none within this topology. The cost is recorded (doc/operating_point.md), and every
  locked high-gain row still holds.

## Saves lost at reset

- Seen: the twotone bench's second and third transients saved every node and ran 12 to 14 s
  longer a corner than needed.
- Cause: ngspice 45 drops the save list at `reset`.
- Fix: every deck that runs more than one analysis gives its save list again after each reset.

## Open-reference operating point at slow_cold

- Seen: with the gain-step switches drawn, the floating bench's operating point stopped at
  slow_cold on the extracted core ("Transient op failed, timestep too small").
- Cause: with the iref pin open only the 1 Tohm node shunts set the idle bias nets, and the
  larger extracted core no longer converged from them.
- Fix: 10 Gohm shunts, as the wake-up bench already has. The row reads 0.005 uA at slow_cold and
  1.99 uA at fast_hot against 10 uA.

## Resistor end pads counted as dummy source area

- Seen: shunt end pads grown in Metal1 to hold three rows of Via1 cost 0.13 dB of core gain at
  tt (15.07 to 14.94 dB, extracted).
- Cause: Magic counts the Metal1 of an rppd end pad, and any Metal1 drawn onto it, as source area
  of the shorted dummy on the same net. That dummy's area rose by the added 18 um2.
- Fix: the PCell's own pads with 41 cuts each. This is likely the mechanism behind the excess
  junction area of review finding K3.

## The well ring's vdd feed across the shunt band

- Seen: with the cc_undersized patch applied, LVS reported "the ports outp and vdd are shorted".
- Cause: the Metal2 feed from vdd to MCG's well ring crossed the new shunt band, and the smaller
  Cc moved its column through outp's Metal2 link.
- Fix: the crossing is on Metal4, with an assert that keeps it clear of the vb3 and vb4 lines.

## The vss port beside the rfin strap (TM2.bR)

- Seen: a KLayout check of the committed layout reported 1 marker of TM2.bR at (10.93, 30.2)
  that the sign-off's DRC did not report.
- Cause: the vss port stood 2.1 um from the rfin strap, which holds TM2.b (2.0 um), but both are
  TopMetal2 wider than 5 um side by side over 60.4 um, where TM2.bR asks 5.0 um. The kit's main
  deck checks wide-line spacing of each metal against its own wide part, and on this machine that
  form reports no two separate shapes (none on a two-line test layout either).
- Fix: the port keeps WIDE_SPACE (5.0 um) from the strap and is 13.6 um wide, which raises the vss
  return from 0.275 to 0.289 ohm. layout/wide_space.drc runs the wide-line spacing rules as
  one-layer checks in make test.
