# Bias loops

The bias block (cells/bias.spice) closes three local loops. Each one regulates a bias line
against a replica, and each is compensated by a capacitor of its own.

- The mirror input loop sets vb1. The reference current into iref_int is taken by Mcr and Mmr,
  and the Mmr gate is vb1, which sits Rs times the Ms current below iref_int. Cs (2 pF) bypasses
  Rs and sets the loop's zero.
- The vb2 shunt loop holds vb2 at the Mx diode voltage for the Mpf current. Mxc compares vb2
  against Mpf at e, and the PMOS shunt Msh takes the surplus of the Rb2 feed from vb2. Ce (1 pF)
  on e is the dominant pole.
- The vb4 replica loop sets the pair's gate bias. Mar sits on Rr under the Mpy diode, its current
  is copied through Mpc and Mn1 to Mn2, and Mn2 pulls it from vb4 against the Mps target. C4
  (2 pF) on vb4 is the dominant pole.

The loops are coupled. vb1 feeds Mt1 and so the Mpf and Mps targets, and vb2 is the gate of the
mirror cascode Mcr. Every loop is therefore measured with the other two closed, in the whole macro.

## Break points

A loop is broken where its signal passes through a single branch, so that the probe opens all of
that loop and nothing else.

| loop | break | reason |
|---|---|---|
| mirror | between iref_int and the Rs and Cs pins on that net | iref_int reaches vb1 only through Rs and Cs, while vb1 returns to iref_int both through Mmr and through Mt1, Mpf and the shunt into the Mcr gate, so a break at the Mmr gate would leave the second path closed |
| shunt | between e and the Msh gate | e drives nothing but the Msh gate, while vb2 reaches e through Mxc and through the mirror |
| replica | between n1 and the Mn2 gate | n1 drives nothing but the Mn2 gate, while vb4 also feeds the pair and Mar |

## Method

We use Tian's method. The bench (benches/loops.py, the loops bench of signoff/operating.toml) is
a command bench. It copies $SIGNOFF_NETLIST, moves the pins named above onto a new node in each
loop and inserts the probe there: a 0 V source from the driving net to the moved pins, and a
current source into the moved side. It then runs the whole macro in the fixture of the other
benches (50 ohm source port, choke, pad and protection, the reference mirror and the mixer load)
with pd low and en high, so every loop sits at the macro's own operating point. The bench prints
vb1, vb2, vb4, iref_int and the output DC beside the margins, and these agree with the operating
bench (outp 0.858 V and outn 0.773 V at tt).

Each loop takes two AC runs from 1 kHz to 100 GHz at 50 points per decade, one with 1 V in the
source and one with 1 A into the node, while the other probes stay at zero. measure/loopgain.py
forms X = v1 i2 - i1 v2 from the voltage v of the driving net and the current i from it into
the moved pins, in the voltage run (1) and the current run (2), and then T = X / (1 - X). This is the return ratio of the break even
with reverse transmission through it, and 1 + T vanishes exactly at the natural frequencies of
the closed circuit.

The figures are defined as follows.

- Phase margin is 180 degrees less the magnitude of the phase of T at the gain crossover, with
  the phase unwrapped from the bottom of the sweep. With several crossovers the smallest margin
  counts.
- Gain margin is -20 log |T| where T crosses the negative real axis, the smallest if there are
  several. Where the phase never reaches -180 degrees within the sweep, the gain margin within
  the sweep is unbounded, and the figure is the attenuation at 100 GHz, the margin that a phase
  crossover just above the sweep would leave. The bench then prints gm_freq_hz = 1e11, so the
  two cases can be told apart.
- A loop with positive feedback at 1 kHz, with |T| below 1 at 1 kHz or with |T| still above 1
  at 100 GHz has no decided phase margin. The measurement then prints nothing and fails, and so
  do the rows.

The sweep reaches 100 GHz so that the mirror loop shows its phase crossover. The compact models
are not trusted that far, but the gain crossovers of all three loops lie below 50 MHz, and |T|
stays below -45 dB everywhere above 10 GHz (read from the raw files of the tt and fast_hot runs).

## Results

Schematic with the estimated wire loads, from `signoff sim signoff/operating.toml loops --corner
C` at each of the five corners, on the cells as committed. PM is in degrees, GM in dB, and fc
is the gain crossover in MHz.

| corner | mirror PM | mirror GM | mirror fc | shunt PM | shunt GM | shunt fc | replica PM | replica GM | replica fc |
|---|---|---|---|---|---|---|---|---|---|
| tt | 100.3 | 54.2 | 40.2 | 97.2 | 93.2 (no crossover) | 13.0 | 95.0 | 23.0 | 20.1 |
| slow_cold | 102.0 | 54.8 | 40.3 | 102.7 | 95.2 (no crossover) | 7.5 | 96.0 | 24.1 | 19.4 |
| slow_hot | 103.2 | 55.2 | 35.5 | 139.6 | 96.3 (no crossover) | 1.6 | 96.3 | 23.7 | 15.9 |
| fast_cold | 100.6 | 53.4 | 45.4 | 98.3 | 90.3 (no crossover) | 17.8 | 93.4 | 22.0 | 27.1 |
| fast_hot | 100.1 | 53.7 | 40.0 | 98.1 | 91.4 (no crossover) | 14.9 | 93.8 | 21.7 | 21.9 |

The rows (45 degrees and 10 dB for each loop) hold at every corner with wide margin, and the
sizes of the block are left as they are. `signoff run signoff/operating.toml` then passed with
the same worst values (replica GM 21.68 dB at fast_hot, replica PM 93.44 degrees at fast_cold).
The replica loop lost about 7 dB of GM when the pair and Mar were widened for weak inversion. The phase crossovers lie near 23 GHz for the mirror
loop and near 220 MHz for the replica loop. The shunt loop's phase comes closest to -180 degrees
near 3 GHz (-157 degrees at tt, where |T| is -65 dB, and -160 degrees at fast_hot, where it is
-60 dB) and then turns back. That is the zero of gm and Cgs of Msh (about 4 GHz by hand), because
Cgs carries e to vb2 with the same sign as gm. The loop gains at 1 kHz were 19 dB (mirror), 10 to 14 dB
(shunt) and 19 to 21 dB (replica) before that change.

## Checks of the measurement

tests/test_measure_loopgain.py (`make test`) runs measure/loopgain.py on synthetic loops with
analytic answers: three equal poles with a DC gain of 2 (PM 67.6 degrees, GM 12.04 dB), a two-pole
loop with no phase crossover, a loop with negative margins, and the undecided cases, which must
fail. It also inserts the bench's probes into tests/cases/three_pole_plant.spice, runs ngspice
and recovers the same analytic margins within 0.02 degrees and 0.001 dB at both breaks, one at a
control pin and one that also moves a load resistor.
