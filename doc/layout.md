# rfcore layout

rfcore is the drawn core of divbalun: the CG/CS core with its cascodes and loads, MF with its load
dummy MD, the weak-inversion pair with Rt, Ca and Ra, and the gain-step shunts with their switches
(cells/gainstep.spice). layout/rfcore.py draws it from the kit's PCells (library SG13_dev, made one
at a time in the klayout module and read back with gdstk) and draws the wiring, the isolated p-well
of MCG and the dummy load strips at explicit coordinates. `make layout` writes
build/gds/rfcore.gds, which is never committed. Every device size sits in the tables at the top of
the script, copied from the cell files. Placement follows the PCell bounding boxes, so a new width,
cap size or resistor length moves its neighbours without new coordinates. `make plot` renders
doc/rfcore_layout.png from the GDS, and `make antenna` runs the kit's antenna deck on it. The kit's
main deck, which the sign-off runs, checks wide-line spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) of
each metal against its own wide part and reports no two separate shapes, so tests/test_layout.py
runs those rules as one-layer checks on the built GDS (layout/wide_space.drc), and on a copy of
the script patched to draw the vss port 2.1 um from rfin, where it reports TM2.bR at (10.93, 30.2).

The script writes only the cell tree under rfcore, so the GDS has one top cell. The kit PCells
from which the dummy load strips are copied stayed in the file as two more top cells before,
which KLayout's Layout.top_cell() and most abstract flows refuse. tests/test_layout.py builds the
GDS into a temporary folder and counts one top cell named rfcore. Beside the GDS the script writes
build/gds/rfcore.returns.json, the straps and via stacks of the supply and ground returns as it
draws them (section Supply and ground returns).

![rfcore](rfcore_layout.png)

## Floorplan

The signal runs from the bottom edge to the top edge. The CG branch is left of the centre line
and the CS branch is on the right. The cell is 205.2 by 148.3 um (rfcore.area_um2 = 30429 in the
sign-off run of signoff/rfcore.toml), 13.6 um taller than before the gain step.

- The bottom band holds Cc as two 56 um MIMs (XCc1 left, XCc2 right) with a 6.0 um gap on the
  centre line, Rb and Cb1 left of XCc1 and Cb2 right of XCc2. The top plates (gcs) meet across the
  top of the gap on TopMetal1. The Metal5 bottom plates (rfin) are joined through the gap.
- rfin is a 28 um TopMetal2 strap from the bottom edge to the sources of MCG and MF. Over the gap
  it reaches the joined bottom plates through a 3 um TopMetal1 island with TopVia2 and TopVia1
  arrays, and above Cc it reaches the source bars through one via array.
- Above Cc, from the bottom up: MF and MD, MCG and MCS, MC2 and MC1, Rt with the pair, then RL2
  and RL1. A substrate tie bar runs across the device column between each pair of rows, because
  LU.b allows no n+ active farther than 20 um from a tie. MCG sits in an isolated p-well between
  two of these bars. A ptap ring surrounds the cell.
- The cascode sources are M2 plates between the main and cascode rows. The outputs leave the
  cascode drains on 2 um M2 rails under the outer edges of RL2 and RL1, take the pair drains on the
  way, and climb to TopMetal2 above the last tie bar. From there outp and outn run as an
  equal-length pair of 2 um TopMetal2 lines over the loads to the top edge. Each drain bar reaches
  its rail even where the cascode is the narrower (MC2).
- Cf and Cd are level with the cascode drain bars, each 11.35 um from the outer edge of its own
  cascode, so that the TopMetal1 stubs from the drains to the top plates are alike (12.5 um).
  The distance is set on the CG side, where Cf keeps 1 um from the vb1 stack beside the well of
  MCG. MC1 is the wider, so Cd sits 25.5 um farther from the centre line than Cf, and MD sits as
  much farther out than MF. The MF and MD gates reach the bottom plates over alike lines of 37.0 um
  of 1.5 um Metal5.
