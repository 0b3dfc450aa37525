# divbalun

divbalun is a wideband inductorless balun-LNA hard macro for the multi-band radio of a wireless
microcontroller. It takes one 50 ohm antenna input from 0.4 to 2.5 GHz and drives the on-chip
passive mixer with a balanced differential signal. It is built on IHP SG13G2 sg13_lv devices at
1.2 V (1.08 to 1.32 V, -40 to 85 C), with a power-down pin.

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
```

## Results

The datasheet, doc/datasheet.md, gives the results with the pins, operating conditions, curves,
the model's agreement and what is not met. The figures come from `signoff run signoff/divbalun.toml` (`make signoff`), which runs each bench
at each of the five locked corners (tt; ss -40 C and 85 C at 1.08 V with worst-case passives; ff
-40 C and 85 C at 1.32 V with best-case passives). rfcore is simulated from its extracted layout
(Magic, capacitance only) and the bias block and power-down switches from the schematic, so the
source column says extracted. signoff labels such rows "on the schematic" because two of the
three cells have no layout. The worst column names its corner.

| row | limit | tt | worst | bench | source |
|---|---|---|---|---|---|
| differential gain, 0.4 to 2.5 GHz | >= 13 dB | 15.72 dB | 14.91 dB (fast_hot) | ac | extracted |
| S11 over band | <= -8 dB | -8.90 dB | -8.80 dB (fast_cold) | ac | extracted |
| NF over band, source at 290 K | <= 5 dB | 3.54 dB | 4.26 dB (fast_hot) | noise | extracted |
| IIP3, 1.00 and 1.01 GHz, -30 dBm per tone | >= -9 dBm | +7.23 dBm | +4.31 dBm (slow_hot) | twotone | extracted |
| CMDR over band, 16 mismatch seeds at tt | <= -22 dB | -32.23 dB (seed 8) | | ac | extracted |
| wake-up to within 1 dB | <= 2 us | 0.338 us | 0.435 us (slow_cold) | wakeup | extracted |
| active power | <= 10 mW at tt | 9.14 mW | | supply | extracted |
| power-down current (stretch) | <= 1 uA at fast_hot | | 0.479 uA (fast_hot) | supply | extracted |
| stability mu, 10 MHz to 20 GHz | >= 1 | 1.147 | 1.123 (slow_cold) | stability | extracted |
| 1 GHz gain in transient | >= 13 dB | 17.78 dB | 16.63 dB (fast_hot) | twotone | extracted |
| IIP2 from the model, 16 mismatch samples (stretch) | >= +25 dBm | +22.29 dBm (no mismatch) | +21.74 dBm (sample 13), unmet | model | model |
| model gain at 1 GHz against transistors | <= 0.5 dB | 0.010 dB | 0.012 dB (slow_cold) | model | model |
| drawn core gain (signoff/rfcore.toml) | >= 13 dB | 15.72 dB | 14.91 dB (fast_hot) | core | extracted |

NF holds the gate-resistance term of the kit's device model with its noise, but not the poly,
contacts and wiring outside it, which the capacitance-only extraction leaves out. A schematic run
with the hand estimate (2.6 ohm on MCS, 2.8 ohm on MCG) adds 0.13 dB at fast_hot, which would put
the extracted figure near 4.39 dB (doc/layout.md).

Project rows of signoff/divbalun.toml, from the same run:

| row | limit | worst | source |
|---|---|---|---|
| gain over 16 mismatch seeds at fast_cold | >= 13 dB | 15.57 dB (seed 8) | extracted |
| CMDR without mismatch | <= -30 dB | -32.74 dB (slow_cold) | extracted |
| stability mu, 10 MHz to 100 GHz | >= 1 | 1.009 (slow_cold, at 100 GHz) | extracted |
| IIP3 at -30 and -20 dBm per tone within 1 dB | <= 1 dB | 2.64 dB (slow_hot), unmet | extracted |
| IM3 benefit of the pair (en low against en high) | >= 0 dB | 1.03 dB (fast_cold) | extracted |
| IIP2 on the transistors, f2 - f1 at 10 MHz (stretch) | >= +25 dBm | +21.39 dBm (slow_hot), unmet | extracted |
| iref pin compliance | >= 0.25 V | 0.341 V (slow_cold) | extracted |
| footer drop | <= 1 mV | 0.144 mV (slow_hot) | extracted |
| supply current with the iref pin open | <= 10 uA | 2.00 uA (fast_hot) | extracted |

IIP2 on the transistors (row iip2_transistor) is read on vod at the macro's pins from the
-30 dBm run, f2 - f1 at 10 MHz with the fixture's 33 nH choke, in two windows under the tones
(100 to 200 ns and 200 to 300 ns) that must agree within 1 dB. It is +22.24 dBm at tt, +21.52 at
slow_cold, +21.39 at slow_hot, +23.09 at fast_cold and +22.84 dBm at fast_hot, against +15 dBm
for release one. The two branches' products now agree within 3 to 13 percent, but the CG
branch's product returns through the choke and leaves a part in quadrature on vod
(doc/operating_point.md). doc/iip2_records.md gives IIP2 over the tone spacing, at f1 + f2 and
over 16 mismatch samples beside the model.

The pair's IM3 benefit is 2.53 dB at tt, 2.68 dB at slow_cold, 1.91 dB at slow_hot, 1.03 dB at
fast_cold and 3.38 dB at fast_hot (row pair_benefit). `make pairless` and `make mismatch` were
last run on release one's core and were not rerun.

Device-level rows inside rfcore are in signoff/operating.toml, on the schematic, from `signoff
run signoff/operating.toml`:

| row | limit | worst | source |
|---|---|---|---|
| VDS - VDsat at DC, RF and bias devices | >= 50 mV | 66.8 mV (fast_cold) | schematic |
| VDS - VDsat at the -20 dBm two-tone peak | >= 0 mV | -124.5 mV (slow_hot, MC1), unmet | schematic |
| pair gm/ID over its own peak | >= 0.85 | 0.864 (slow_cold) | schematic |
| bias loop phase margin, three loops | >= 45 deg | 93.5 deg (replica, fast_cold) | schematic |
| bias loop gain margin, three loops | >= 10 dB | 21.7 dB (replica, fast_hot) | schematic |
| branch and pair currents | within 5 and 20 percent of tt | met | schematic |

The crossing runs (`make crossings`, doc/crossings.md, schematic) meet every row at the four
crossings, with the least headroom 58.9 mV (MCG) at ff, worst-case passives, 85 C and 1.08 V.
How the operating point was chosen is
in doc/operating_point.md. signoff/pending lists every row that is not met and every part that
is not built yet.

## Layout

rfcore (the CG/CS core with its cascodes and loads, MF with its dummy, the pair with Rt, and the
gain-step shunts with their switches) is drawn by layout/rfcore.py, a gdstk script that places the kit's PCells and draws the wiring at
explicit coordinates. MCG sits in an isolated p-well with its body on rfin. `make layout` writes
build/gds/rfcore.gds, and `signoff run signoff/rfcore.toml` runs DRC (the kit's KLayout deck), LVS
(Magic and netgen), the extraction and the core_gain row at every corner. `make antenna` runs the
kit's antenna deck, which the sign-off does not run. doc/layout.md covers the floorplan, the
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
less the transistors' (row model_gain, at most 0.012 dB at every corner), and under mismatch
iip2_dbm (stretch row iip2). doc/model.md describes it and its agreement. doc/model_records.md
holds its records over the band, temperature and 64 mismatch samples, last made on release
one's core and not rerun.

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
| vdd | supply | 1.2 V, 1.08 to 1.32 V |
| vss | ground | substrate and return |

The macro runs for (pd, en) = (0, 1). With pd = 1 every bias line is held at vss.

## Use

The main job at the typical corner (ac, noise and twotone benches on the extracted core,
printing gain, S11, NF, IIP3 and IIP2):

    make typical

On a fresh clone it first draws rfcore (build/gds/rfcore.gds, installing gdstk into $PYTHON_EXE
where it is missing), and the whole target takes about six minutes on one core, most of it the
two-tone transients. It prints every row's verdict at tt, and stops only when a run gives no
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
| design | the operating-point sweep, the crossing and mismatch runs, the pair comparison and the attempts at the specified branches |
| layout | the gdstk script of rfcore and its plot |
| doc | datasheet and its curves, model, design review, operating point, layout, bias loops, mismatch, crossings, failures |
