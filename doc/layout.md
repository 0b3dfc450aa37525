# rfcore layout

rfcore is the drawn core of divbalun: the CG/CS core with its cascodes and loads, MF with its load
dummy MD, and the weak-inversion pair with Rt, Ca and Ra. layout/rfcore.py draws it from the kit's
PCells (library SG13_dev, made one at a time in the klayout module and read back with gdstk) and
draws the wiring at explicit coordinates. `make layout` writes build/gds/rfcore.gds, which is
never committed. Every device size sits in one table at the top of the script, copied from the
cell files. Placement follows the PCell bounding boxes, so a new width, cap size or resistor
length moves its neighbours without new coordinates. We checked this on scratch copies with the
cells and the table changed together, once with Cc at 14 um and once with MCS at 240 um (48
fingers), MCG at 150 um (30 fingers), RL at 90 um, Cf and Cd at 30 um and Rf at 30 um. DRC and
LVS stayed clean in both. `make plot` renders doc/rfcore_layout.png from the GDS.

![rfcore](rfcore_layout.png)

## Floorplan

The signal runs from the bottom edge to the top edge. The CG branch is left of the centre line
and the CS branch is its mirror image on the right.

- rfin is a 28 um TopMetal2 strap at the bottom edge. It lies over the top plate of Cc and reaches
  the sources of MCG and MF through one via array just above Cc.
- Above Cc, from the bottom up: MF and MD, MCG and MCS, MC2 and MC1, Rt with the pair, then RL2
  and RL1. A substrate tie bar runs across the device column between each pair of rows, because
  LU.b allows no n+ active farther than 20 um from a tie. A ptap ring surrounds the cell.
- The cascode sources are M2 plates between the main and cascode rows. The outputs leave the
  cascode drains on 2 um M2 rails under the outer edges of RL2 and RL1, take the pair drains on the
  way, and climb to TopMetal2 above the last tie bar. From there outp and outn run as an
  equal-length pair of 2 um TopMetal2 lines over the loads to the top edge.
- Cf and Cd sit beside the cascodes, one on each side. Each output reaches its top plate through a
  7 um TopMetal1 stub from the cascode drain, and the MF (MD) gate reaches the bottom plate over
  about 30 um of 1.5 um Metal5. With Cf in a top corner the gate line was 160 um long, and its load,
  which each output sees through the 1 pF, cost 0.25 dB of gain at slow_hot.
- Ca1 and Ca2 sit beside the pair, Cb1 and Cb2 beside Cc, and Rb between Cc and Cb2. Rf, Rd, Ra1
  and Ra2 stand above Cf and Cd, and vb3 (Metal3) and vb4 (Metal4) cross the cell above the loads.

| port | metal | place |
|---|---|---|
| rfin | TopMetal2 | bottom edge, centre |
| outp, outn | TopMetal2 | top edge, either side of the centre line |
| vb1, fbd | Metal3 | left edge, bottom |
| vb2 | TopMetal1 | over Cb2, bottom right |
| vb3, vb4 | Metal3, Metal4 | left edge, top |
| tail | Metal3 | right edge |
| vdd | Metal2 | bar over the load tops |
| vss | Metal1 | substrate ring |

## Matching

- MCG and MCS are one PCell each, with one dummy finger at each end. The dummy gate is tied to the
  two strips beside it, which are the device's own source (rfin for MCG, vss for MCS). LVS drops
  such shorted dummies, so the schematic holds no extra devices.
- Ma1 and Ma2 are ABBA over two diffusions of four fingers each, a dummy finger at every diffusion
  end and one common source strip per diffusion, both on Rt. Each dummy is tied to the drain
  beside it, so each output carries two dummies.
- RL2 and RL1 are side by side in one orientation with a dummy rsil strip on each side. Both ends
  of a dummy strip are on vss, so LVS drops it.
- MF and MD, Cf and Cd, and Rf and Rd are mirror images, and so are their lines. The extracted
  gate and dummy nets carry 17.2 and 18.5 fF, and outp and outn 53.4 and 53.5 fF.

## Gate resistance

The sg13_lv_nmos model carries no gate resistance (rshg is zero outside rfmode) and the extraction
is capacitance only, so no bench sees the resistance below. It is estimated by hand from the
kit's ITF values: silicided GatPoly 7 ohm/sq, 15 ohm for a poly contact, 9 ohm for each Via1 to
Via4 cut, 2.2 ohm for a TopVia1 cut, 0.110 ohm/sq Metal1, 0.088 ohm/sq Metal2 to Metal5 and
0.018 ohm/sq TopMetal1. Every finger is 5 um by 0.13 um, so its poly is 38.5 squares. A finger fed
from one end has 7 x 38.5 / 3 = 90 ohm plus its contact (105 ohm). Fed from both ends it has
7 x 38.5 / 12 = 22 ohm plus two contacts in parallel (30 ohm).

