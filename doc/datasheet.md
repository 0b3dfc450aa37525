# divbalun datasheet

divbalun is a wideband inductorless balun-LNA hard macro for the radio of a wireless
microcontroller, on IHP SG13G2 sg13_lv devices at 1.2 V. It takes one single-ended 50 ohm antenna
input from 0.4 to 2.5 GHz and drives the on-chip passive mixer with a balanced differential
signal, with 14.9 dB of gain or more and NF of 4.3 dB or less over corners. The core is a
common-gate/common-source noise-cancelling balun: the CG device matches the input and its noise
cancels at the differential output, and the CS device sets the noise. The branches are balanced
in gain, not in transconductance: MCS carries 1.8 times MCG's current into a load 0.6 times as
large, which departs from the specification's identical gm and equal rsil loads (section Not
met). MCG sits in an isolated p-well with its body on rfin, so that the two branches'
second-order products nearly cancel at the output. A small positive-feedback device (MF) holds
the match, and a weak-inversion NMOS pair on the outputs cancels part of the core's third-order
term. A cascode mirror biases everything from a 100 uA reference, and a power-down pin turns the
macro off and back on within 0.44 us.

## Figures and their sources

Every figure below names its run. Unless marked otherwise it comes from `signoff run
signoff/divbalun.toml` (`make signoff`), which runs each bench at the five locked corners with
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
| vdd | supply | 1.2 V, 1.08 to 1.32 V |
| vss | ground | substrate and return |

The macro runs for (pd, en) = (0, 1). With pd high every bias line is held at vss, the supply
switch and the reference pass device open, and MF's header opens.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| reference current | 100 uA into iref, from a PMOS mirror on vdd (the bench's reference) |
| source | 50 ohm, 0.4 to 2.5 GHz |
| RF choke (off chip) | 33 nH, Q = 40 at 1 GHz, self-resonance 3.5 GHz (0402 wire-wound) |
| load | an sg13_lv passive switch quad, AC coupled (about 1 pF each side), held in one phase |
| pad | the kit's ESD diodes and 100 fF on rfin |

## Results

| row | condition | limit | tt | worst (corner) | run | source |
|---|---|---|---|---|---|---|
| differential gain | lowest, 0.4 to 2.5 GHz | >= 13 dB | 15.72 dB | 14.91 dB (fast_hot) | ac | extracted |
| S11 | highest, 0.4 to 2.5 GHz | <= -8 dB | -8.90 dB | -8.80 dB (fast_cold) | ac | extracted |
| NF | highest, 0.4 to 2.5 GHz | <= 5 dB | 3.54 dB | 4.26 dB (fast_hot) | noise | extracted |
| IIP3 | 1.00 and 1.01 GHz, -30 dBm per tone | >= -9 dBm | +7.23 dBm | +4.31 dBm (slow_hot) | twotone | extracted |
| CMDR | highest over band, 16 mismatch seeds at tt | <= -22 dB | -32.23 dB (worst seed) | | ac | extracted |
| wake-up | within 1 dB of final amplitude after pd falls | <= 2 us | 0.338 us | 0.435 us (slow_cold) | wakeup | extracted |
| active power | with the bench reference | <= 10 mW at tt | 9.14 mW | | supply | extracted |
| power-down current (stretch) | supply and iref pin | <= 1 uA at fast_hot | | 0.479 uA (fast_hot) | supply | extracted |
| IIP2 (stretch) | 1.00 and 1.01 GHz, 33 nH choke, 16 mismatch samples at tt | >= +25 dBm | +22.29 dBm (no mismatch) | +21.74 dBm (sample 13), unmet | model | model |
| 1 GHz gain in transient | whole circuit, bias from iref | >= 13 dB | 17.78 dB | 16.63 dB (fast_hot) | twotone | extracted |
| stability mu | 10 MHz to 20 GHz | >= 1 | 1.147 | 1.123 (slow_cold) | stability | extracted |
| model against transistors | gain at 1 GHz | <= 0.5 dB | 0.010 dB | 0.012 dB (slow_cold) | model | model and extracted |
| drawn core gain | signoff/rfcore.toml, core bench | >= 13 dB | 15.72 dB | 14.91 dB (fast_hot) | core | extracted |

Project rows of the same run:

| row | limit | worst (corner) | source |
|---|---|---|---|
| gain over 16 mismatch seeds at fast_cold | >= 13 dB | 15.57 dB (seed 8) | extracted |
| CMDR without mismatch | <= -30 dB | -32.74 dB (slow_cold) | extracted |
| stability mu, 10 MHz to 100 GHz | >= 1 | 1.009 (slow_cold) | extracted |
| IIP3 at -30 and -20 dBm per tone within 1 dB | <= 1 dB | 2.64 dB (slow_hot), unmet | extracted |
| IM3 benefit of the pair | >= 0 dB | 1.03 dB (fast_cold) | extracted |
| IIP2 on the transistors (stretch), f2 - f1 at 10 MHz, 33 nH choke | >= +25 dBm | +21.39 dBm (slow_hot), unmet | extracted |
| iref pin compliance | >= 0.25 V | 0.341 V (slow_cold) | extracted |
| footer drop | <= 1 mV | 0.144 mV (slow_hot) | extracted |
| supply current with iref open | <= 10 uA | 2.00 uA (fast_hot) | extracted |

Every IIP2 figure here is the product at f2 - f1 = 10 MHz with the fixture's 33 nH choke (Q = 40
at 1 GHz). IIP2 falls at wider spacing, because the choke's reactance grows (+15.61 dBm at 30 MHz and
+7.69 dBm at 100 MHz at tt), and the f1 + f2 product gives +7.8 dBm at every spacing
(doc/iip2_records.md).