- Ca1 and Ca2 sit above Cf and Cd, beside the loads. The cascode sources reach their top plates on
  TopMetal1 from stacks 7 um either side of the centre line, running above the output stacks.
  Ra1 and Ra2 stand just outside the tie bars and the Ca plates, their tops level with the loads.
- Rf and Rd are eight bars each, outside Ra1 and Ra2, from the top of the bottom band. Each stands
  as far from its own coupling capacitor as the other, so the MF and MD gates reach their first
  bars over alike 37.3 um Metal5 links. Both ends of each chain are at the bottom, and the vb3 end
  climbs on Metal4 to the vb3 line, because fbd and tail cross on Metal3.
- The gain-step shunts stand in a band above the loads and the bias resistors, outside the dummy
  strips (section Gain-step shunts).
- vdd is one Metal2 body: a 30 um port on the top edge, a plate between the output rails down to
  the vdd pads of RL1 and RL2, and a 5.9 um strap over the sources of both switches. vb3 (Metal3)
  and vb4 (Metal4) cross the cell above it.
- MCS's source bar reaches a vss port on the bottom edge, right of rfin, through a via stack from
  Metal2 to TopMetal2 over the whole bar and a 13.6 um TopMetal2 strap over Cc2. The strap and the
  rfin strap are TopMetal2 wider than 5 um side by side over 60.4 um, so they stand 5.0 um apart
  (TM2.bR).
- vb1 reaches the MCG gate on a 4 um TopMetal1 run that drops straight onto the inner corner of
  Cb1, 10 um below Cf. vb2 climbs from Cb2 7 um right of Cd, and its Metal1 run along the MC1 gate
  is drawn again along the MC2 gate, so that vb2 sees outp and the MF gate as it sees outn and MD.
- The MCS gate reaches the top plate of XCc2 on a 3 um TopMetal1 line straight down from a stack at
  the end of its gate bar.
- vdd reaches the well ring of MCG on Metal2 down the left side, and crosses the shunt band on
  Metal4. With Cc at 14 um (the fault cc_undersized) that column runs through the Metal2 links of
  outp, and a Metal2 crossing shorted outp to vdd.

| port | metal | place |
|---|---|---|
| rfin | TopMetal2 | bottom edge, centre |
| outp, outn | TopMetal2 | top edge, either side of the centre line |
| vb1 | Metal3 | left edge, bottom |
| fbd | Metal3 | left edge, level with MF |
| vb2 | TopMetal1 | over Cb2, bottom right |
| vb3, vb4 | Metal3, Metal4 | left edge, top |
| tail | Metal3 | right edge |
| gstep_b | Metal3 | left edge, level with the switch gates |
| gstep | Metal3 | left edge, a 3 um stub below gstep_b that reaches no device |
| vdd | Metal2 | top edge, centre, 30 um wide |
| vss | TopMetal2 | bottom edge, right of rfin, 13.6 um wide, 5.0 um from rfin |
| vss | Metal1 | substrate ring, on the same net |

gstep reaches no device inside the core (cells/gainstep.spice takes it only as a pin). Magic
extracts the labelled stub as the port gstep, and netgen matches it with the schematic's pin with
no warning, so the sign-off accepts a port that connects to nothing.

## Isolated p-well

MCG sits in the kit's isolated p-well with its body on its source, rfin, so that the CG device
has no body effect. nBuLay (32/0) lies under the device and reaches the outer edge of a 1.05 um
NWell ring, which is tied to vdd through one column of contacts on its left side. The ring has no
n+ ring of its own, because LU.d would then want a contact every 12 um and the gate bars of MCG
cross the ring on Metal1 at the top and bottom. A 0.3 um ptap inside the well, 0.21 um left of the
outer dummy finger, ties the body to the rfin source bar. The inner edge of the ring keeps the
0.39 um of nmosi.c from every active, and the nBuLay then encloses the active by 1.44 um against
the 1.24 um of nmosi.b. MCG did not change, so the well is still 17.91 by 5.78 um (103.5 um2,
perimeter 47.4 um) inside a 20.01 by 7.88 um ring.

