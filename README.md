# divbalun

divbalun is a wideband inductorless balun-LNA hard macro for the multi-band radio of a wireless
microcontroller. It takes one 50 ohm antenna input from 0.4 to 2.5 GHz and drives the on-chip
passive mixer with a balanced differential signal. It is built on IHP SG13G2 sg13_lv devices at
1.2 V (1.08 to 1.32 V, -40 to 85 C), with a power-down pin and a 10 dB gain step for
strong-signal bands.

The core is a common-gate/common-source noise-cancelling balun after "A Linear Wideband CMOS
Balun-LNA With Balanced Loads" (Section II), with rppd loads. The two branches are balanced in
gain rather than in transconductance: the CS device carries 1.8 times the CG device's current
into a load 0.6 times as large (RL1 102 ohm, RL2 172 ohm), so the outputs sit at different DC.
The specification's identical-gm branches with equal rsil loads were tried and miss the NF and
S11 rows (doc/specified_branches.md). MCG sits in an isolated p-well with its body on rfin, so
that its second-order term follows the CS branch's. A positive-feedback device MF, its gate
driven from outp through a small Cf, holds the input match. A weak-inversion NMOS pair on the
outputs cancels part of the third-order term of the core (post-distortion): a degenerated
differential pair whose drains sit on the outputs of the same phase as its gates, so that its
compressive third-order current opposes the core's. A wide-swing cascode mirror biases
everything from a 100 uA reference.

In low gain a PMOS switch on gstep_b puts an rppd shunt from each output to vdd (Rsh about
0.4 RL, the switch a third of it at tt), and a second NMOS in series with the pair's footer turns
the pair off, because the smaller output swing leaves it nothing to cancel. The input side is
the same in both modes, so the match moves only through MF's term, which improves S11.

```
                       vdd                        vdd
             +----------+---------+                |
            RL         RL         |          [header, pd]
             |          |         |                |
   outp -----+--Ma1 d   +--Ma2 d--+-- outn        MF drain
             |          |                          |
            MC2 vb2    MC1 vb2        outp --Cf--- MF gate (vb3 via Rf)
             | ncg      | ncs                      |
            MCG vb1    MCS (vb1 via Rb)   rfin --- MF source
             |          |
   rfin -----+----Cc----+ (MCS gate)
             |
       LB (off chip)         Ma1 gate <-Ca- ncg, Ma2 gate <-Ca- ncs, bias vb4 via Ra,
                             sources on Rt (600 ohm), footer (en) to vss

   iref --[pass, pd]-- bias mirror --> vb1 vb2 vb3 vb4    [shunts, pd, on vb1..vb4]

   outp --Rsh2--[PMOS, gstep_b]-- vdd      outn --Rsh1--[PMOS, gstep_b]-- vdd
   pair tail --[footer, en]--[NMOS, gstep_b]-- vss
```

## Results

The datasheet, doc/datasheet.md, gives the results with the pins, operating conditions, curves,
the model's agreement and what is not met. The figures come from `signoff run signoff/divbalun.toml` (`make signoff`), which runs each bench
at each of the five locked corners (tt; ss -40 C and 85 C at 1.08 V with worst-case passives; ff
-40 C and 85 C at 1.32 V with best-case passives). rfcore is simulated from its extracted layout
(Magic, capacitance only) and the bias block and power-down switches from the schematic, so the
source column says extracted. signoff labels such rows "on the schematic" because two of the
three cells have no layout. The worst column names its corner.

Figures of the sign-off run of the committed tree (`signoff run signoff/divbalun.toml`, beside
signoff/rfcore.toml, about 9.5 minutes on 8 cores).

| row | limit | tt | worst | bench | source |
|---|---|---|---|---|---|
| differential gain, 0.4 to 2.5 GHz | >= 13 dB | 14.82 dB | 14.10 dB (fast_hot) | ac | extracted |
| S11 over band | <= -8 dB | -8.85 dB | -8.71 dB (fast_cold) | ac | extracted |
| NF over band, source at 290 K | <= 5 dB | 3.55 dB | 4.27 dB (fast_hot) | noise | extracted |
| IIP3, 1.00 and 1.01 GHz, -30 dBm per tone | >= -9 dBm | +8.04 dBm | +4.88 dBm (slow_hot) | twotone | extracted |
| CMDR over band, 16 mismatch seeds at tt | <= -22 dB | -30.92 dB (seed 15) | | ac | extracted |
| wake-up to within 1 dB | <= 2 us | 0.339 us | 0.436 us (slow_cold) | wakeup | extracted |
| active power | <= 10 mW at tt | 9.14 mW | | supply | extracted |
| power-down current (stretch) | <= 1 uA at fast_hot | | 0.479 uA (fast_hot) | supply | extracted |
| stability mu, 10 MHz to 20 GHz | >= 1 | 1.140 | 1.127 (slow_cold) | stability | extracted |
| 1 GHz gain in transient | >= 13 dB | 17.53 dB | 16.42 dB (fast_hot) | twotone | extracted |
| IIP2 from the model, 16 mismatch samples (stretch) | >= +25 dBm | +22.15 dBm (no mismatch) | +21.42 dBm (sample 7), unmet | model | model |
| model gain at 1 GHz against transistors | <= 0.5 dB | 0.009 dB | 0.010 dB (slow_cold) | model | model |
| drawn core gain (signoff/rfcore.toml) | >= 13 dB | 14.82 dB | 14.10 dB (fast_hot) | core | extracted |

