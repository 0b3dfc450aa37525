# rfcore layout

rfcore is the drawn core of divbalun: the CG/CS core with its cascodes and loads, MF with its load
dummy MD, and the weak-inversion pair with Rt, Ca and Ra. layout/rfcore.py draws it from the kit's
PCells (library SG13_dev, made one at a time in the klayout module and read back with gdstk) and
draws the wiring, the isolated p-well of MCG and the dummy load strips at explicit coordinates.
`make layout` writes build/gds/rfcore.gds, which is never committed. Every device size sits in one
table at the top of the script, copied from the cell files. Placement follows the PCell bounding
boxes, so a new width, cap size or resistor length moves its neighbours without new coordinates.
`make plot` renders doc/rfcore_layout.png from the GDS, and `make antenna` runs the kit's antenna
deck on it.

![rfcore](rfcore_layout.png)

## Floorplan

The signal runs from the bottom edge to the top edge. The CG branch is left of the centre line
and the CS branch is on the right.

- rfin is a 28 um TopMetal2 strap at the bottom edge. It lies over the top plate of Cc and reaches
  the sources of MCG and MF through one via array just above Cc.
- Above Cc, from the bottom up: MF and MD, MCG and MCS, MC2 and MC1, Rt with the pair, then RL2
  and RL1. A substrate tie bar runs across the device column between each pair of rows, because
  LU.b allows no n+ active farther than 20 um from a tie. MCG sits in an isolated p-well between
  two of these bars. A ptap ring surrounds the cell.
- The cascode sources are M2 plates between the main and cascode rows. The outputs leave the
  cascode drains on 2 um M2 rails under the outer edges of RL2 and RL1, take the pair drains on the
  way, and climb to TopMetal2 above the last tie bar. From there outp and outn run as an
  equal-length pair of 2 um TopMetal2 lines over the loads to the top edge. Each drain bar reaches
  its rail even where the cascode is the narrower.
- Cf and Cd sit beside the cascodes, each 6 um from the outer edge of its own cascode, so that the
  TopMetal1 stubs from the cascode drains to their top plates are alike (7.2 um). MC1 is the wider,
  so Cd sits 9.2 um farther from the centre line than Cf, and MD sits as much farther out than MF.
  The MF and MD gates therefore reach the bottom plates over alike lines of 22.1 um of 1.5 um
  Metal5. With Cf in a top corner the gate line was 160 um long, and its load, which each output
  sees through the 1 pF, cost 0.25 dB of gain at slow_hot. Where MC2 is narrower than the well of
  MCG, Cf keeps 1 um from the vb1 stack beside the well and both stubs lengthen together.
- Ca1 and Ca2 sit above Cf and Cd, beside the loads, with Ra1 and Ra2 placed from them. The cascode
  sources reach their top plates on TopMetal1 from stacks 12 um either side of the centre line,
  running above the output stacks. Cb1 and Cb2 sit beside Cc in the bottom band, with Rb between
  Cc and Cb2. Rf and Rd stand above Cf and Cd, and vdd, vb3 (Metal3) and vb4 (Metal4) cross the
  cell above the loads and these resistors.
- vb1 reaches the MCG gate on a TopMetal1 run 3.4 um below Cf, whose top plate is outp. vb2 climbs
  from Cb2 7 um right of Cd, whose top plate is outn, and its Metal1 run along the MC1 gate is
  drawn again along the MC2 gate, so that vb2 sees outp and the MF gate as it sees outn and MD.
- vdd reaches the well ring of MCG on Metal2 down the left edge.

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

## Isolated p-well

MCG sits in the kit's isolated p-well with its body on its source, rfin, so that the CG device
has no body effect. nBuLay (32/0) lies under the device and reaches the outer edge of a 1.05 um
NWell ring, which is tied to vdd through one column of contacts on its left side. The ring has no
n+ ring of its own, because LU.d would then want a contact every 12 um and the gate bars of MCG
cross the ring on Metal1 at the top and bottom. A 0.3 um ptap inside the well, 0.21 um left of the
outer dummy finger, ties the body to the rfin source bar. The inner edge of the ring keeps the
0.39 um of nmosi.c from every active, and the nBuLay then encloses the active by 1.44 um against
the 1.24 um of nmosi.b. The well is 17.91 by 5.78 um (103.5 um2, perimeter 47.4 um).

We tried the well first on a one-device scratch cell with its own analog configuration. Magic
(whose IHP tech file reads nBuLay as dnwell) extracts the NMOS body inside the well as a net of
its own (a pwell node, joined to the source by the body tie) and the ring as a dnwell node on vdd:

    X1 s g d s sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
    X3 d g s s sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0