Magic (whose IHP tech file reads nBuLay as dnwell) extracts the NMOS body inside the well as a
net of its own, joined to the source by the body tie, and the ring as a dnwell node on vdd. It
extracts no device and no capacitance for the junction between the well and the ring. LVS matches
a schematic with the bulk on the source and no isolbox, and fails with the bulk on vss. With an
isolbox line in the schematic, signoff hands LVS to the kit's KLayout deck and fails it, and pex
refuses to run ("Magic can't extract the isolbox"). The junction is therefore held outside
rfcore, as XISO (isolbox, w=20.01u l=7.88u, between rfin and vdd) in cells/divbalun.spice, so
every bench of the macro and the core bench see it. The kit's model puts 119 fF on it at 0 V, and
87.6, 85.7 and 84.0 fF at 1.08, 1.2 and 1.32 V of reverse bias.

## Ties

MCG and MCS are one PCell each, with one dummy finger at each end. The dummy gate is tied to the
two strips beside it, which are the device's own source (rfin for MCG, vss for MCS). LVS drops
such shorted dummies, so the schematic holds no extra devices.

Magic writes the body of every rppd as a node of its own, apart from its two terminals. The 2 um
dummy strips beside the loads keep the poly, pSD and SalBlock of the PCell but are drawn as plain
GatPoly without PolyRes, EXTBlock and HeatRes, so they are no resistor and sit on vss through
their end contacts.

The extracted netlist holds 24 nets that touch no device (eight before Rf and Rd were split),
besides the port gstep. They are the bodies of the working resistors, which no drawing can tie:
RL2 (30.5 fF), RL1 (17.8 fF), Rsh2 and Rsh1 (6.7 and 4.1 fF), Ra1 and Ra2 (5.5 and 5.8 fF), Rb
(3.1 fF), Rt (0.5 fF) and the 16 bars of Rf and Rd (about 7 fF each, 6 fF of it to vss), from
`signoff extract signoff/rfcore.toml rfcore` on the committed script. This capacitance reaches the circuit only through the
floating node instead of being spread along the resistor, so the extracted figures leave it out.

## Rf and Rd

Rf and Rd are 400 um of 0.5 um rppd each (203 kohm), drawn as eight bars of 50 um at a 1.5 um
pitch and joined end to end on Metal1. Four bars of 100 um would not fit between the bottom band
and the vdd bar without a taller cell. The sign-off LVS merges series resistors before it compares them, so the
eight bars match the single XRf and XRd of cells/feedback.spice. A scratch build with 48 um bars
failed LVS ("XRf is rppd W=0.5 L=400 in the schematic and W=0.5 L=384 in the layout"), so the
merged length is compared and the cell file stays as it is.

The kit's rppd model puts half of the body capacitance of a device at each of its two ends
(about 19 fF for 400 um, 2.4 fF for 50 um). The single XRf of the schematic therefore holds 19 fF
on the MF gate, which shunts much of its own noise there, while the extracted bars hold 2.4 fF at
the gate and the rest along the chain. We put the eight bars of Rf and Rd into a scratch copy of
cells/feedback.spice and ran `signoff sim signoff/divbalun.toml noise --corner fast_hot
--schematic`. NF max went from 4.30 to 4.54 dB at 0.4 GHz, and the core bench gained 0.02 to
0.04 dB. The noise bench on the extracted core (`signoff sim signoff/divbalun.toml noise --corner
fast_hot`) gives 4.44 dB, because its wiring adds to the gate capacitance. The schematic figure is
therefore optimistic by about 0.14 dB at fast_hot. cells/feedback.spice therefore holds Rf and Rd
as the drawn bars.

## Gain-step shunts