Every row above is judged in high gain, with the gain-step switches present and off. Against the
core before the gain step (the last release's sign-off run), the off switches cost 0.80 to
0.98 dB of gain and 0.03 to 0.05 dB of NF at 2.5 GHz over the corners (doc/operating_point.md).

NF holds the gate-resistance term of the kit's device model with its noise, but not the poly,
contacts and wiring outside it, which the capacitance-only extraction leaves out. A schematic run
with the hand estimate (2.6 ohm on MCS, 2.8 ohm on MCG) adds 0.13 dB at fast_hot, which would put
the extracted figure near 4.40 dB (doc/layout.md).

Low gain, (gstep, gstep_b) = (1, 0), project rows of the same run:

| row | limit | tt | worst | bench | source |
|---|---|---|---|---|---|
| gain step, high less low gain at 1 GHz | 8 to 12 dB | 9.64 dB | 8.68 dB (slow_hot), 10.42 dB (fast_cold) | ac | extracted |
| lowest low-gain gain, 0.4 to 2.5 GHz | | 7.52 dB | 5.94 dB (fast_hot) | ac | extracted |
| low-gain S11 over band | <= -8 dB | -9.88 dB | -9.71 dB (fast_cold) | ac | extracted |
| low-gain NF over band | <= 8 dB | 5.77 dB | 6.83 dB (fast_hot) | noise | extracted |
| low-gain IIP3, -20 dBm per tone | >= +5 dBm | +8.28 dBm | +7.16 dBm (slow_cold) | twotone_low | extracted |
| low-gain IIP3 at -30 and -20 dBm within 1 dB | <= 1 dB | 0.28 dB | 0.30 dB (fast_hot) | twotone_low | extracted |
| low-gain CMDR, 16 mismatch seeds at tt | <= -22 dB | -32.88 dB (seed 15) | | ac | extracted |
| mode change to within 1 dB, worse way | <= 1 us | 0.0035 us | 0.0042 us (slow_cold) | wakeup | extracted |
| low-gain power over high-gain power | <= 5 percent | +0.54 percent | +0.93 percent (slow_hot) | supply | extracted |
| low-gain power | <= 10 mW at tt | 9.19 mW | | supply | extracted |
| power-down current with gstep high (stretch) | <= 1 uA | | 0.422 uA (fast_hot) | supply | extracted |

The lowest low-gain gain has no row, and the row that judges it is the gain step. In low gain
the outputs sit at 1.08 and 1.07 V at tt (0.78 and 0.75 V in high gain, supply bench).

Project rows of signoff/divbalun.toml in high gain, from the same run:

| row | limit | worst | source |
|---|---|---|---|
| gain over 16 mismatch seeds at fast_cold | >= 13 dB | 14.49 dB (seed 7) | extracted |
| CMDR without mismatch | <= -30 dB | -30.98 dB (slow_cold) | extracted |
| stability mu, 10 MHz to 100 GHz | >= 1 | 1.022 (slow_cold) | extracted |
| IIP3 at -30 and -20 dBm per tone within 1 dB | <= 1 dB | 2.67 dB (slow_cold), unmet | extracted |
| IM3 benefit of the pair (en low against en high) | >= 0 dB | 1.84 dB (fast_cold) | extracted |
| IIP2 on the transistors, f2 - f1 at 10 MHz (stretch) | >= +25 dBm | +21.31 dBm (slow_hot), unmet | extracted |
| iref pin compliance | >= 0.25 V | 0.341 V (slow_cold) | extracted |
| footer drop, footer and gain-step switch | <= 1 mV | 0.414 mV (slow_hot) | extracted |
| supply current with the iref pin open | <= 10 uA | 1.99 uA (fast_hot) | extracted |
| return resistance, MCS source to vss port | <= 0.5 ohm | 0.289 ohm | drawing |
| return resistance, vdd port to RL1, RL2, Msw1, Msw2 | <= 1 ohm | 0.322, 0.287, 0.513, 0.459 ohm | drawing |

The return rows are computed from the drawn straps and via stacks at the kit's worst-case sheet
and via resistance (layout/returns.py). The simulated netlist holds none of this resistance.

IIP2 on the transistors (row iip2_transistor) is read on vod at the macro's pins from the
-30 dBm run, f2 - f1 at 10 MHz with the fixture's 33 nH choke, in two windows under the tones
(100 to 200 ns and 200 to 300 ns) that must agree within 1 dB. It is +22.11 dBm at tt, +21.47 at
slow_cold, +21.31 at slow_hot, +22.93 at fast_cold and +22.65 dBm at fast_hot. The two branches'
products agree within 5 to 13 percent, but the CG branch's product returns through the choke
and leaves a part in quadrature on vod (doc/operating_point.md). doc/iip2_records.md gives IIP2
over the tone spacing, at f1 + f2 and over 16 mismatch samples beside the model, made before the
gain step and not rerun.

The pair's IM3 benefit in high gain is 3.42 dB at tt, 3.72 dB at slow_cold, 2.16 dB at slow_hot,
1.84 dB at fast_cold and 4.30 dB at fast_hot (row pair_benefit). In low gain the pair is off.
`make pairless` and `make mismatch` were last run on release one's core and were not rerun.

Device-level rows inside rfcore are in signoff/operating.toml, on the schematic, from `signoff
run signoff/operating.toml` in the same CI run:

| row | limit | worst | source |
|---|---|---|---|
| VDS - VDsat at DC, RF and bias devices, high gain | >= 50 mV | 66.8 mV (fast_cold) | schematic |
| the same in low gain and in the states (1, 1) and (0, 0) | >= 50 mV | 66.8 mV (fast_cold) | schematic |
| VDS - VDsat at the -20 dBm two-tone peak, high gain | >= 0 mV | -120.5 mV (slow_hot, MC1), unmet | schematic |
| the same in low gain | >= 0 mV | 52.8 mV (slow_cold) | schematic |
| pair gm/ID over its own peak | >= 0.85 | 0.864 (slow_cold) | schematic |
| bias loop phase margin, three loops | >= 45 deg | 93.5 deg (replica, fast_cold) | schematic |
| bias loop gain margin, three loops | >= 10 dB | 21.7 dB (replica, fast_hot) | schematic |
| branch and pair currents | within 5 and 20 percent of tt | met | schematic |

The crossing runs (`make crossings`, doc/crossings.md, schematic) meet every row at the four
crossings, with the least headroom 58.9 mV (MCG) at ff, worst-case passives, 85 C and 1.08 V.
They were made before the gain step and were not rerun. How the operating point and the gain
step were chosen is in doc/operating_point.md. signoff/pending lists every row that is not met
and every part that is not built yet.

## Layout

rfcore (the CG/CS core with its cascodes and loads, MF with its dummy, the pair with Rt, and the
gain-step shunts with their switches) is drawn by layout/rfcore.py, a gdstk script that places the kit's PCells and draws the wiring at
explicit coordinates. MCG sits in an isolated p-well with its body on rfin. `make layout` writes
build/gds/rfcore.gds, and `signoff run signoff/rfcore.toml` runs DRC (the kit's KLayout deck), LVS
(Magic and netgen), the extraction and the core_gain row at every corner. `make antenna` runs the
kit's antenna deck, which the sign-off does not run. The kit's main deck reports no wide-line
spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) between two separate shapes, so `make test` runs those
rules as one-layer checks on rfcore (layout/wide_space.drc). doc/layout.md covers the floorplan, the
isolated well and its junction (held by cells/divbalun.spice), Rf and Rd, the shunts, the supply
and ground returns, antenna ratios, matching, gate resistance and the loss against the schematic.
The extraction holds capacitance only, so the resistance of the returns is computed from the
drawing: layout/rfcore.py records their straps and via stacks in build/gds/rfcore.returns.json,
and the command bench returns (layout/returns.py) prints each path at the kit's worst-case sheet
and via resistance for the rows return_vss (at most 0.5 ohm) and return_vdd_rl1, return_vdd_rl2,
return_vdd_shunt1 and return_vdd_shunt2 (at most 1 ohm each) of signoff/divbalun.toml. The bias
block and the power-down switches are not drawn.

![rfcore layout](doc/rfcore_layout.png)

## Model

model/ holds a Python model of the drawn core that extends the reference's eqs. 1, 3, 4 and 5 to
9: every element of the extracted rfcore at its admittance at the macro's own operating point,
the bias lines, choke and mixer as tables, each device's drain noise, and each device's current
as a series about the bias for IM3 and IIP2. The command bench model (model/bench.py) runs the
macro and the block benches at each corner and prints gain_error_db, the model's gain at 1 GHz
less the transistors' (row model_gain, at most 0.010 dB at every corner, high gain only), and under mismatch
iip2_dbm (stretch row iip2). doc/model.md describes it and its agreement. doc/model_records.md
holds its records over the band, temperature and 64 mismatch samples, last made on release
one's core and not rerun. The model covers high gain only, and holds the gain-step pins at AC
ground.

The planted faults are cc_undersized (both halves of Cc drawn 14 um square) and
rl1_copied_from_rl2 (RL1 drawn on RL2's length), both caught by cmdr_nominal in
signoff/divbalun.toml, shunt_gate_on_gstep (the shunt switches' gates on gstep in the cell and the
layout), caught by the gain row there, and pair_drains_crossed in the layout, caught by LVS in
signoff/rfcore.toml.

## Pins

| pin | direction | description |
|---|---|---|
| rfin | input | RF input, 50 ohm. DC is held at ground by the off-chip choke, which is also the CG source return |
| outp, outn | output | differential output, DC about vdd - I RL (0.78 V and 0.75 V at tt, operating bench). The mixer is AC coupled |
| iref | input | 100 uA sunk from the system reference. The pin stays at or below vdd - 0.33 V at every corner |
| pd | input | power-down, active high, static CMOS level |
| en | input | enable, active high, the complement of pd, static |
| gstep | input | gain step, active high, static. It reaches no device: the macro takes its mode from gstep_b |
| gstep_b | input | the complement of gstep, static. Low selects low gain |
| vdd | supply | 1.2 V, 1.08 to 1.32 V |
| vss | ground | substrate and return |

The macro runs for (pd, en) = (0, 1). With pd = 1 every bias line is held at vss.
(gstep, gstep_b) = (0, 1) is high gain and (1, 0) low gain. The two states that are not legal
follow gstep_b: (1, 1) acts as high gain and (0, 0) as low gain, with the same output DC, gain
and power as the legal state (supply and operating benches). In power-down the gain-step state
does not matter, but gstep_b high leaks gate current from its driver into the pair's footer
switch (59.6 nA at fast_hot, supply bench, extracted), so it is best held low.

## Use

The main job at the typical corner (ac, noise, twotone and twotone_low benches on the extracted
core, printing gain, S11, NF, IIP3 and IIP2 in high gain and the same figures with the gain step
in low gain):

    make typical

On a fresh clone it first draws rfcore (build/gds/rfcore.gds, installing gdstk into $PYTHON_EXE
where it is missing), and the whole target took 5 minutes on a fresh clone, most of it the two
two-tone benches. It prints every row's verdict at tt, and stops only when a run gives no
value; a missed row (iip3_levels and the stretch row iip2_transistor at tt are on
signoff/pending) is printed and does not stop it.

The tests of the measurement code:

    make test

Other targets: `make signoff` (the whole sign-off run), `make sweep` (doc/operating_point_sweep.md),
`make crossings` (doc/crossings.md), `make balance` (doc/balance_attempts.md), `make branches` (doc/specified_branches.md), `make mismatch` (doc/mismatch.md), `make pairless`,
`make loops` (the bias-loop margins at tt, doc/bias_loops.md), `make model-records` (NF, IIP3 and
IIP2 from the model over the band, temperature and mismatch, doc/model_records.md), `make
iip2-records` (transistor IIP2 over the tone spacing and mismatch, doc/iip2_records.md), `make layout`
(build/gds/rfcore.gds), `make antenna` (the kit's antenna deck on it), `make plot` (doc/rfcore_layout.png) and `make curves` (the datasheet's
plots in doc/curves, from the sign-off run).

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy and
pytest, gdstk and the klayout module for the layout, matplotlib for `make curves`, and `signoff`, the sign-off command of this machine. `signoff run signoff/divbalun.toml`
simulates every bench at every corner and judges it against the locked rows. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending.

## Layout of the project

| folder | contents |
|---|---|
| cells | one SPICE subcircuit for each block, and the top level |
| benches | the fixture and the ngspice benches |
| measure | two-tone FFT, wake-up envelope, stability, noise figure and loop gain from ngspice raw files |
| model | the Python model of gain, match, noise, IM3 and IIP2, its block benches and records |
| tests | pytest tests of measure and the model, their inputs (cases) and the planted faults |
| signoff | the configuration, its locked limits and the list of open items |
| design | the operating-point sweep, the crossing and mismatch runs, the pair comparison and the attempts at the specified branches, and the run time of each bench and corner that CI prints |
| layout | the gdstk script of rfcore and its plot |
| doc | datasheet and its curves, model, design review, operating point, layout, bias loops, mismatch, crossings, failures |