It extracts no device and no capacitance for the junction between the well and the ring. LVS
matches a schematic with the bulk on the source and no isolbox, and fails with the bulk on vss.
With an isolbox line in the schematic, signoff hands LVS to the kit's KLayout deck and fails it,
because signoff knows isolbox there as neither a defined subcircuit nor a device of the kit, and
pex refuses to run ("Magic can't extract the isolbox"). cells/cgcs_core.spice therefore holds
MCG with its bulk on rfin and no junction line, and no sign-off simulation holds the junction.
At tt the model bench (`signoff sim signoff/divbalun.toml model --corner tt`) now gives IIP2
+21.6 dBm without mismatch (+15.5 dBm with MCG on the substrate) and IIP3 +7.1 dBm.

The isolbox model of the kit puts 119 fF on that junction at 0 V, and 87.6, 85.7 and 84.0 fF at
1.08, 1.2 and 1.32 V of reverse bias (ngspice at tt). It loads rfin against vdd. We added it as an
isolbox instance between rfin and vdd on a scratch copy of cells/divbalun.spice (not committed)
and ran the ac bench at every corner (`signoff sim signoff/divbalun.toml ac --corner CORNER
--samples 0`), and the noise bench at fast_hot. Im(Yin) at 2.5 GHz rose by 1.35 mS, the gain did
not move, and NF at fast_hot went from 4.637 to 4.625 dB.

| corner | S11 without the junction | S11 with it |
|---|---|---|
| tt | -9.89 dB | -9.27 dB |
| slow_cold | -9.73 dB | -9.16 dB |
| slow_hot | -10.07 dB | -9.37 dB |
| fast_cold | -9.73 dB | -9.19 dB |
| fast_hot | -10.04 dB | -9.38 dB |

## Ties

MCG and MCS are one PCell each, with one dummy finger at each end. The dummy gate is tied to the
two strips beside it, which are the device's own source (rfin for MCG, vss for MCS). LVS drops
such shorted dummies, so the schematic holds no extra devices.

Magic writes the body of every rppd as a node of its own, apart from its two terminals. The 2 um
dummy strips beside the loads were rppd PCells and left two such bodies floating. They keep the
poly, pSD and SalBlock of the PCell but are drawn as plain GatPoly without PolyRes, EXTBlock and
HeatRes, so they are no resistor and sit on vss through their end contacts.

The extracted netlist still holds eight nets that touch no device (ten before). They are the
bodies of the working resistors (RL1, RL2, Rb, Rf, Rd, Ra1, Ra2 and Rt), which no drawing can tie.
Their capacitance (24.1 fF on RL2, 17.5 fF on RL1, about 5.4 fF on each 38.6 um resistor and
0.5 fF on Rt) reaches the circuit only through the floating node, instead of being spread along
the resistor. About a third of the body of a load would load its output. With 8 fF on outp and
6 fF on outn added on a scratch copy of cells/divbalun.spice, the core bench lost 0.057 dB at
slow_hot and 0.045 dB at fast_hot, which the extracted figures below leave out.

## Antenna

The Metal5 bottom plates of Cf and Cd give the MF and MD gates (1.3 um2 each) a metal ratio above
500, against 200 for Ant.b. A 0.78 um dantenna sits beside the Metal1 to Metal5 stack of each gate,
with 0.05 um of Metal1 around its own (M1.c1), and cells/feedback.spice holds them as XDf and XDd
with the anode on vss. Magic extracts the dantenna with the substrate first, as the kit's model
takes it, and signoff compares it as a diode by its area. Each adds under 1 fF to its gate.

`make antenna` runs the kit's antenna deck (antenna.drc, KLayout in batch on one thread) on
build/gds/rfcore.gds and writes build/antenna/rfcore.lyrdb. It fails on any marker, on a missing
GDS or kit deck, on a KLayout error, and on a report that can't be read or lacks any of the
rules Ant.a to Ant.i. Before the diodes the deck gave 12 markers (Ant.b on Metal5, TopMetal1 and
TopMetal2 at the four fingers), and it now gives none. The sign-off's DRC runs no antenna rules.

## Matching

- Ma1 and Ma2 have 12 fingers each over two diffusions. Each diffusion holds ABBA three times on
  shared source strips, the second with the outputs swapped, so both devices have their centroid
  on the centre line. A dummy finger at every diffusion end is tied to the drain beside it, so
  each output carries two.
- RL2 and RL1 are rppd, 20 um wide, side by side in one orientation with a 2 um dummy strip on
  each side. The loads differ in length (10.4 and 7.6 um) because the CG and CS currents differ.
- MF and MD, Cf and Cd, and Rf and Rd are drawn alike, and so are their lines.

The mirrored nets carry the wiring capacitance below, from `signoff extract signoff/rfcore.toml
rfcore` on the committed script (build/extracted/rfcore.spice). The total counts every capacitor
on the net, and the Cf and Cd plates are outp and outn above and the MF and MD gates below.

