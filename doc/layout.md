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
- Ca1 and Ca2 sit above Cf and Cd, beside the loads. The cascode sources reach their top plates
  on TopMetal1 from stacks 12 um either side of the centre line, running above the output stacks.
  Cb1 and Cb2 sit beside Cc in the bottom band, with Rb between Cc and Cb2. Rf, Rd, Ra1 and Ra2
  stand above Cf and Cd, and vdd, vb3 (Metal3) and vb4 (Metal4) cross the cell above the loads
  and these resistors.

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
- Ma1 and Ma2 have 12 fingers each over two diffusions. Each diffusion holds ABBA three times on
  shared source strips, the second with the outputs swapped, so both devices have their centroid
  on the centre line. A dummy finger at every diffusion end is tied to the drain beside it, so
  each output carries two.
- RL2 and RL1 are rppd, 20 um wide, side by side in one orientation with a 2 um dummy strip on
  each side. Both ends of a dummy strip are on vss, so LVS drops it. The loads differ in length
  (10.4 and 7.6 um) because the CG and CS currents differ.
- MF and MD, Cf and Cd, and Rf and Rd are mirror images, and so are their lines. The extracted
  MF gate and MD dummy nets carry 17.9 and 19.1 fF, and the pair gates 17.5 and 18.4 fF.
- outp and outn carry 59.6 and 72.3 fF. The difference is the coupling between the drain and
  source strips of MC1 and MC2 (35.6 and 23.9 fF), which follows their widths.

## Gate resistance

The sg13_lv_nmos model carries no gate resistance (rshg is zero outside rfmode) and the extraction
is capacitance only, so no sign-off bench sees the resistance below. It is estimated by hand from
the kit's ITF values: silicided GatPoly 7 ohm/sq, 15 ohm for a poly contact, 9 ohm for each Via1
to Via4 cut, 2.2 ohm for a TopVia1 cut, 0.110 ohm/sq Metal1, 0.088 ohm/sq Metal2 to Metal5 and
0.018 ohm/sq TopMetal1. Every finger is 5 um by 0.13 um, so its poly is 38.5 squares. A finger fed
from one end has 7 x 38.5 / 3 = 90 ohm plus its contact (105 ohm). Fed from both ends it has
7 x 38.5 / 12 = 22 ohm plus two contacts in parallel (30 ohm).

| device | fingers | fed from | fingers in parallel | gate bars | feed | total |
|---|---|---|---|---|---|---|
| MCS | 52 | both ends | 0.6 ohm | 0.65 ohm | 1.4 ohm to the Cc bottom plate | 2.6 ohm |
| MCG | 30 | both ends | 1.0 ohm | 0.4 ohm | 1.4 ohm to the Cb1 top plate | 2.8 ohm |
| MC1 | 52 | one end | 2.0 ohm | 1.4 ohm | 5.8 ohm to the Cb2 top plate | 9.2 ohm |
| MC2 | 34 | one end | 3.1 ohm | 0.9 ohm | 9.5 ohm, through the centre bridge and the whole MC1 bar | 13.5 ohm |
| MF, MD | 2 | one end | 52 ohm | | 11 ohm to the Cf (Cd) bottom plate | 63 ohm |
| Ma1, Ma2 | 12 | one end | 8.8 ohm | | about 25 ohm to the Ca bottom plate (single-cut vias on the pads) | 34 ohm |

The MCS gate resistance adds noise in series with the source, and MCG's is largely cancelled. We
put 2.5 ohm in series with the MCS gate and 2.8 ohm with the MCG gate on a scratch copy of the
schematic (not committed) and ran the noise bench (`signoff sim signoff/divbalun.toml noise
--corner CORNER`): NF rose from 3.78 to 3.94 dB at tt and from 4.53 to 4.68 dB at fast_hot. The
extracted NF at fast_hot is 4.59 dB, so with the gate resistance it would be about 4.74 dB,
under the 5 dB limit. The cascodes hold their gates through Cb2 and their noise is degenerated by
the low impedance of the cascode source. MF and the pair have gates of tens of fF behind Cf and
Ca, so their tens of ohms neither divide the signal nor add noise that matters. These were not
simulated.

## Checks

All from `make layout` and then `signoff run signoff/rfcore.toml` on the committed script.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules are not run) |
| lvs | match (Magic and netgen), rfcore.area_um2 = 21252 |
| pex | rfcore.wiring_fF = 558.0 fF, one MOS for each finger and dummy |
| core_gain | 14.53 dB at fast_hot, at least 13 dB |
| faults | pair_drains_crossed is caught by lvs |

The core bench at each corner (`signoff sim signoff/rfcore.toml core --corner CORNER`, with
`--schematic` for the schematic column) gives the lowest gain from 0.4 to 2.5 GHz, at 2.5 GHz.

| corner | schematic | extracted | loss |
|---|---|---|---|
| tt | 16.28 dB | 15.41 dB | 0.87 dB |
| slow_cold | 17.16 dB | 16.20 dB | 0.96 dB |
| slow_hot | 16.08 dB | 15.07 dB | 1.02 dB |
| fast_cold | 16.27 dB | 15.57 dB | 0.70 dB |
| fast_hot | 15.28 dB | 14.53 dB | 0.76 dB |

The loss meets the 1 dB budget of the drawn core except at slow_hot, where it is 0.02 dB over.
Part of it comes from the extraction writing one device per finger, and part from the wiring,
of which the drain-to-source strip coupling of the cascodes is the largest single term. At 1 GHz
the loss is 0.25 dB at fast_hot.

## The whole macro on the extracted core

signoff/divbalun.toml gives rfcore its layout key, so every bench there simulates the extracted
core, and the bias block and the power-down switches stay on the schematic. signoff labels these
rows "on the schematic" because those two cells have no layout, but each run's cells.spice holds
the extracted rfcore. The circuit fault cc_undersized therefore resizes Cc in the size table of
the layout as well as in the cell, and rebuilds the layout.

The extracted figures at every corner are in the README, from `signoff run
signoff/divbalun.toml`. Against the schematic (the same benches on a copy without the layout
key), S11 rose by 0.9 to 1.0 dB (worst -8.98 dB at slow_cold against the -8 dB limit), NF by 0.03
dB at fast_hot (4.59 dB) and 0.17 dB at slow_hot, and mu to 20 GHz fell from 1.29 to 1.11 at
slow_cold. Im(Yin) at 2.5 GHz rose by about 2 mS, from about 50 fF on
rfin, 63 fF on the MCS gate behind Cc, and the MF term, which grows with the output capacitance.

## Run time

The extracted netlist holds one MOS for each finger, and the transient benches took 4.2 times
(twotone, 370 s against 89 s at tt) and 4.4 times (wakeup) longer. The twotone step therefore
went from 3.90625 to 7.8125 ps (128 points a ns, still a whole grid for 1.00 and 1.01 GHz) and the
wakeup step from 20 to 40 ps. Each was checked against the old step on the extracted core at its
worst corner, on a scratch copy of the benches:

| bench | corner | old step | new step |
|---|---|---|---|
| twotone | slow_hot | IIP3 +4.3818 dBm, levels 1.5937 dB apart, 455 s | IIP3 +4.3814 dBm, levels 1.5912 dB apart, 235 s |
| wakeup | slow_cold | settle 0.32386 us, 395 s | settle 0.32389 us, 204 s |

The records stay as they are. The twotone record must hold whole cycles of the 10 MHz tone
spacing, and the wakeup record must reach past the 2 us limit. The whole `signoff run
signoff/divbalun.toml` then took 7.0 minutes of wall time and 38.8 CPU minutes.
