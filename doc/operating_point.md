# Operating point

The first cut had to settle one tension. Noise wants a large RL, because the outp load noise that
MF returns to the input costs about RS/RL in noise factor. Headroom wants a small RL, because at
slow_hot its rsil loads were 1.35 times nominal while the mirror holds the current. We swept RL,
branch current, MF current, cascode width and main VDS at tt, slow_hot and fast_hot for NF, S11
and headroom together, then swept the MF width on the whole circuit at every corner. All figures
here are from the schematic.

## Runs

- `make sweep` runs design/opsweep.py and writes doc/operating_point_sweep.md, last run on the
  first-cut cells with rsil loads. Its first table
  uses the core with a stand-in bias (ideal currents into one-finger replicas), so it shows the
  trends of each knob with the branch currents held. Its second table is the whole circuit,
  through `signoff sim` on the ac and noise benches, with MF and its dummy resized.
- The figures of the chosen point at every corner come from `signoff sim signoff/divbalun.toml
  BENCH --corner CORNER` for each bench and corner, on the cells as committed.
- `make crossings` runs the short benches at the two crossings (doc/crossings.md).

## Corners with room for the layout

The first cut met every row on the schematic with almost no room left for the drawn core: NF
4.94 dB at fast_hot and gain 14.14 dB at fast_cold. The drawn core is budgeted 0.3 dB of NF and
1 dB of gain, so the schematic has to reach NF 4.7 dB and gain 14.5 dB at every corner, with S11
at most -9 dB and power at most 9.5 mW at tt. Each lever below was run at all five corners before
it was chosen, because a lever that helps one corner can cost another.

Every row of the table comes from `signoff sim signoff/divbalun.toml BENCH --corner CORNER`
(ac with `--samples 0`, noise, supply) and `signoff sim signoff/operating.toml operating --corner
CORNER`, at each corner, on a copy of the cells with the change applied. The worst corner is in
parentheses. Schematic figures with estimated wire loads.

| attempt | change | gain min | NF max | S11 max | power tt | result |
|---|---|---|---|---|---|---|
| first cut | | 14.14 (fast_cold) | 4.94 (fast_hot) | -10.25 (slow_cold) | 8.11 | misses gain and NF |
| 1 | Cb1 2 to 5 pF, a stiffer MCG gate | 14.33 (fast_cold) | 4.84 (fast_hot) | -9.94 (fast_cold) | 8.11 | misses gain and NF, CMDR -34 dB |
| 2 | CS branch 1.3 times wider at the same I RL (MCS and MC1 260 um, RL1 / 1.3, Cc 3.8 pF) | 14.26 (fast_cold) | 4.51 (fast_hot) | -9.70 (slow_cold) | 9.30 | misses gain |
| 2b | 2 with Cb1 5 pF | 14.44 (fast_cold) | 4.40 (fast_hot) | -9.45 (fast_cold) | 9.30 | misses gain |
| 3 | rppd loads at the slow_hot I RL of the rsil ones (155 ohm), RF rppd | 16.26 (fast_hot) | 4.82 (fast_hot) | -9.86 (slow_cold) | 8.08 | misses NF |
| 3b | 3 with the CS branch of 2 | 16.42 (fast_hot) | 4.40 (fast_hot) | -9.30 (slow_cold) | 9.26 | meets, 0.3 dB of S11 room |
| 4 | 3b with MCG 150 um, RL2 163 ohm, MC2 170 um | 16.35 (fast_hot) | 4.32 (fast_hot) | -9.61 (slow_cold) | 9.05 | meets, outn 0.52 V at slow_hot |
| 5 | 4 with both loads 0.85 times, Mx and Mxc 0.26 um | 15.41 (fast_hot) | 4.53 (fast_hot) | -9.86 (slow_cold) | 9.08 | meets, chosen |