| device | fingers | fed from | fingers in parallel | gate bars | feed | total |
|---|---|---|---|---|---|---|
| MCS | 40 | both ends | 0.75 ohm | 0.5 ohm | 1.4 ohm to the Cc bottom plate | 2.7 ohm |
| MCG | 32 | both ends | 0.95 ohm | 0.45 ohm | 1.4 ohm to the Cb1 top plate | 2.8 ohm |
| MC1 | 40 | one end | 2.6 ohm | 1.1 ohm | 5.8 ohm to the Cb2 top plate | 9.5 ohm |
| MC2 | 40 | one end | 2.6 ohm | 1.1 ohm | 9.5 ohm, through the centre bridge and the whole MC1 bar | 13 ohm |
| MF, MD | 2 | one end | 52 ohm | | 11 ohm to the Cf (Cd) bottom plate | 63 ohm |
| Ma1, Ma2 | 2 | one end | 52 ohm | | about 25 ohm to the Ca bottom plate (single-cut vias on the pads) | 77 ohm |

The feed of MCS is a 3 by 3 um via stack (36 cuts a level) at the outer end of the near gate bar
and a 3 um Metal4 line to a 48-cut via onto Cc. The far gate row is strapped back to it around
the outer end over a seven-cut Via1 row. MCG is fed the same way and climbs to TopMetal1 at once.
Before both ends were fed and the stacks were filled, MCS had about 6 ohm and MCG about 5 ohm.

Only MCS matters. Its gate resistance adds noise to the source, and MCG's is largely cancelled.
We put resistors in series with the two gates on the schematic and ran the noise bench (`signoff
sim signoff/divbalun.toml noise --corner CORNER` on a scratch copy of the cells, not committed):

| series resistance | NF max at tt | NF max at fast_hot |
|---|---|---|
| none (schematic) | 4.32 dB | 4.94 dB |
| MCG 2.8 ohm alone | | 4.95 dB |
| MCS 1.5 ohm alone | | 5.01 dB |
| MCS 3.7 ohm alone | | 5.11 dB |
| MCG 2.8 ohm and MCS 2.7 ohm (as drawn) | 4.45 dB | 5.07 dB |

The drawn core therefore takes about 0.12 dB of NF at fast_hot that the sign-off does not see,
and with it NF is over the 5 dB limit there. Of the 2.7 ohm, 1.3 ohm is the poly of the fingers
and the gate bars and 1.4 ohm the feed. Shorter fingers alone do not help, because the longer bar
takes back what the fingers give (80 fingers of 2.5 um: 0.23 ohm of fingers, 1.07 ohm of bars). A
second feed at the inner end of both MCS gate bars, next to the centre line, and more cuts on the
far-row strap would bring the path towards 2 ohm. The rest of the margin has to come from the
schematic. The cascodes hold their gates through Cb2 (32 ohm at 2.5 GHz) and their noise is
degenerated by the low impedance of the cascode source. MF and the pair have gates of about 10 fF
(over 5 kohm at 2.5 GHz) behind Cf and Ca, so their tens of ohms neither divide the signal nor add
noise that matters. None of these was simulated.

## Checks

All from `make layout` and then `signoff run signoff/rfcore.toml` on the committed script.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck, main and maximal rules (density and antenna rules are not run) |
| lvs | 23 devices and 11 ports match (Magic and netgen). rfcore.area_um2 = 30924 |
| pex | rfcore.wiring_fF = 724.5 fF, of which 298.4 fF sits on the floating islands of the resistor bodies; 168 MOS, one for each finger and dummy |
| core_gain | 13.69 dB at fast_cold, at least 13 dB |
| faults | pair_drains_crossed is caught by lvs |

The core bench at each corner (`signoff sim signoff/rfcore.toml core --corner CORNER`, with
`--schematic` for the schematic column) gives the lowest gain from 0.4 to 2.5 GHz, which is at
2.5 GHz at every corner. The middle column is the same generated deck with the extracted
capacitors removed and run in ngspice, so it splits the loss between the finger-by-finger device
models and the wiring.

| corner | schematic | extracted, no wiring capacitance | extracted | wiring share |
|---|---|---|---|---|
| tt | 15.93 dB | 15.62 dB | 15.17 dB | 0.45 dB |
| slow_cold | 15.75 dB | 15.47 dB | 15.07 dB | 0.40 dB |
| slow_hot | 16.59 dB | 16.11 dB | 15.53 dB | 0.58 dB |
| fast_cold | 14.14 dB | 13.99 dB | 13.69 dB | 0.30 dB |
| fast_hot | 15.62 dB | 15.32 dB | 14.86 dB | 0.46 dB |

The wiring stays within the 1 dB budget at every corner. The extracted netlist writes one device
per finger, and those devices alone cost 0.15 to 0.49 dB. On the wiring side at slow_hot, the
output nets take 0.29 dB and the Cf and Cd bottom-plate nets 0.16 dB. About 27 fF of each output's
53 fF is the coupling between the drain and source strips of its cascode, which the PCell draws.