From `signoff run signoff/operating.toml` (schematic): VDS - VDsat at least 66.8 mV for every RF
and bias device at DC (fast_cold), the pair at 0.864 of its own peak gm/ID or more (slow_cold),
and the three bias loops with 93.5 deg of phase margin and 21.7 dB of gain margin or more. From
`signoff run signoff/rfcore.toml`: DRC clean, LVS match, 558 fF of extracted wiring and an area of
21252 um2 for rfcore. The bias block and the power-down switches are not drawn.

## Curves

From the same sign-off run (doc/plot_curves.py, `make curves`):

![gain](curves/gain.png)

![S11](curves/s11.png)

![NF](curves/nf.png)

![two-tone spectrum at tt](curves/twotone.png)

![wake-up](curves/wakeup.png)

![rfcore layout](rfcore_layout.png)

The upper IM3 product (2 f2 - f1) lies 15 dB above the lower one at tt. The model shows the same
asymmetry: the second-order terms at f2 - f1 and at 2 f1 add in one product and partly cancel in
the other (doc/model.md).

## Model

The Python model (model/, doc/model.md) evaluates the reference's eqs. 1, 3, 4 and 5 to 9 on the
drawn core, with each element's admittance and current series taken from block benches at the
macro's own operating point. Its figures per corner, from the model bench of the sign-off run:

| corner | transistor gain at 1 GHz | model gain | error | model IIP3 | transistor IIP3 | model NF at 1 GHz | model IIP2 |
|---|---|---|---|---|---|---|---|
| tt | 17.78 dB | 17.77 dB | 0.010 dB | +8.09 dBm | +7.23 dBm | 3.05 dB | +22.29 dBm |
| slow_cold | 18.88 dB | 18.87 dB | 0.012 dB | +6.17 dBm | +4.87 dBm | 2.37 dB | +21.55 dBm |
| slow_hot | 17.80 dB | 17.79 dB | 0.010 dB | +4.60 dBm | +4.31 dBm | 3.39 dB | +21.80 dBm |
| fast_cold | 17.63 dB | 17.62 dB | 0.008 dB | +8.85 dBm | +7.17 dBm | 2.60 dB | +23.07 dBm |
| fast_hot | 16.63 dB | 16.62 dB | 0.008 dB | +10.44 dBm | +9.67 dBm | 3.69 dB | +22.93 dBm |

The model's IIP3 is 0.3 to 1.7 dB above the transistors'. Its gain agreement holds by
construction, because it stamps every extracted element at its measured admittance. The records
of doc/model_records.md were last made on release one's core and were not rerun.

## The pair

The weak-inversion pair lowers IM3 at -30 dBm per tone by 2.53 dB at tt, 2.68 dB at slow_cold,
1.91 dB at slow_hot, 1.03 dB at fast_cold and 3.38 dB at fast_hot (row pair_benefit, twotone
bench, IM3 with en low less IM3 with the pair running, extracted). It draws about 56 uA in all.
With en low the footer opens and the pair is off, which the bench uses for the comparison. Its
bias tracks process and temperature through the replica Mar in the bias block. The pair cancels
part of MF's third-order term, so MF's gate is driven through a 0.1 pF Cf rather than a smaller
one (doc/operating_point.md).

## Power-down and wake-up

With pd high the macro draws 0.479 uA from the supply and the reference pin at fast_hot, 85 C
(stretch row, supply bench). After pd falls the differential output is within 1 dB of its final
amplitude after 0.338 us at tt and 0.435 us at slow_cold, the slowest corner (wakeup bench, a
0.5 GHz tone, final amplitude from a settled run at the same corner). With the iref pin left
open and the macro enabled, it stays off and draws 2.00 uA at most (fast_hot).

## Not met

- IIP2 is +21.74 to +23.27 dBm in the model over 16 mismatch samples at tt and +21.39 dBm on the
  transistors at slow_hot (stretch rows, +25 dBm), up from +15 dBm in release one. MCG sits in an
  isolated p-well and the branches' products agree within 3 to 13 percent, but the CG branch's
  product returns through the 33 nH choke, and the 10 MHz voltage that it builds on rfin is
  amplified as signal. Five recorded attempts are in doc/balance_attempts.md.
- IIP3 at -30 and -20 dBm per tone differ by 2.64 dB at slow_hot, 2.46 dB at slow_cold, 1.57 dB
  at fast_hot and 1.07 dB at tt (project row iip3_levels, limit 1 dB). At 1.08 V the -20 dBm
  two-tone peak takes MC1 out of saturation (operating row headroom_peak, -124.5 mV at slow_hot on
  the schematic). The recorded attempts are in doc/operating_point.md. The locked IIP3 row, at
  -30 dBm, has 13 dB of margin.
- The branches depart from the specification's identical gm and equal rsil loads. MCS carries
  1.8 times MCG's current into RL1 (102 ohm) against RL2 (172 ohm). With equal rsil loads, the
  mirror holding the current misses gain, NF and S11, and a current that follows the rsil loads
  misses S11 at fast_cold. A third attempt with that current law clamped at the reference and a
  2.5 um MF holds the floors on the schematic with 0.1 dB of S11 room, but it has not been drawn
  or run on the extracted core (doc/specified_branches.md).
- S11 on the extracted core is -8.80 dB at fast_cold. It meets the -8 dB limit with 0.8 dB left.

## Integration

- rfin needs the off-chip choke to ground for the CG device's DC current (2.4 mA at tt). Its
  series resistance and self-resonance enter the match at the band edges, and its reactance at
  the tone spacing sets IIP2.
- outp and outn sit at about 0.78 and 0.75 V at tt and must be AC coupled to the mixer.
- The reference must sink 100 uA with at least 0.25 V of compliance below vdd.
- pd and en are static. There is no logic in the macro.