Rsh2 (rppd, 20 by 3.15 um) with Msw2 (sg13_lv_pmos, 18 fingers of 5 um) serves outp on the left,
and Rsh1 (20 by 1.79 um) with Msw1 (30 fingers) serves outn on the right, mirrored about the
centre line. Each shunt stands 1 um outside the dummy strip of its load, 1 um above the tops of
the loads and of Ra1 and Ra2, and its switch stands centred over it. Both shunts have their near
end at the same height, so the two output links are alike.

- The output rail climbs 3 um wide on Metal2 past the outer edge of its load and turns onto the
  near end pad of its shunt in a 1.7 um link, 15.9 um from the load's end pad to the top of the
  link.
- The drain bar of the switch drops straight onto the far end pad of its shunt over the width of
  the device.
- The gates are contacted between the shunt and the switch. From the inner end of each gate bar a
  1 um Metal3 line, gstep_b, runs to the left edge.
- Each switch sits in its own n-well, tied by a strip of n+ contacts 0.7 um above its active,
  under the vdd strap, which covers the source bar.

Only the shunts and the switches hold Metal1 in the band, so the dummy strips' ties to the ring,
the output rails and the Metal4 lines from Ra1 and Ra2 to vb4 cross it.

The sign-off run of the committed tree (ac bench at tt) gives a step of 9.64 dB at 1 GHz on the
extracted core, with the lowest gain 14.82 dB in high gain and 7.52 dB in low gain, and S11 at
most -8.85 and -9.88 dB. The drains carry 28.7 fF of wiring on sh1 and 21.6 fF on sh2, of it
20.2 and 12.3 fF to vdd, most of it the coupling of each drain strip to the source strips beside
it (`signoff extract signoff/rfcore.toml rfcore`).

Each end pad of a shunt takes 41 Via1 cuts, 0.49 ohm at the worst corner, and the climbing rail is
0.55 ohm, so the wiring adds about 1.5 ohm in series with the 68 and 41 ohm of the shunts with their
switches. The extraction holds none of it. Metal1 grown 0.9 um below the near end pads would have
held three rows of cuts, but Magic counts the Metal1 of an rppd end pad, and the Metal1 drawn onto
it, as source area of the shorted dummy on the same net. The extracted outputs then carried
18.0 um2 more junction (as of that dummy from 31.98p to 49.94p on outp), and in that scratch
build the core bench lost 0.13 dB at tt (15.07 to 14.94 dB, `signoff sim signoff/rfcore.toml core
--corner tt`), so the pads stay as the PCell draws them.

## Supply and ground returns

The extraction holds capacitance only, so the netlist that every bench simulates holds none of the
resistance of these paths. Each path carries the core's DC current and its signal return.
layout/rfcore.py records each strap (layer, length along the current, width) and each via stack
(cuts on each via layer) of these paths as it draws them, and writes them to
build/gds/rfcore.returns.json with the digest of the GDS. layout/returns.py, the command bench
returns of signoff/divbalun.toml, checks that each path's net is a port of the extracted rfcore,
and sums the squares and cuts at the kit's worst-case sheet and via resistance (the high-resistance
variant of the kit's Magic extraction rules): 0.135 ohm per square on Metal1, 0.103 on Metal2 to
Metal5, 0.021 on TopMetal1 and 0.015 on TopMetal2, 20 ohm a cut of Via1 to Via4, 4 ohm of TopVia1
and 2.2 ohm of TopVia2. The figures below are from `signoff sim signoff/divbalun.toml returns
--corner tt` on the committed script.