The rsil loads were the root of both misses. Their sheet resistance spreads from 6.02 to 7.98
ohm/sq over the passive corners and their temperature coefficient is 3100 ppm/K, so RL ran from
0.68 times nominal at fast_cold to 1.34 times at slow_hot. The mirror holds the current, so the
gain followed RL down at fast_cold while the headroom had to be set by RL at slow_hot. The rppd
loads spread only from 0.89 to 1.11 (170 ppm/K), which moved the worst gain by 2 dB at the same
slow_hot headroom. The CS branch then gets more current at the same I RL, because its own noise
(29 percent of the total at fast_hot) is the largest share after the source. A narrower MC2 keeps
the outp pole equal to the outn pole when RL2 is larger than RL1.

Attempt 5 gave up 0.2 dB of NF for 80 mV more outn DC at slow_hot (0.60 V), for the two-tone
peak. At the F1 crossing (ff devices, worst-case passives, 85 C, 1.08 V) the replica Mmr then
had 49.5 mV of margin, so Mx and Mxc went from 0.30 to 0.26 um, which raises vb2 - vb1 by about
17 mV. A longer Mx went the wrong way (doc/failures.md).

## Choice

The point below is release one's as changed by the second-order balance (section Second-order
balance). The branches are balanced in gain, not in gm: the CS branch carries 1.8 times the CG
branch's current into a load 0.6 times as large, and the outputs sit at different DC.

| quantity | value | reason |
|---|---|---|
| MCS | 260 um / 0.13 um, 4.40 mA at tt | the CS noise is the largest share after the source at fast_hot |
| MCG | 150 um / 0.13 um, 2.39 mA at tt, in the isolated p-well with its body on rfin | sets Re(Yin) with MF; no gmb, so its second-order product follows the CS branch's |
| cascodes | MC1 360 um, MC2 130 um, vb2 about 0.30 V above vb1 | the outp pole on the larger RL2 follows the outn pole |
| RL | rppd, RL1 102 ohm (20 um / 7.6 um), RL2 172 ohm (20 um / 13 um) | equal branch gain at 1 GHz; outp at 0.78 V and outn at 0.75 V at tt |
| Cc | 9.4 pF, two 56 um MIMs, Rb 10.8 kohm | 17 times the MCS gate, divider about 0.95 |
| Cb1 | 1.35 pF | the MCG gate follows more of rfin, which lowers the CG branch's g2 over gm |
| MF | 10 um / 0.13 um, 0.15 mA, gate driven from outp through Cf 0.1 pF, Rf 203 kohm in eight bars | the gate sees about 0.87 of outp, which keeps MF's IM3 down and leaves the pair its share |
| Ma pair | 60 um / 0.13 um each, 28 uA at tt, on Rt = 600 ohm | degenerated, drains on the same-phase outputs, weak inversion at every corner |
| active power | 9.11 mW at tt | supply bench |

The five-corner figures of this point are in the README.

## MF width

The largest change of the first cut from the plan was MF, and these figures are of the first-cut
loads (rsil, 128 ohm). Eq. 1 of "A Linear Wideband CMOS Balun-LNA With Balanced
Loads" (Section II-A) gives gmF near 5 mS for a 50 ohm real part with our gm and RL. At that
gmF the capacitive part of the MF term, gmF (gm RL) (omega RL Cout), reached 7 mS at 2.5 GHz and
S11 was -7.9 dB at tt. The same device also returned enough outp load noise to put NF at 5.37 dB
at fast_hot, and it dominated IM3 (IIP3 near -2 dBm at tt). A 10 um MF leaves the real part of
Yin at 25 to 31 mS, above the 20 mS of a perfect match, but S11 is then at or below -10 dB at
every corner because the imaginary part falls to 12 to 13 mS. NF at fast_hot dropped to 4.94 dB and
IIP3 at tt rose to +6.97 dBm (first-cut loads, with the degenerated pair).

| MF | S11 worst | NF worst | IIP3 at tt |
|---|---|---|---|
| 30 um (6 fingers) | -7.98 dB (slow_hot) | 5.42 dB (fast_hot) | -1.88 dBm (first-cut pair) |
| 10 um (2 fingers) | -10.10 dB (slow_cold) | 4.94 dB (fast_hot) | +6.97 dBm |

