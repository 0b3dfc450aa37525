# divbalun

divbalun is a wideband inductorless balun-LNA hard macro for the multi-band radio of a wireless
microcontroller. It takes one 50 ohm antenna input from 0.4 to 2.5 GHz and drives the on-chip
passive mixer with a balanced differential signal. It is built on IHP SG13G2 sg13_lv devices at
1.2 V (1.08 to 1.32 V, -40 to 85 C), with a power-down pin.

The core is a common-gate/common-source noise-cancelling balun with equal rsil loads, after "A
Linear Wideband CMOS Balun-LNA With Balanced Loads" (Section II). A positive-feedback device MF
holds the input match while the CG device keeps the transconductance of the CS device. A
weak-inversion NMOS pair on the outputs cancels part of the third-order term of the core
(post-distortion): a degenerated differential pair whose drains sit on the outputs of the same
phase as its gates, so that its compressive third-order current opposes the core's. A wide-swing cascode mirror biases everything from a 100 uA
reference.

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

Every figure below is from the schematic with estimated wire loads, made by `signoff run
signoff/divbalun.toml` (`make signoff`), which runs each bench at each of the five locked corners
(tt; ss -40 C and 85 C at 1.08 V with worst-case passives; ff -40 C and 85 C at 1.32 V with
best-case passives). It was made before rfcore was drawn. signoff/divbalun.toml now simulates
the extracted rfcore, and doc/layout.md compares every bench at tt on the extracted core with
the schematic. The worst column names its corner.

| row | limit | tt | worst | bench |
|---|---|---|---|---|
| differential gain, 0.4 to 2.5 GHz | >= 13 dB | 15.85 dB | 14.10 dB (fast_cold) | ac |
| S11 over band | <= -8 dB | -10.27 dB | -10.10 dB (slow_cold) | ac |
| NF over band, source at 290 K | <= 5 dB | 4.32 dB | 4.94 dB (fast_hot) | noise |
| IIP3, 1.00 and 1.01 GHz, -30 dBm per tone | >= -9 dBm | +6.97 dBm | +1.89 dBm (slow_hot) | twotone |
| CMDR over band, 16 mismatch seeds at tt | <= -22 dB | -36.34 dB (seed 16) | | ac |
| wake-up to within 1 dB | <= 2 us | 0.199 us | 0.259 us (slow_cold) | wakeup |
| active power | <= 10 mW at tt | 8.11 mW | | supply |
| power-down current (stretch) | <= 1 uA at fast_hot | | 0.339 uA (fast_hot) | supply |
| stability mu, 10 MHz to 20 GHz | >= 1 | 1.34 | 1.27 (slow_hot) | stability |
| 1 GHz gain in transient | >= 13 dB | 17.21 dB | 14.80 dB (fast_cold) | twotone |
| IIP2 from the model (stretch) | >= +25 dBm | not built | | model |
| model gain against transistors | <= 0.5 dB | not built | | model |

The pair's own effect at tt, from `make pairless` (the twotone bench on the cells and on a copy
with the pair removed by design/pairless.patch): IIP3 +1.02 dB (6.97 against 5.95 dBm), IM3
-2.05 dB, gain -0.17 dB. With en low at every corner (row pair_benefit, `make signoff`) IM3 is 1.07 dB
(slow_hot) to 3.22 dB (fast_cold) higher than with the pair running.

The three loops of the bias block have a phase margin of 96.3 to 103.2 degrees and a gain margin
of at least 28.5 dB at every corner, against rows of 45 degrees and 10 dB in
signoff/operating.toml (loops bench, `signoff sim` at each corner, schematic; doc/bias_loops.md).

signoff/pending lists every row that is not met and every part that is not built yet.

The project rows below were added after that run. Their figures are from the schematic, by
`signoff sim` of each bench at each corner of its row, one corner at a time.

| row | limit | tt | worst | bench |
|---|---|---|---|---|
| stability mu, 10 MHz to 100 GHz | >= 1 | 1.034 | 1.029 (slow_hot) | stability_wide |
| gain over 16 mismatch seeds at fast_cold | >= 13 dB | | 13.64 dB (seed 3) | ac |
| VDS - VDsat at the -20 dBm two-tone peak | >= 0 mV | 2.1 mV | -142.2 mV (slow_hot, MC1) | headroom_peak |
| pair gm/ID over its own peak | >= 0.85 | 0.70 | 0.58 (slow_cold) | weak_inversion |

The wide stability sweep still has its minimum at its last point (100 GHz) at every corner.
The last two rows are configured in signoff/operating.toml, and both are on signoff/pending.

## Pins

| pin | direction | description |
|---|---|---|
| rfin | input | RF input, 50 ohm. DC is held at ground by the off-chip choke, which is also the CG source return |
| outp, outn | output | differential output, DC about vdd - I RL (0.85 V and 0.77 V at tt, supply bench). The mixer is AC coupled |
| iref | input | 100 uA sunk from the system reference. The pin stays at or below vdd - 0.33 V at every corner |
| pd | input | power-down, active high, static CMOS level |
| en | input | enable, active high, the complement of pd, static |
| vdd | supply | 1.2 V, 1.08 to 1.32 V |
| vss | ground | substrate and return |

The macro runs for (pd, en) = (0, 1). With pd = 1 every bias line is held at vss.

## Use

The main job at the typical corner (ac, noise and twotone benches, printing gain, S11, NF and
IIP3):

    make typical

The tests of the measurement code:

    make test

Other targets: `make signoff` (the whole sign-off run), `make sweep` (doc/operating_point_sweep.md),
`make crossings` (doc/crossings.md), `make mismatch` (doc/mismatch.md), `make pairless` and
`make loops` (the bias-loop margins at tt, doc/bias_loops.md).

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy and
pytest, and `signoff`, the sign-off command of this machine. `signoff run signoff/divbalun.toml`
simulates every bench at every corner and judges it against the locked rows. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending.

## Layout of the project

| folder | contents |
|---|---|
| cells | one SPICE subcircuit for each block, and the top level |
| benches | the fixture and the ngspice benches |
| measure | two-tone FFT, wake-up envelope, stability, noise figure and loop gain from ngspice raw files |
| tests | pytest tests of measure, their inputs (cases) and the planted faults |
| signoff | the configuration, its locked limits and the list of open items |
| design | the operating-point sweep, the crossing and mismatch runs and the pair comparison |
| doc | design review, operating point, bias loops, mismatch, failures |
