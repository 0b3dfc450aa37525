# divbalun datasheet

divbalun is a wideband inductorless balun-LNA hard macro for the radio of a wireless
microcontroller, on IHP SG13G2 sg13_lv devices at 1.2 V. It takes one single-ended 50 ohm antenna
input from 0.4 to 2.5 GHz and drives the on-chip passive mixer with a balanced differential
signal, with 14.1 dB of gain or more and NF of 4.3 dB or less over corners, and a gain step of
about 10 dB for strong-signal bands. The core is a
common-gate/common-source noise-cancelling balun: the CG device matches the input and its noise
cancels at the differential output, and the CS device sets the noise. The branches are balanced
in gain, not in transconductance: MCS carries 1.8 times MCG's current into a load 0.6 times as
large, which departs from the specification's identical gm and equal rsil loads (section Not
met). MCG sits in an isolated p-well with its body on rfin, so that the two branches'
second-order products nearly cancel at the output. A small positive-feedback device (MF) holds
the match, and a weak-inversion NMOS pair on the outputs cancels part of the core's third-order
term. A cascode mirror biases everything from a 100 uA reference, and a power-down pin turns the
macro off and back on within 0.44 us. In low gain a PMOS switch puts an rppd shunt from each
output to vdd and a second footer switch turns the pair off.

## Figures and their sources

Every figure below names its run. Unless marked otherwise it comes from `signoff run
signoff/divbalun.toml` (`make signoff`) on the committed tree, as CI runs it, which runs each bench at the five locked corners with
rfcore (the RF core, drawn) simulated from its extracted layout (Magic, capacitance only) and the
bias block and power-down switches from the schematic. That is the source called extracted here.
The corners are:

| corner | process | vdd | temperature | passives |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | worst case |
| slow_hot | ss | 1.08 V | 85 C | worst case |
| fast_cold | ff | 1.32 V | -40 C | best case |
| fast_hot | ff | 1.32 V | 85 C | best case |

Gain is the differential output voltage over the voltage at the matched input. IIP3 and IIP2 are
referred to available source power per tone. NF is referred to a 50 ohm source at 290 K. The
simulations carry the gate resistance of the kit's device model with its noise (its own term,
about 0.39 ohm for MCS as instanced). They leave out the poly, contacts and wiring outside that
term. A hand estimate of those (2.6 ohm on the MCS gate, 2.8 ohm on the MCG gate) adds 0.13 dB to
NF at fast_hot in a schematic run (doc/layout.md).

## Pins

| pin | direction | description |
|---|---|---|
| rfin | input | RF input, 50 ohm. DC is held at ground by the off-chip choke, which is also the CG source return |
| outp, outn | output | differential output, DC about vdd - I RL (0.78 V and 0.75 V at tt). The mixer must be AC coupled |
| iref | input | 100 uA sunk from the system reference. The pin stays at or below vdd - 0.34 V at every corner |
| pd | input | power-down, active high, static CMOS level |
| en | input | enable, active high, the complement of pd, static. Low turns the pair's footer off |
| gstep | input | gain step, active high, static. It reaches no device |
| gstep_b | input | the complement of gstep, static. Low selects low gain: it closes the two shunt switches and opens the pair's second footer switch |
| vdd | supply | 1.2 V, 1.08 to 1.32 V |
| vss | ground | substrate and return |

The macro runs for (pd, en) = (0, 1). With pd high every bias line is held at vss, the supply
switch and the reference pass device open, and MF's header opens.

(gstep, gstep_b) = (0, 1) is high gain and (1, 0) low gain. The macro takes its mode from
gstep_b alone, so (1, 1) acts as high gain and (0, 0) as low gain, with the same output DC, gain
and power as the legal state at every corner (supply bench, extracted, and the operating bench's
headroom rows, schematic). In power-down the mode does not matter to the supply current (0.479
uA in high gain and 0.422 uA in low gain at fast_hot), but with gstep_b high the gate of the
pair's second footer switch leaks 59.6 nA from the gstep_b driver at fast_hot (supply bench),
outside the supply and iref pin current, so gstep_b is best held low in power-down.