| path | straps | via stacks | sum | limit |
|---|---|---|---|---|
| vss port to the MCS source bar (return_vss) | TopMetal2, 73.8 um by 13.6 um, 0.081 ohm | Via2, Via3 and Via4 616 cuts each, TopVia1 155, TopVia2 26, 0.208 ohm | 0.289 ohm | 0.5 ohm |
| vdd port to the vdd pad of RL1 (return_vdd_rl1) | Metal2, 26.4 um by 16.0 um, 0.170 ohm | Via1 132 cuts, 0.152 ohm | 0.322 ohm | 1 ohm |
| vdd port to the vdd pad of RL2 (return_vdd_rl2) | Metal2, 21.0 um by 16.0 um, 0.136 ohm | Via1 132 cuts, 0.152 ohm | 0.287 ohm | 1 ohm |
| vdd port to the source bar of Msw1 (return_vdd_shunt1) | Metal2, 10.5 um by 30 um and 27.3 um by 5.9 um, 0.513 ohm | none | 0.513 ohm | 1 ohm |
| vdd port to the source bar of Msw2 (return_vdd_shunt2) | Metal2, 10.5 um by 30 um and 24.2 um by 5.9 um, 0.459 ohm | none | 0.459 ohm | 1 ohm |

- vss: a via stack from Metal2 to TopMetal2 covers the source bar of MCS, 26.9 by 5.1 um, and a
  TopMetal2 strap runs from it to the vss port on the bottom edge, right of rfin. TopMetal2 is the
  one metal free over the top plate of Cc2, since a lower metal there would sit under its Metal5
  bottom plate and load rfin. The stack keeps 1.64 um (TM1.b) from the TopMetal1 feed of the MCS
  gate. The substrate ring and the tie bars stay, on the same net, and the ring keeps its own vss
  label.
- vdd: the port is 30 um of Metal2 on the top edge, which widens into a 33 um plate between the
  output rails down to the load pads. Metal1 covers 2 um from each load's vdd pad up, which holds
  four rows of Via1. A 5.9 um Metal2 strap runs from the plate over the source bars of both
  switches and on to the left, where vdd goes down to the well ring of MCG.
- Each vdd strap is counted at the width of the load's via field or of the strap, not of the
  whole plate, and each switch's strap to the far end of its source bar.

Each path ends at the device's own bar or pad. The Via1 cuts between a transistor's source bar
and its fingers, four to a strip, are part of the device as in every multi-finger device of the
core and are counted in no row: 116 cuts for MCS (0.17 ohm at the worst corner), 44 for Msw1
(0.45 ohm) and 28 for Msw2 (0.71 ohm). Before this change the source bar of MCS reached vss only
through the 1 um Metal1 tie bars and ring, about 5 ohm by the estimate of design review H4.

## Antenna

The top plates of XCc1 and XCc2 are on gcs and the bottom plates on rfin, which reaches diffusion
at the MCG and MF sources. The MIM sits between Metal5 and TopMetal1 through Vmim, which the
kit's antenna deck does not join, and the rppd bodies are PolyRes, not GatPoly, so Rb, Rf, Rd and
Ra end the gate nets. Cf and Cd are 8 um, and no gate net needs a diode, so cells/feedback.spice
holds no XDf and XDd and the layout draws none.

We summed the metal of each gate net with a scratch KLayout script that joins the layers as the
deck does. The deck itself reports only markers. The gstep_b row is from the committed script,
the others from the script before the gain step, which left those nets as they were.

| gate net | gate area | metal, Metal1 to TopMetal2 | ratio |
|---|---|---|---|
| gcs (MCS) | 33.8 um2 | 6350 um2, of it 6147 um2 in the two top plates | 188 |
| MF gate | 1.3 um2 | 133 um2 | 102 |
| MD gate | 1.3 um2 | 133 um2 | 102 |
| vb1 (MCG) | 19.5 um2 | 1412 um2 | 72 |
| vb2 (MC1, MC2) | 61.1 um2 | 1483 um2 | 24 |
| gate1, gate2 (pair) | 7.8 um2 each | 413 and 424 um2 | 53, 54 |
| gstep_b (Msw1, Msw2) | 20.8 um2 | 144 um2, of it 130 um2 in the Metal3 line | 7 |

Ant.b allows 200 without a diode. gcs keeps 6 percent, about 410 um2 of metal, so any further
metal on gcs (a wider feed, a third plate) must be checked with `make antenna`.