The S11 and NF columns come from the feedback width table of doc/operating_point_sweep.md. The
IIP3 column comes from the twotone bench at tt through `signoff sim`: the 10 um figure on the
first-cut cells (`make pairless`, with pair), the 30 um figure on a copy with MF at 30 um,
run before the pair was changed to its degenerated form and not run again.

## Pair in weak inversion

The first-cut pair (10 um each at 24 uA) ran at 0.58 to 0.76 of its own peak gm/ID. At the same
current a wider pair moves into weak inversion, but its larger gm makes Rt degenerate it more, and
the IM3 it cancels falls. Rt was therefore lowered with the width. The weak_inversion bench
(`signoff sim signoff/operating.toml weak_inversion`) gives the ratio, the twotone bench at tt the
pair's IM3 benefit, and the noise bench the NF at fast_hot.

| pair | Rt | ratio slow_cold | ratio tt | IM3 benefit tt | NF fast_hot |
|---|---|---|---|---|---|
| 10 um | 2.1 kohm | 0.58 (first cut) | 0.70 | 1.76 dB | 4.53 dB |
| 20 um | 2.1 kohm | | 0.82 | 2.31 dB | 4.54 dB |
| 40 um | 2.1 kohm | 0.82 | 0.90 | 1.63 dB | 4.54 dB |
| 60 um | 2.1 kohm | 0.87 | 0.93 | 0.87 dB | 4.54 dB |
| 60 um | 1.4 kohm | 0.87 | 0.93 | 1.34 dB | 4.55 dB |
| 60 um | 1.0 kohm | 0.87 | 0.93 | 1.66 dB | 4.55 dB |
| 60 um | 600 ohm | 0.86 | 0.93 | 1.81 dB | 4.56 dB |
| 60 um | 300 ohm | 0.85 | 0.92 | 0.91 dB | |
| 80 um | 1.0 kohm | 0.90 | 0.95 | 1.20 dB | 4.55 dB |

We chose 60 um on 600 ohm, with Mar at 48 um and Rr at 1.2 kohm so that the replica follows. The
pair carries 57 uA at tt (28 uA each), and its ratio is at least 0.86 at every corner. Its IM3
benefit (row pair_benefit, twotone bench at each corner) is 1.81 dB at tt, 2.31 dB at
slow_cold, 1.97 dB at slow_hot, 1.31 dB at fast_cold and 2.04 dB at fast_hot.

## Two-tone peak

At -20 dBm per tone the two tones add to a 63 mV peak at rfin, and outn swings by about 0.24 V
at slow_hot. At 1.08 V the stack of RL, MC1 and MCS leaves MC1 and MCS about 0.22 V of DC
margin together (126 and 94 mV at slow_hot), so the peak takes MC1 out of saturation. Lowering
vb2 only moves the shortage to MCS, and smaller loads cost gain and NF at the fast corners. The
rows are headroom_peak (headroom_peak bench, smallest VDS - VDsat over two beat periods) and
iip3_levels (twotone bench, IIP3 at -30 and -20 dBm per tone). Each attempt was run at slow_hot
on a copy of the cells; the first three rows have the first-cut pair.

| attempt | headroom_peak slow_hot | iip3 spread slow_hot | cost |
|---|---|---|---|
| first cut (rsil, 128 ohm) | -142 mV | 2.01 dB | |
| loads 0.85 times (attempt 5 above, chosen) | -87 mV | 1.81 dB | NF 4.53 dB at fast_hot |
| MC1 360 um | -103 mV | 1.99 dB | |
| loads 0.9 times more | -37 mV | 1.45 dB | NF 4.67 dB, gain 14.78 dB at fast_hot |
| vb2 17 mV lower (Mx 0.30 um) | -70 mV | 1.67 dB | F1 crossing headroom 49.5 mV |