## Gain modes

| mode | (gstep, gstep_b) | load | pair | gain at 1 GHz, tt (ac bench) | step over corners |
|---|---|---|---|---|---|
| high gain | (0, 1) | RL1 102 ohm, RL2 172 ohm | on | 17.53 dB | |
| low gain | (1, 0) | RL in parallel with Rsh, 41 ohm on outn and 68 ohm on outp at tt | off | 7.90 dB | 8.68 (slow_hot) to 10.42 dB (fast_cold) |

Each Rsh is an rppd resistor (27 and 45 ohm) in series with its PMOS switch (150 and 90 um, about
a third of Rsh at tt). The input side does not change, so the match moves only through MF's term,
which falls with the outp swing and improves S11. In low gain the outputs sit about 0.3 V higher
(1.08 and 1.07 V at tt), which gives the two-tone peak its headroom. A change of mode settles
within 1 dB in 4.2 ns or less (wakeup bench). The pins are static, and a change of mode is not
meant to happen during reception.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| reference current | 100 uA into iref, from a PMOS mirror on vdd (the bench's reference) |
| source | 50 ohm, 0.4 to 2.5 GHz |
| RF choke (off chip) | 33 nH, Q = 40 at 1 GHz, self-resonance 3.5 GHz (0402 wire-wound) |
| load | an sg13_lv passive switch quad, AC coupled (about 1 pF each side), held in one phase; each IF node with 100 fF and 20 kohm to vss (subcircuit mixer of benches/fixture.spice) |
| pad | the kit's ESD diodes and 100 fF on rfin |

## Results

| row | condition | limit | tt | worst (corner) | run | source |
|---|---|---|---|---|---|---|
| differential gain | lowest, 0.4 to 2.5 GHz | >= 13 dB | 14.82 dB | 14.10 dB (fast_hot) | ac | extracted |
| S11 | highest, 0.4 to 2.5 GHz | <= -8 dB | -8.85 dB | -8.71 dB (fast_cold) | ac | extracted |
| NF | highest, 0.4 to 2.5 GHz | <= 5 dB | 3.55 dB | 4.27 dB (fast_hot) | noise | extracted |
| IIP3 | 1.00 and 1.01 GHz, -30 dBm per tone | >= -9 dBm | +8.04 dBm | +4.88 dBm (slow_hot) | twotone | extracted |
| CMDR | highest over band, 16 mismatch seeds at tt | <= -22 dB | -30.92 dB (worst seed) | | ac | extracted |
| wake-up | within 1 dB of final amplitude after pd falls | <= 2 us | 0.339 us | 0.436 us (slow_cold) | wakeup | extracted |
| active power | with the bench reference | <= 10 mW at tt | 9.14 mW | | supply | extracted |
| power-down current (stretch) | supply and iref pin | <= 1 uA at fast_hot | | 0.479 uA (fast_hot) | supply | extracted |
| IIP2 (stretch) | 1.00 and 1.01 GHz, 33 nH choke, 16 mismatch samples at tt | >= +25 dBm | +22.15 dBm (no mismatch) | +21.42 dBm (sample 7), unmet | model | model |
| 1 GHz gain in transient | whole circuit, bias from iref | >= 13 dB | 17.53 dB | 16.42 dB (fast_hot) | twotone | extracted |
| stability mu | 10 MHz to 20 GHz | >= 1 | 1.140 | 1.127 (slow_cold) | stability | extracted |
| model against transistors | gain at 1 GHz | <= 0.5 dB | 0.009 dB | 0.010 dB (slow_cold) | model | model and extracted |
| drawn core gain | signoff/rfcore.toml, core bench | >= 13 dB | 14.82 dB | 14.10 dB (fast_hot) | core | extracted |

Every row above is in high gain, with the gain-step switches present and off. Their drain
capacitance reaches the outputs through 27 and 45 ohm, so they cost 0.80 to 0.98 dB of gain and
0.03 to 0.05 dB of NF at 2.5 GHz over the corners against the core before the gain step
(doc/operating_point.md, section Gain step).

Low gain, (gstep, gstep_b) = (1, 0), project rows of the same run:

| row | condition | limit | tt | worst (corner) | run | source |
|---|---|---|---|---|---|---|
| gain step | high less low gain at 1 GHz | 8 to 12 dB | 9.64 dB | 8.68 dB (slow_hot), 10.42 dB (fast_cold) | ac | extracted |
| low-gain gain | lowest, 0.4 to 2.5 GHz | none | 7.52 dB | 5.94 dB (fast_hot) | ac | extracted |
| low-gain S11 | highest, 0.4 to 2.5 GHz | <= -8 dB | -9.88 dB | -9.71 dB (fast_cold) | ac | extracted |
| low-gain NF | highest, 0.4 to 2.5 GHz | <= 8 dB | 5.77 dB | 6.83 dB (fast_hot) | noise | extracted |
| low-gain IIP3 | 1.00 and 1.01 GHz, -20 dBm per tone | >= +5 dBm | +8.28 dBm | +7.16 dBm (slow_cold) | twotone_low | extracted |
| low-gain IIP3 levels | -30 against -20 dBm per tone | <= 1 dB | 0.28 dB | 0.30 dB (fast_hot) | twotone_low | extracted |
| low-gain CMDR | highest over band, 16 mismatch seeds at tt | <= -22 dB | -32.88 dB (worst seed) | | ac | extracted |
| low-gain headroom at the two-tone peak | -20 dBm per tone, smallest VDS - VDsat | >= 0 mV | 57.6 mV | 52.8 mV (slow_cold) | headroom_peak | schematic |
| mode change | within 1 dB of the new final amplitude, the worse way | <= 1 us | 0.0035 us | 0.0042 us (slow_cold) | wakeup | extracted |
| low-gain power | above high gain at the same corner | <= 5 percent | +0.54 percent | +0.93 percent (slow_hot) | supply | extracted |
| low-gain power | with the bench reference | <= 10 mW at tt | 9.19 mW | | supply | extracted |
| power-down current with gstep high (stretch) | supply and iref pin | <= 1 uA | | 0.422 uA (fast_hot) | supply | extracted |

Project rows of the same run in high gain:

| row | limit | worst (corner) | source |
|---|---|---|---|
| gain over 16 mismatch seeds at fast_cold | >= 13 dB | 14.49 dB (seed 7) | extracted |
| CMDR without mismatch | <= -30 dB | -30.98 dB (slow_cold) | extracted |
| stability mu, 10 MHz to 100 GHz | >= 1 | 1.022 (slow_cold) | extracted |
| IIP3 at -30 and -20 dBm per tone within 1 dB | <= 1 dB | 2.67 dB (slow_cold), unmet | extracted |
| IM3 benefit of the pair | >= 0 dB | 1.84 dB (fast_cold) | extracted |
| IIP2 on the transistors (stretch), f2 - f1 at 10 MHz, 33 nH choke | >= +25 dBm | +21.31 dBm (slow_hot), unmet | extracted |
| iref pin compliance | >= 0.25 V | 0.341 V (slow_cold) | extracted |
| footer drop, footer and gain-step switch in series | <= 1 mV | 0.414 mV (slow_hot) | extracted |
| supply current with iref open | <= 10 uA | 1.99 uA (fast_hot) | extracted |
| MCS source to the vss port | <= 0.5 ohm | 0.289 ohm | drawing, worst-case sheet and via resistance |
| vdd port to RL1, RL2, Msw1 and Msw2 | <= 1 ohm | 0.322, 0.287, 0.513 and 0.459 ohm | drawing, worst-case sheet and via resistance |

The simulated netlist holds none of the return resistance, because the extraction is
capacitance only (doc/layout.md).

Every IIP2 figure here is the product at f2 - f1 = 10 MHz with the fixture's 33 nH choke (Q = 40
at 1 GHz). IIP2 falls at wider spacing, because the choke's reactance grows (+15.61 dBm at 30 MHz and
+7.69 dBm at 100 MHz at tt), and the f1 + f2 product gives +7.8 dBm at every spacing
(doc/iip2_records.md, made before the gain step and not rerun).