`make antenna` runs the kit's antenna deck (antenna.drc, KLayout in batch on one thread) on
build/gds/rfcore.gds and writes build/antenna/rfcore.lyrdb. It fails on any marker, on a missing
GDS or kit deck, on a KLayout error, and on a report that can't be read or lacks any of the
rules Ant.a to Ant.i. It gives no marker on the committed script. The sign-off's DRC runs no
antenna rules.

## Matching

- Ma1 and Ma2 have 12 fingers each over two diffusions. Each diffusion holds ABBA three times on
  shared source strips, the second with the outputs swapped, so both devices have their centroid
  on the centre line. A dummy finger at every diffusion end is tied to the drain beside it, so
  each output carries two.
- RL2 and RL1 are rppd, 20 um wide, side by side in one orientation with a 2 um dummy strip on
  each side. The loads differ in length (13 and 7.6 um) because the CG and CS currents differ.
- XCc1 and XCc2 are alike and mirrored about the centre line.
- MF and MD, Cf and Cd, and Rf and Rd are drawn alike, and so are their lines.
- Rsh2 and Rsh1 with their switches are mirrored about the centre line, with alike links to the
  output rails. They differ in length and width (3.15 and 1.79 um, 18 and 30 fingers) because
  they shunt different loads.

The mirrored nets carry the wiring capacitance below, from `signoff extract signoff/rfcore.toml
rfcore` on the committed script (build/extracted/rfcore.spice). The total counts every capacitor
on the net, and the Cf and Cd plates are outp and outn above and the MF and MD gates below.

| nets | total | to vss | between the two |
|---|---|---|---|
| outp, outn | 57.1, 91.7 fF | 17.7, 18.8 fF | 1.8 fF |
| ncg, ncs | 53.9, 109.3 fF | 7.2, 46.8 fF | 0.1 fF |
| pair gates (gate1, gate2) | 17.9, 19.6 fF | 9.3, 10.2 fF | 3.7 fF |
| MF and MD gates | 11.2, 10.2 fF | 5.3, 7.7 fF | 0.0 fF |
| shunt drains (sh2, sh1) | 21.6, 28.7 fF | 2.3, 2.9 fF | 0.0 fF |

The differences follow the scaled branches. The cascode drain and source strips couple 18.7 fF
(MC2, 26 fingers) and 48.4 fF (MC1, 72 fingers) between ncg and outp and between ncs and outn,
and the drain strips of MCG couple 19.9 fF to its source, rfin, where those of MCS couple 46.8 fF
to vss, 2.7 fF more than before the vss stack covered the MCS source bar. vb2 couples 2.6 fF to
outp and 5.9 fF to outn. The gain-step band added 9.3 and 9.6 fF to outp and outn, 5.6 and 6.2 fF
of it to vss, with the climbing rails, the links and the near end pads. The MF gate couples 1.5 fF to its own
source (rfin) and 0.8 fF to its drain (fbd), where the terminals of MD are all on vss. It also
couples 2.0 fF to vb1, where the vb1 run crosses the MF gate line and the Rf link, and the MD gate
0.6 fF to gcs, where the MCS gate feed crosses the MD gate line. To the AC grounds (vss, vb1, vb2
and vdd) the two gates carry 7.8 and 8.3 fF. The MD gate gained 0.4 fF to vss when the vss return
was drawn over its Metal5 line.

## Gate resistance

The kit's default sg13_lv_nmos instance carries a gate-resistance term of its own, with its
noise, in every simulation. An operating point of MCS as instanced in cells/cgcs_core.spice
reports @n.xmcs.nsg13_lv_nmos[rg] of 0.39 ohm at tt (0.67 ohm for MCG, 10.0 ohm for MF), and the
extracted netlist, which holds one 5 um device a finger, carries the same term finger by finger.
rshg and rgo of the lv parameter file apply only with rfmode = 1, which no netlist sets. The
poly, the contacts and the wiring outside that term are what the simulations leave out, and the
extraction is capacitance only.