## The whole macro on the extracted core

signoff/divbalun.toml gives rfcore its layout key, so every bench there simulates the extracted
core. The bias block and the power-down switches stay on the schematic. The circuit fault
cc_undersized therefore resizes Cc in the size table of the layout as well as in the cell, and
rebuilds the layout. On a copy with that patch, the ac bench gives a nominal CMDR of -14.3 to
-16.0 dB over the five corners, against -37.0 dB at tt without it. The table compares each
bench at tt with the same bench on the schematic (a copy of the cells without the layout key). All
runs are `signoff sim signoff/divbalun.toml BENCH --corner tt`, one after another, with ac at its
default 16 mismatch samples. Times are CPU seconds from /usr/bin/time.

| bench | figure | schematic | extracted core | CPU, schematic | CPU, extracted |
|---|---|---|---|---|---|
| ac | gain, lowest 0.4 to 2.5 GHz | 15.93 dB | 15.17 dB | 7.9 s | 13.1 s |
| | S11, highest | -10.44 dB | -9.64 dB | | |
| | CMDR, highest, nominal | -41.09 dB | -36.98 dB | | |
| | CMDR, worst of 16 seeds | -36.26 dB | -35.01 dB | | |
| | gain at 1 GHz | 17.23 dB | 16.97 dB | | |
| | Re(Yin), Im(Yin) at 2.5 GHz | 29.1, 12.2 mS | 29.7, 14.0 mS | | |
| noise | NF, highest | 4.32 dB | 4.34 dB | 2.0 s | 3.4 s |
| twotone | gain at 1 GHz | 17.23 dB | 16.97 dB | 89 s | 370 s |
| | IIP3 at -30 dBm per tone | +6.99 dBm | +7.13 dBm | | |
| | IIP3 levels apart | 0.70 dB | 0.63 dB | | |
| | IM3 gain of the pair | 2.03 dB | 2.22 dB | | |
| wakeup | settle time | 0.199 us | 0.203 us | 76 s | 333 s |
| supply | active power | 8.108 mW | 8.108 mW | 1.8 s | 4.7 s |
| | power-down current | 0.0056 uA | 0.0055 uA | | |
| | outp, outn DC | 0.858, 0.773 V | 0.858, 0.773 V | | |
| floating | supply current, iref open | 0.025 uA | 0.025 uA | 1.6 s | 3.6 s |
| stability | mu, lowest to 20 GHz | 1.36 | 1.16 | 1.7 s | 3.4 s |

Every locked row still holds at tt on the extracted core. Three figures moved enough to note.

- S11 rose by 0.8 dB and Im(Yin) at 2.5 GHz reached 14.0 mS, the edge of the plan's budget. The
  generated ac deck with the extracted capacitors removed gives -10.10 dB and 12.9 mS, so the
  finger-by-finger models take 0.3 dB and the wiring 0.5 dB. Removing only the capacitors on rfin
  (52 fF) takes Im(Yin) back by 0.3 mS. The rest arrives through the MF term, which grows with the
  output capacitance.
- mu fell by about 0.2 at 20 GHz. We ran the stability bench at the other corners as well
  (`signoff sim signoff/divbalun.toml stability --corner CORNER`, extracted and on the
  schematic): 1.17, 1.12, 1.25 and 1.16 at slow_cold, slow_hot, fast_cold and fast_hot, against
  1.38, 1.28, 1.53 and 1.36. The row (at least 1) holds, but the plan's 1.2 at tt and 1.05 at the
  worst corner are nearly used up. The drain-to-source strip coupling of the cascodes (about 27 fF
  from each output to its cascode source) is the likely path, and it was not isolated further.
- The transient benches take 4.2 times (twotone) and 4.4 times (wakeup) longer. The extracted
  netlist holds 168 MOS in place of 8.

## Proposed trims of the transient benches

Neither trim is applied. Both were run once at tt on the extracted core, on a scratch copy of the
benches.

| bench | change | CPU | figures against the committed step |
|---|---|---|---|
| twotone | time step and output grid 3.90625 ps to 7.8125 ps (128 points a ns, still a whole grid for 1.00 and 1.01 GHz) | 198 s against 370 s | gain 16.968 against 16.969 dB, IIP3 +7.132 against +7.131 dBm, IIP3 levels apart 0.630 against 0.631 dB, IM3 -74.264 against -74.263 dBc, IM3 gain of the pair 2.219 against 2.222 dB |
| wakeup | time step 20 ps to 40 ps (50 points a period of the 0.5 GHz tone) | 167 s against 333 s | settle time 0.20303 against 0.20302 us, final amplitude 61.86 against 61.93 mV |

The records stay as they are. The twotone record must hold whole cycles of the 10 MHz tone
spacing, and the wakeup record must reach past the 2 us limit. The twotone step should also be
checked at slow_hot, where the two tone levels are 1.98 dB apart, before it is taken.