| nets | total | to vss | between the two |
|---|---|---|---|
| outp, outn | 58.7, 71.9 fF | 14.3, 15.3 fF | 1.8 fF |
| ncg, ncs | 60.3, 91.9 fF | 7.2, 43.4 fF | 0.1 fF |
| pair gates (gate1, gate2) | 17.5, 18.4 fF | 8.4, 9.6 fF | 3.7 fF |
| MF and MD gates | 17.9, 18.2 fF | 10.5, 12.3 fF | 0.0 fF |

The differences follow the scaled branches. The cascode drain and source strips couple 24.3 fF
(MC2) and 35.6 fF (MC1) between ncg and outp and between ncs and outn, and the drain strips of
MCG couple 19.9 fF to its source, rfin, where those of MCS couple 43.4 fF to vss. vb2 couples
3.0 fF to outp and 4.6 fF to outn, in the ratio of the cascode gate bars (2.5 and 5.0 fF before
the runs were drawn alike), and vb1 couples 1.2 fF to outp (1.8 fF before the run was lowered).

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
--corner CORNER`): NF rose from 3.78 to 3.94 dB at tt and from 4.53 to 4.68 dB at fast_hot, with
MCG on the substrate. The extracted NF at fast_hot is 4.64 dB with the isolated well (4.59 dB
before), so with the gate resistance it would be about 4.79 dB, under the 5 dB limit. The cascodes hold their gates through Cb2 and their noise is degenerated by
the low impedance of the cascode source. MF and the pair have gates of tens of fF behind Cf and
Ca, so their tens of ohms neither divide the signal nor add noise that matters. These were not
simulated.

## Checks

All from `make layout` and then `signoff run signoff/rfcore.toml` on the committed script, and
`make antenna`.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules are not run) |
| lvs | match (Magic and netgen), 25 devices and 11 ports, rfcore.area_um2 = 21258 |
| pex | rfcore.wiring_fF = 572.8 fF, one MOS for each finger and dummy |
| core_gain | 14.05 dB at fast_hot, at least 13 dB |
| faults | pair_drains_crossed is caught by lvs |
| antenna | no marker (`make antenna`) |

The core bench at each corner (`signoff sim signoff/rfcore.toml core --corner CORNER`, with
`--schematic` for the schematic column) gives the lowest gain from 0.4 to 2.5 GHz, at 2.5 GHz.

| corner | schematic | extracted | loss |
|---|---|---|---|
| tt | 15.82 dB | 14.97 dB | 0.85 dB |
| slow_cold | 16.74 dB | 15.80 dB | 0.94 dB |
| slow_hot | 15.63 dB | 14.63 dB | 1.00 dB |
| fast_cold | 15.81 dB | 15.12 dB | 0.69 dB |
| fast_hot | 14.79 dB | 14.05 dB | 0.74 dB |

The gains are about 0.45 dB below those with MCG on the substrate (16.28 and 15.41 dB at tt),
because the CG branch lost the gain that its gmb gave. The loss meets the 1 dB budget of the drawn
core at every corner, with none left at slow_hot. Part of it comes from the extraction writing one
device per finger, and part from the wiring, of which the drain-to-source strip coupling of the
cascodes is the largest single term. None of these runs holds the junction of the well.

## Sizes of the next design point

We built a scratch copy with Cc 74 um square, Rb 0.5 by 24 um, RL2 20 by 11.6 um and MC2 at
150 um (30 fingers) and at 130 um (26 fingers), with the cells changed alike. DRC, LVS and the
antenna deck stayed clean. At 130 um the MC2 drain bar first missed the outp rail, which now
follows. Cc 84 um square breaks MIM.g, which allows at most 5625 um2 in one MIM device, so Cc of
that size must be drawn and netlisted as two capacitors, and the script places one.

## The whole macro on the extracted core

signoff/divbalun.toml gives rfcore its layout key, so every bench there simulates the extracted
core, and the bias block and the power-down switches stay on the schematic. signoff labels these
rows "on the schematic" because those two cells have no layout, but each run's cells.spice holds
the extracted rfcore. The circuit fault cc_undersized therefore resizes Cc in the size table of
the layout as well as in the cell, and rebuilds the layout.

The extracted figures in the README come from a run before the isolated well. With the well, the
ac bench alone (`signoff sim signoff/divbalun.toml ac --corner CORNER --samples 0`) misses the
cmdr_nominal row at every corner (-28.3 dB at tt, worst -26.8 dB at slow_cold, against -30 dB),
because the CG branch lost the gain that gmb gave and the outputs unbalance. On a
scratch copy with RL2 at 11.6 um (155 ohm) and the junction added, CMDR is -31.4 dB at tt and
-29.0 dB at slow_cold, and S11 is -9.0 dB at its worst. The whole sign-off run was not repeated.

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