From `signoff run signoff/operating.toml` in the same CI run (schematic): VDS - VDsat at least 66.8 mV for every RF
and bias device at DC (fast_cold), the pair at 0.864 of its own peak gm/ID or more (slow_cold),
and the three bias loops with 93.5 deg of phase margin and 21.7 dB of gain margin or more. The
DC headroom holds 66.8 mV or more in low gain and in both states that are not legal. From
`signoff run signoff/rfcore.toml`: DRC clean, LVS match, 886.2 fF of extracted wiring and an area
of 30429 um2 for rfcore (205.2 by 148.3 um). The bias block and the power-down switches are not
drawn.

## Curves

From the same sign-off run (doc/plot_curves.py, `make curves`):

![gain](curves/gain.png)

![S11](curves/s11.png)

![NF](curves/nf.png)

![gain in low gain](curves/gain_low.png)

![S11 in low gain](curves/s11_low.png)

![NF in low gain](curves/nf_low.png)

![two-tone spectrum at tt](curves/twotone.png)

![wake-up](curves/wakeup.png)

![rfcore layout](rfcore_layout.png)

In high gain at -30 dBm per tone the upper IM3 product (2 f2 - f1) lies 6.8 dB above the lower
one at tt, 3.4 dB at slow_cold, 4.8 dB at slow_hot and 8.1 dB at fast_hot, and the two are equal
within 0.2 dB at fast_cold. The second-order terms at f2 - f1 and at 2 f1 add in one product and
partly cancel in the other (doc/model.md). In low gain, with the pair off, the two products are
equal within 0.6 dB at every corner (FFT of the twotone and twotone_low records of the run).