We estimated that part by hand from the kit's ITF values: silicided GatPoly 7 ohm/sq, 15 ohm for
a poly contact, 9 ohm for each Via1 to Via4 cut, 2.2 ohm for a TopVia1 cut, 0.110 ohm/sq Metal1,
0.088 ohm/sq Metal2 to Metal5 and 0.018 ohm/sq TopMetal1. The cut counts are those of the drawn
stacks. Every finger is 5 um by 0.13 um, so its poly is 38.5 squares. A finger fed from one end
has 7 x 38.5 / 3 = 90 ohm plus its contact (105 ohm). Fed from both ends it has 7 x 38.5 / 12 =
22 ohm plus two contacts in parallel (30 ohm). Where a device is fed from both ends, the far row
reaches the feed stack on Metal2 and Metal4 and is counted in parallel with the near row below
Metal4.

| device | fingers | fed from | fingers in parallel | gate bars | feed | total |
|---|---|---|---|---|---|---|
| MCS | 52 | both ends | 0.6 ohm | 0.65 ohm | 1.4 ohm, a 36-cut stack to TopMetal1 and 18 um of 3 um TopMetal1 to XCc2 | 2.6 ohm |
| MCG | 30 | both ends | 1.0 ohm | 0.4 ohm | 1.8 ohm, a 36-cut stack and 88 um of 4 um TopMetal1 to Cb1 | 3.2 ohm |
| MC1 | 72 | one end | 1.5 ohm | 1.9 ohm | 5.0 ohm, 23 um of Metal1, a 16-cut stack and 54 um of 2 um TopMetal1 to Cb2 | 8.4 ohm |
| MC2 | 22 | one end | 4.8 ohm | 0.6 ohm | 11.3 ohm, through the centre bridge, the whole MC1 bar and its feed | 16.7 ohm |
| MF, MD | 2 | one end | 52 ohm | | 11 ohm, a 4-cut stack to Metal5 and 37 um of 1.5 um Metal5 to Cf (Cd) | 63 ohm |
| Ma1, Ma2 | 12 | one end | 8.8 ohm | | about 25 ohm to the Ca bottom plate (single-cut vias on the pads) | 34 ohm |

The MCS estimate is the 2.6 ohm of release one. MCG is 0.4 ohm higher, because Cb1 moved out
with the wider bottom band. MC1 and MC2 follow the new finger counts. The MCS gate resistance adds
noise in series with the source, and MCG's is largely cancelled. On a scratch copy of the
committed schematic (not committed) with 2.6 ohm in series with the MCS gate and 2.8 ohm with the
MCG gate, `signoff sim signoff/divbalun.toml noise --corner fast_hot --schematic` put NF max from
4.30 to 4.43 dB (+0.13 dB). With 3.2 ohm on MCG it gave 4.43 dB as well. This is a schematic
figure. On the extracted NF of 4.44 dB at fast_hot it would give about 4.57 dB, under the 5 dB
limit. The cascodes hold their gates through Cb2 and their noise is degenerated by the low
impedance of the cascode source. MF and the pair have gates of tens of fF behind Cf and Ca, so
their tens of ohms neither divide the signal nor add noise that matters. The cascodes, MF and the
pair were not simulated with their estimates.

## Checks

All from `make layout` and then `signoff run signoff/rfcore.toml` on the committed script, and
`make antenna`.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules are not run) |
| lvs | match (Magic and netgen), 40 devices and 13 ports as netgen counts them, rfcore.area_um2 = 30429 |
| pex | rfcore.wiring_fF = 886.2 fF, one MOS for each finger and dummy |
| core_gain | 14.10 dB at fast_hot, at least 13 dB |
| faults | pair_drains_crossed is caught by lvs |
| antenna | no marker (`make antenna`) |

