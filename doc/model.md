# Model

The model in model/ evaluates the equations of "A Linear Wideband CMOS Balun-LNA With Balanced
Loads" (Section II: eq. 1 for the match, eq. 3 for the gain, eq. 4 for the noise factor, eqs. 5 to
9 for the third-order term) on the circuit as drawn. The reference's forms assume ideal devices,
equal branches and the pair's drains on the opposite outputs. With our devices' own gm, gds and
loads they give 19.16 dB of gain at tt against 17.15 dB on the transistors, 2.10 dB of NF against
3.43 dB and a matched source of 39 ohm, so the model keeps the reference's equations for
comparison (model/equations.py, section THE REFERENCE'S EQUATIONS) and extends them as below.

## What it holds

Every element of the extracted rfcore enters as its admittance at the macro's own operating point,
Y = G + jwC, taken at 1 GHz from a block bench. The elements are joined by their nets, so the
model has a node for each net of the drawn core. On top of the elements it holds:

- the extracted wiring capacitors of rfcore and the wire-load estimates of the top level;
- the RF input's choke and pad, the mixer load, and the vb1 and vb2 lines of the bias block as
  admittance tables from 1 MHz to 10 GHz;
- the drain noise (PSP's sid) of MCG, MCS, MC1, MC2, MF, Ma1 and Ma2, the thermal noise of every
  passive element and table from the real part of its admittance, and the source at 290 K;
- a series of each main, cascode and feedback device's drain current about the bias in two
  terminal voltages (its input terminal and its drain, MF's source), fitted up to the third order
  from two-dimensional DC sweeps of +-40 mV;
- the pair's differential and common currents as series in its differential and common gate
  voltages, from sweeps of the pair with Rt, so that the src node's own response is included.

This covers the terms that the plan lists for the gain: the Cc divider and gmb, the MCG gate
held by Cb1 and the vb1 line, the cascodes' input admittance, the degenerated pair, the output
pole with the mixer load, and the choke. At tt the MCG gate follows 8.1 percent of v(rfin), which
costs 0.31 dB, and the cascodes' finite input admittance (18 ohm for MC1, 31 ohm for MC2) costs
0.88 dB (slow_hot: 7.4 percent and 0.28 dB, 0.86 dB).

Held at AC ground: vss, vdd, vb3 and vb4 (MF's and the pair's gates are fed through 20 kohm),
fbd (the header in triode and 5 fF), tail (the 300 um footer beside Rt of 600 ohm), and gstep and
gstep_b, static pins that reach only the gates of the gain-step switches, whose drain-gate
capacitances on outp and outn meet on gstep_b in opposite phase. The bias
lines' noise is taken from the real part of their tables, which is only an estimate for an active
network, and any negative part is left out.

## Intermodulation

The second- and third-order currents of the device series are injected into the same linear
network (the method of nonlinear currents), at f2 - f1 and 2 f1 for the second order and at
2 f1 - f2 and 2 f2 - f1 for the third. The network carries the frequency dependence and the
cascode node swing that eqs. (7) and (8) write out. IIP3 is taken from the larger IM3 product,
as the two-tone bench reads it, and IIP2 from the product at f2 - f1 (10 MHz), where the choke
holds rfin.

The drain terms matter. A first version with series in the input voltage alone gave +6.3 dBm at
tt, close to the transistors only by chance: with the pair's terms removed it rose to +8.7 dBm,
where the transistors fall to +4.90 dBm with the pair off. The two-variable series give +6.23 dBm
with the pair and +5.02 dBm with its terms removed, against +5.80 and +4.90 dBm on the
transistors (twotone bench at tt, extracted). They also give the lower product 6.1 dB below the
upper one, as the transistor spectrum shows (15 dB): at the lower product the terms through
f2 - f1 and 2 f1 partly cancel.

On a check with MCS and MC1 alone (a 102 ohm load, two tones at 1.00 and 1.01 GHz at -40 dBm),
the model read IIP3 +6.25 dBm at the lower product. A transient two-tone with ngspice's default
reltol of 1e-3 read +3.7 dBm, and one with reltol 1e-5, gear and half the step read +5.96 dBm
(lower) and +6.32 dBm (upper): at -90 dBc the product sits near the numerical floor of a loose
transient. The sign-off twotone bench at tt with reltol 1e-5 in place of its 1e-4 reads the same
figures on the extracted core (+5.798 against +5.797 dBm, both products within 0.1 dB), so its
IIP3 rows stand.

## IIP2 and the branches (design review P6)

The single-ended second-order outputs at f2 - f1 are large and cancel in vod. At tt the CG branch
puts 1.36 times the CS branch's product on its output (slow_hot 1.44): the CG device is driven at
its source, so its body effect enters the second-order term squared, and the CS device sees its
input through the Cc divider. The residual gives IIP2 of +15.5 dBm at tt without mismatch. The
specification's +25 dBm (a stretch row) needs the two products within about 12 percent of each
other, which would take a change of the CG or CS device's g2 over gm of about 25 percent at the
same gm, and with it the branch currents and the match. It is not met. Under mismatch the model's
devices stay nominal and each sample enters through its branch gains, the outputs of the same
macro with and without mismatch at 1 GHz, which scale each branch's fundamental and
second-order product alike.

On the transistors the twotone bench reads IIP2 +14.49 dBm at tt with a product ratio of 1.39
(slow_hot 1.48), about 1 dB below the model. Over 16 mismatch samples at tt the transistors read
up to 1.6 dB below the model sample by sample, 0.9 dB in the median (doc/iip2_records.md). The model keeps every
device nominal, so it cannot follow the spread of g2 over gm between the branches.

## Agreement

`signoff run signoff/divbalun.toml` runs the model bench at every corner (row model_gain, limit
0.5 dB). The bench runs the macro (operating point and 1 GHz), then the element benches, the pair
sweeps and the port and line tables, writes parameters.json and figures.json in its run folder
and prints the figures. The table is from `signoff sim signoff/divbalun.toml model --corner
tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0` on the extracted core, and the transistor
IIP3 from the twotone bench of the sign-off run.

| corner | transistor gain | model gain | error | eq. 3 gain | model NF at 1 GHz | model IIP3 | transistor IIP3 |
|---|---|---|---|---|---|---|---|
| tt | 17.15 dB | 17.14 dB | 0.008 dB | 19.16 dB | 3.47 dB | +6.23 dBm | +5.80 dBm |
| slow_cold | 18.26 dB | 18.26 dB | 0.009 dB | | 2.73 dB | +4.78 dBm | +4.26 dBm |
| slow_hot | 17.24 dB | 17.23 dB | 0.008 dB | | 3.82 dB | +4.52 dBm | +4.38 dBm |
| fast_cold | 16.92 dB | 16.92 dB | 0.007 dB | | 3.01 dB | +6.55 dBm | +5.82 dBm |
| fast_hot | 15.97 dB | 15.96 dB | 0.007 dB | | 4.16 dB | +8.07 dBm | +7.55 dBm |

The model's IIP3 reads 0.14 to 0.73 dB above the transistors' at every corner, so its records
over the band are optimistic by about that much. The gain agrees to 0.01 dB because the model holds every element at its measured admittance. The
comparison therefore checks that the block benches and the network account for every element,
wire and port of the macro, and it fails when one is lost. At tt the model's NF is 3.72, 3.47
and 3.84 dB at 0.4, 1.0 and 2.5 GHz against 3.77, 3.43 and 3.80 dB from the noise bench, and its
S11 at 2.5 GHz is -9.15 dB against -9.17 dB from the ac bench.

Records beyond CI (IIP3 and NF over the band at every corner, NF over temperature, IIP2 over 64
mismatch samples) are made by `make model-records` and kept in doc/model_records.md.

## On the balanced core

The figures above were made on release one's core. On the balanced core (MCG in the isolated
p-well, the larger Cc, Cf 0.1 pF), the sign-off run gives model_gain at most 0.012 dB
(slow_cold), model IIP3 0.3 to 1.7 dB above the transistors' and model IIP2 +21.74 to +23.27 dBm
over the 16 mismatch samples at tt, +22.29 dBm without mismatch (datasheet, section Model). The
model decks now give every node 1 Tohm to ground, because the extracted bodies of the eight Rf
and Rd bars made one mismatch sample's operating point singular.