## Model

The Python model (model/, doc/model.md) evaluates the reference's eqs. 1, 3, 4 and 5 to 9 on the
drawn core, with each element's admittance and current series taken from block benches at the
macro's own operating point. Its figures per corner, from the model bench of the sign-off run:

| corner | transistor gain at 1 GHz | model gain | error | model IIP3 | transistor IIP3 | model NF at 1 GHz | model IIP2 |
|---|---|---|---|---|---|---|---|
| tt | 17.53 dB | 17.52 dB | 0.009 dB | +8.61 dBm | +8.04 dBm | 3.06 dB | +22.15 dBm |
| slow_cold | 18.58 dB | 18.57 dB | 0.010 dB | +6.94 dBm | +5.77 dBm | 2.38 dB | +21.49 dBm |
| slow_hot | 17.49 dB | 17.48 dB | 0.009 dB | +5.03 dBm | +4.88 dBm | 3.41 dB | +21.67 dBm |
| fast_cold | 17.43 dB | 17.42 dB | 0.008 dB | +8.57 dBm | +7.90 dBm | 2.62 dB | +22.92 dBm |
| fast_hot | 16.42 dB | 16.41 dB | 0.007 dB | +10.90 dBm | +10.49 dBm | 3.70 dB | +22.73 dBm |

The model covers high gain only, with the gain-step pins held at AC ground. Its IIP3 is 0.15 to
1.17 dB above the transistors'. Its gain agreement holds by construction, because it stamps every
extracted element at its measured admittance. The records of doc/model_records.md were last made
on release one's core and were not rerun.

## The pair

In high gain the weak-inversion pair lowers IM3 at -30 dBm per tone by 3.42 dB at tt, 3.72 dB at
slow_cold, 2.16 dB at slow_hot, 1.84 dB at fast_cold and 4.30 dB at fast_hot (row pair_benefit,
twotone bench, IM3 with en low less IM3 with the pair running, extracted). It draws about 56 uA
in all. With en low the footer opens and the pair is off, which the bench uses for the
comparison. Its bias tracks process and temperature through the replica Mar in the bias block.
The pair cancels part of MF's third-order term, so MF's gate is driven through a 0.1 pF Cf
rather than a smaller one (doc/operating_point.md). In low gain outp swings about three times
less, MF's third-order current falls, and the pair would add 2 to 3.4 dB of IM3, so a second
footer switch on gstep_b (Mgs, in series with the footer) turns it off
(doc/lowgain_iip3_attempts.md).