The lowest gain from 0.4 to 2.5 GHz, at 2.5 GHz, comes from the sign-off run of the committed
tree for the extracted column (core_gain, equal to the ac bench's gain row), and from `signoff
sim signoff/divbalun.toml ac --corner CORNER --samples 0 --schematic` on the same tree for the
schematic column.

| corner | schematic | extracted | loss |
|---|---|---|---|
| tt | 16.01 dB | 14.82 dB | 1.19 dB |
| slow_cold | 16.78 dB | 15.47 dB | 1.31 dB |
| slow_hot | 15.63 dB | 14.26 dB | 1.37 dB |
| fast_cold | 16.20 dB | 15.21 dB | 0.99 dB |
| fast_hot | 15.15 dB | 14.10 dB | 1.06 dB |

Both columns hold the gain-step shunts with their switches off. The loss exceeds the 1 dB budget
of the drawn core by up to 0.37 dB at slow_hot, and by 0.19, 0.31 and 0.06 dB at tt, slow_cold and
fast_hot. Before the gain step it was 0.68 to 1.01 dB. It grew with the shunt band, which adds
9 fF of wiring on each output and 22 to 29 fF on the switch drains (section Matching), none of it
in the schematic. Part of the rest comes from the extraction writing one device per finger, and part from
the wiring, of which the drain-to-source strip coupling of the cascodes is the largest single
term. About 0.03 dB goes the other way, because the eight bars of Rf and Rd put less of their
capacitance on the MF and MD gates than the single bars of the schematic.

## The whole macro on the extracted core

signoff/divbalun.toml gives rfcore its layout key, so every bench there simulates the extracted
core, and the bias block and the power-down switches stay on the schematic. signoff labels these
rows "on the schematic" because those two cells have no layout, but each run's cells.spice holds
the extracted rfcore. The circuit faults cc_undersized and rl1_copied_from_rl2 therefore resize
their part in the size tables of the layout as well as in the cell, and rebuild the layout. Both
faulted layouts pass DRC and match their patched cells, so the benches run on them.

In the sign-off run of signoff/divbalun.toml on the committed script both circuit faults are
caught by cmdr_nominal, at -17.30 dB at worst (cc_undersized, fast_hot) and -17.78 dB
(rl1_copied_from_rl2, fast_cold) against -30 dB. An earlier ac run at tt on copies with Cf and Cd
at 4.5 um gave -18.0 and -19.0 dB.

The planted fault shunt_gate_on_gstep draws the gates of both switches on gstep instead of gstep_b,
in cells/gainstep.spice and in the layout alike, so LVS still matches. In high gain the switches
are then on and the high-gain run reads about the low-gain figure. In the sign-off run of the
committed tree the gain row catches it at every corner, from 5.76 dB (fast_hot) to 8.84 dB against
13 dB.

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
signoff/divbalun.toml` then took 7.0 minutes of wall time and 38.8 CPU minutes, at the earlier
design point.

The gain step added the low-gain two-tone bench and the mode change, which doubles the wake-up
record to 4.4 us, and the first sign-off run with them took 124.7 CPU minutes. The steps were
doubled again, 15.625 ps for both two-tone benches (64 points a ns) and 80 ps for the wake-up
bench (25 steps a period of the 0.5 GHz tone, against the 16 that its measurement requires), each
checked against the finer step on the extracted core at its worst corner:

| bench | corner | old step | new step |
|---|---|---|---|
| twotone | slow_hot | IIP3 +4.7052 dBm, -20 dBm IIP3 +2.0887 dBm, IIP2 +21.3025 dBm | IIP3 +4.7056 dBm, -20 dBm IIP3 +2.0967 dBm, IIP2 +21.2989 dBm |
| wakeup | slow_cold | settle 0.435866 us, mode change 3.722 ns | settle 0.43594 us, mode change 3.725 ns |

CI prints the run time of each bench and corner after each configuration (design/bench_times.py,
from the times of the files in each run folder). In the CI run of the committed tree the three
configurations ran side by side and took 662 s in all, the longest runs being the wake-up bench
(316 to 364 s a corner), the twotone bench (294 to 304 s) and the twotone_low bench (127 to
180 s).