With the chosen point and the 60 um pair the figures are -86.6 mV at slow_hot and -56.9 mV at
slow_cold (MC1), +10.1 to +19.5 mV at the other corners (MCS), and an IIP3 spread of 1.94 dB at
slow_hot and 1.47 dB at slow_cold. Both rows stay unmet in signoff/pending. Reaching zero at
slow_hot needs about 0.8 times the loads, which puts the worst gain near 13.9 dB and NF near
4.9 dB before the layout, so we kept the room for the drawn core instead.
The balanced core (section Second-order balance) has more gain at 1 GHz (17.79 against 17.24 dB at
slow_hot in the two-tone run, extracted), and the same
rows read -124.5 mV at slow_hot and -96.4 mV at slow_cold (`signoff run signoff/operating.toml`)
and an IIP3 spread of 2.64 dB at slow_hot on the extracted core.

## Second-order balance

IIP2 on the transistors is read from the twotone bench's -30 dBm run (1.00 and 1.01 GHz, the
product at f2 - f1 on vod at the macro's pins, taken only where two 100 ns windows agree within
1 dB). Release one read +15.0 dBm at tt, because the CG branch's single-ended product was 1.36
times the CS branch's. Each attempt below was run at all five corners on the schematic by `make
balance` (design/balance.py), which writes every figure to doc/balance_attempts.md. The floors
are those that leave the drawn core its room: gain at least 15.25 dB, NF at most 4.62 dB, S11
at most -9.35 dB, IIP3 at least +3.63 dBm and CMDR at most -31 dB on the schematic. MC2 went
from 110 to 130 um in attempt 4 after the crossing runs (`make crossings`) gave MCG 46.3 mV of
headroom at ff devices, worst-case passives, 85 C and 1.08 V; at 130 um it has 58.9 mV.

| attempt | change | IIP2 worst | CG/CS product | IIP3 worst | gain worst | CMDR worst | pair benefit worst | result |
|---|---|---|---|---|---|---|---|---|
| release one | | +14.31 (slow_hot) | 1.30 to 1.45 | +3.98 (slow_cold) | 15.28 (fast_hot) | -33.9 (slow_cold) | +1.32 (fast_cold) | |
| 1 | MCG in the isolated p-well, RL2 12.3 um, MC2 130 um | +16.29 (slow_hot) | 1.22 to 1.33 | +2.72 (slow_cold) | 15.27 (fast_hot) | -34.4 (slow_cold) | +1.17 (fast_cold) | misses IIP3 |
| 2 | 1 with Cc 9.4 pF and Rb 10.8 kohm, RL2 13 um, MC2 110 um | +18.71 (slow_hot) | 1.09 to 1.21 | +1.94 (slow_cold) | 15.73 (fast_hot) | -32.3 (slow_cold) | +0.84 (fast_cold) | misses IIP3 |
| 3 | 2 with Cf 31 fF, Rf 203 kohm, MC1 360 um | +20.53 (slow_hot) | 1.08 to 1.17 | +3.92 (slow_cold) | 15.77 (fast_hot) | -35.3 (slow_cold) | -8.82 (fast_cold) | the pair adds IM3 |
| 4 | 3 with Cb1 1.35 pF, MC2 130 um | +21.71 (slow_hot) | 1.03 to 1.14 | +4.09 (slow_cold) | 15.68 (fast_hot) | -33.8 (slow_cold) | -8.83 (fast_cold) | the pair adds IM3 |
| 5 | 4 with Cf 0.1 pF | +21.12 (slow_cold) | 1.03 to 1.13 | +3.68 (slow_cold) | 15.64 (fast_hot) | -33.7 (slow_cold) | +0.17 (fast_cold) | holds the floors, chosen |

The isolated p-well removes gmb from both orders of the CG branch, and the larger Cc raises the
CS branch's g2 over gm by its divider. Each of those needs a larger RL2 to keep the branch gains
equal, and the larger outp swing then drives MF, whose gate followed all of outp through the old
1 pF Cf. MF's third-order current set IIP3 at slow_cold, so attempts 1 and 2 lost 1.3 and
2.0 dB there. With Cf at 31 fF the MF gate sees about 0.67 of outp, MF's IM3 falls with the
cube and its feedback only once. The branch without gmb needs less of that feedback, and S11
improved as well. But MF's IM3 was what the weak-inversion pair cancelled, and without it the
pair added IM3 (row pair_benefit, -8.8 dB at fast_cold). A lower pair current (Mar 72 to 144 um
on scratch copies) did not bring fast_cold back above zero. With Cf at 0.1 pF (about 0.87 of
outp on the gate) the pair helps at every corner again, and IIP3 at slow_cold sits at +3.68 dBm
on the schematic against release one's +3.98 dBm. Rf and Rd are eight 50 um bars in the cells,
as drawn, because one 400 um device puts half its body capacitance on the MF gate, which read
0.24 dB of NF and 1.4 dB of IIP3 at slow_cold better than the drawn bars. Two variants were run only at slow_cold and fast_hot through `signoff sim`
on scratch copies, and are not in the generated file. A smaller Rf (100 kohm) puts the divider's
corner near 35 MHz, which cost 0.9 dB of IIP3 at slow_cold and 0.1 dB of NF at fast_hot. A
20 um MF on a Cf of the same ratio, at twice the MF current, cost 0.6 dB of NF at fast_hot.

The products now differ by 3 to 13 percent over the corners (7.8 percent at tt, 13.3 percent at
slow_hot), but they are not in phase. The outp product lags the outn product by 6 to 8 degrees, which leaves about 0.1 of the product in
quadrature on vod and sets IIP2 near +23 dBm whatever the magnitudes. An AC run at tt with a test
current in parallel with MCG at 10 MHz (on a scratch copy of attempt 2) shows where it comes
from. The CG branch's second-order
current returns through rfin, where the choke (33 nH, 2.1 ohm at 10 MHz) turns it into a
voltage, and both branches amplify that voltage as signal. The quadrature part of vod then falls
from 0.12 to 0.03 of the CG product with a 0.1 ohm path to ground at 10 MHz on rfin. Neither the
choke nor the tone spacing is the macro's to set, so +25 dBm at 10 MHz spacing is out of reach
with balance alone. The transistor figures against the spacing are in doc/iip2_records.md.


## Gain step

Low gain puts an rppd shunt Rsh from each output to vdd through a PMOS switch whose gate is
gstep_b (cells/gainstep.spice). The switch sits at the vdd end, its source and n-well on vdd, so
the off switch loads the output through Rsh with its drain capacitance. That load is the first
figure of the block. On-resistance and drain capacitance of an sg13_lv PMOS both scale with
width, so their product is fixed (about 2.1 kohm um and 1 fF per um at tt), and a switch that
adds only 15 fF to an output would have more on-resistance than the whole Rsh. The shunt
resistor (20 to 33 ohm) is small against the reactance of the drain capacitance at 2.5 GHz, so
the output sees nearly all of it. The width is therefore a trade between the high-gain cost at
2.5 GHz and the corner spread of the step, because the switch's on-resistance spreads 0.66 to
1.44 times its tt value over the corners while the rppd loads and shunts track each other.

Each variant below was run at the five corners on a scratch copy of the cells with `signoff sim
signoff/divbalun.toml ac --corner CORNER --samples 0 --schematic`. The switch on outp is 0.6
times the width of the switch on outn, so that both shunts hold the same share of on-resistance.
Variants b to e kept the drain areas of the 72 um switch in the netlist, so their cost is
understated. The schematic without the block reads 15.65 dB of lowest gain at fast_hot.

| variant | Msw1 / Msw2 | Rsh1 / Rsh2 resistor | step, lowest | step, highest | lowest gain, fast_hot |
|---|---|---|---|---|---|
| a | 72 / 42 um | 1.10 / 2.05 um | 7.35 dB (slow_hot) | 10.34 dB (fast_cold) | 15.40 dB |
| b | 140 / 84 um | 1.60 / 2.80 um | 9.40 dB (slow_hot) | 11.18 dB (fast_cold) | 15.25 dB |
| c | 110 / 65 um | 1.20 / 2.20 um | 9.15 dB (slow_hot) | 11.51 dB (fast_cold) | 15.32 dB |
| d | 140 / 84 um | 1.80 / 3.10 um | 9.09 dB (slow_hot) | 10.76 dB (fast_cold) | 15.24 dB |
| e | 120 / 72 um | 1.70 / 2.90 um | 8.80 dB (slow_hot) | 10.69 dB (fast_cold) | 15.29 dB |
| f | 100 / 60 um | 1.42 / 2.48 um | 8.49 dB (slow_hot) | 10.80 dB (fast_cold) | 15.31 dB |
| g | 100 / 60 um | 1.25 / 2.25 um | 8.70 dB (slow_hot) | 11.14 dB (fast_cold) | 15.32 dB |

The 72 um switch leaves the step under 8 dB at both slow corners. The 100 um switch centres the
step in its 8 to 12 dB window with 0.7 dB to spare at each end, and costs 0.33 dB of the lowest
gain at fast_hot on the schematic, against 0.40 dB for the 140 um switch. Variant g was drawn
first, and the extracted core then read a step of 8.38 dB at slow_hot, so its resistors were
shortened to 1.1 and 2.0 um. That core missed low_iip3 at the slow corners (+3.30 dBm at
slow_cold, extracted), which set the final sizes below. The step is a little
under the first-order 20 log((RL + Rsh) / Rsh), because the mixer, the pair's drains and MF's
gate load the outputs in both modes. The on-resistance then makes about half of Rsh (21 of
41 ohm on outn, 35 of 68 ohm on outp at tt). In low gain the input match improves (S11 at most
-10.76 dB on the schematic), because MF's term falls with the outp swing.

The switch in triode is the main low-gain distortion at slow_cold, where its gate drive is
smallest and it makes 56 percent of Rsh (doc/lowgain_iip3_attempts.md, schematic). The pair adds
to it in low gain, because MF's third-order current, which the pair cancels in high gain, falls
with the outp swing. The final block has wider switches, Msw1 150 um and Msw2 90 um, with
resistors of 1.79 and 3.15 um (27 and 45 ohm), so that each switch makes about a third of Rsh at
tt, and Mgs (160 um, gate gstep_b) in series with the pair's footer, which turns the pair off in
low gain. Mgs is half the footer's width, because its gate leakage reaches the gstep_b driver
(row C4 of doc/design_review.rst), and the footer drop stays at 0.41 mV at slow_hot. The step on
the schematic is 9.03 (slow_hot) to 10.64 dB (fast_cold), from `signoff sim signoff/divbalun.toml
ac --samples 0 --schematic` on the committed cells.

The cost in high gain, against the last release's sign-off run of the core without the block
(ac and noise benches, extracted, 2.5 GHz, the top of the band):

| corner | gain before | gain now | change | NF before | NF now | change |
|---|---|---|---|---|---|---|
| tt | 15.72 dB | 14.82 dB | -0.90 dB | 3.47 dB | 3.51 dB | +0.04 dB |
| slow_cold | 16.45 dB | 15.47 dB | -0.97 dB | 2.75 dB | 2.79 dB | +0.04 dB |
| slow_hot | 15.24 dB | 14.26 dB | -0.98 dB | 3.91 dB | 3.96 dB | +0.05 dB |
| fast_cold | 16.01 dB | 15.21 dB | -0.80 dB | 2.94 dB | 2.98 dB | +0.03 dB |
| fast_hot | 14.91 dB | 14.10 dB | -0.81 dB | 4.16 dB | 4.19 dB | +0.04 dB |

The "before" figures come from `signoff sim signoff/divbalun.toml ac --samples 0` and `noise` at
each corner on a checkout of the last release, and the "now" figures from the sign-off run of
the committed tree. The gain at 2.5 GHz is the lowest gain of the band at every corner. On the
schematic the block costs 0.49 to 0.56 dB of the lowest gain (fast_hot, tt), so the drawing of
the switches, their drains and the wider vdd body add the rest. The expectation of about 0.1 dB
for this topology cannot be met: an sg13_lv PMOS has a fixed product of on-resistance and drain
capacitance, so a switch that adds only 15 fF would be larger than the whole Rsh, and the
resistor between the output and the drain is small against the drain's reactance at 2.5 GHz. The
locked gain row keeps 1.10 dB of margin at fast_hot.