## Power-down and wake-up

With pd high the macro draws 0.479 uA from the supply and the reference pin at fast_hot, 85 C, in
high gain and 0.422 uA in low gain (stretch rows, supply bench). The control pins add gate
current from their drivers, most of it into Mgs while gstep_b is high (59.6 nA at fast_hot). After
pd falls the differential output is within 1 dB of its final amplitude after 0.339 us at tt and
0.436 us at slow_cold, the slowest corner (wakeup bench, a 0.5 GHz tone, final amplitude from a
settled run at the same corner). With the iref pin left open and the macro enabled, it stays off
and draws 1.99 uA at most (fast_hot).

## Not met

- IIP2 is +21.42 to +22.87 dBm in the model over 16 mismatch samples at tt and +21.31 dBm on the
  transistors at slow_hot (stretch rows, +25 dBm), up from +15 dBm in release one. MCG sits in an
  isolated p-well and the branches' products agree within 5 to 13 percent, but the CG branch's
  product returns through the 33 nH choke, and the 10 MHz voltage that it builds on rfin is
  amplified as signal. Five recorded attempts are in doc/balance_attempts.md.
- In high gain, IIP3 at -30 and -20 dBm per tone differ by 2.67 dB at slow_cold, 2.62 dB at
  slow_hot, 1.85 dB at fast_hot and 1.31 dB at tt (project row iip3_levels, limit 1 dB). At
  1.08 V the -20 dBm two-tone peak takes MC1 out of saturation (operating row headroom_peak,
  -120.5 mV at slow_hot on the schematic). The recorded attempts are in doc/operating_point.md.
  The locked IIP3 row, at -30 dBm, has 13.9 dB of margin, and low gain holds both strong-signal
  rows at every corner.
- The branches depart from the specification's identical gm and equal rsil loads. MCS carries
  1.8 times MCG's current into RL1 (102 ohm) against RL2 (172 ohm). With equal rsil loads, the
  mirror holding the current misses gain, NF and S11, and a current that follows the rsil loads
  misses S11 at fast_cold. A third attempt with that current law clamped at the reference and a
  2.5 um MF holds the floors on the schematic with 0.1 dB of S11 room, but it has not been drawn
  or run on the extracted core (doc/specified_branches.md).
- S11 on the extracted core is -8.71 dB at fast_cold. It meets the -8 dB limit with 0.71 dB left.
- The drawn core's lowest gain is 0.99 to 1.37 dB below the schematic's over the corners
  (`signoff sim signoff/divbalun.toml ac --samples 0 --schematic` at each corner against the
  sign-off run), above the plan's 1 dB budget for the drawing at four corners. The locked gain
  row keeps 1.10 dB of margin.

## Integration

- rfin needs the off-chip choke to ground for the CG device's DC current (2.4 mA at tt). Its
  series resistance and self-resonance enter the match at the band edges, and its reactance at
  the tone spacing sets IIP2.
- outp and outn sit at about 0.78 and 0.75 V at tt and must be AC coupled to the mixer.
- The gain figures hold for the IF termination of the operating conditions. A larger
  capacitance on the IF nodes loads outp and outn through the closed switches and lowers the
  gain.
- The reference must sink 100 uA with at least 0.25 V of compliance below vdd.
- pd, en, gstep and gstep_b are static. There is no logic in the macro. Drive gstep_b from a
  CMOS level: it selects the mode, and gstep reaches no device.
- In low gain the outputs sit about 0.3 V higher (1.08 and 1.07 V at tt), which the mixer's
  coupling capacitors take up within about 10 ns of a mode change.
