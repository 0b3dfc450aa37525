# Operating point

The first cut had to settle one tension. Noise wants a large RL, because the outp load noise that
MF returns to the input costs about RS/RL in noise factor. Headroom wants a small RL, because at
slow_hot the rsil loads are 1.35 times nominal while the mirror holds the current. We swept RL,
branch current, MF current, cascode width and main VDS at tt, slow_hot and fast_hot for NF, S11
and headroom together, then swept the MF width on the whole circuit at every corner. All figures
here are from the schematic.

## Runs

- `make sweep` runs design/opsweep.py and writes doc/operating_point_sweep.md. Its first table
  uses the core with a stand-in bias (ideal currents into one-finger replicas), so it shows the
  trends of each knob with the branch currents held. Its second table is the whole circuit,
  through `signoff sim` on the ac and noise benches, with MF and its dummy resized.
- The figures of the chosen point at every corner come from `signoff sim signoff/divbalun.toml
  BENCH --corner CORNER` for each bench and corner, on the cells as committed.
- `make crossings` runs the short benches at the two crossings (doc/crossings.md).

## Choice

| quantity | value | reason |
|---|---|---|
| MCS | 200 um / 0.13 um, 3.3 mA | gm/ID near 11, gm near 37 mS within the power budget |
| MCG | 160 um / 0.13 um, 2.6 mA | equal output swing: with equal widths the CG output was 27 percent larger (gmb, and the Cc divider on the CS gate) |
| cascodes | 200 um, vb2 about 0.28 V above vb1 | the full main width, with the VDS left to the output at slow_hot |
| RL | 128 ohm rsil (6 um / 108.6 um) | 105 ohm costs 0.28 dB of NF at fast_hot, where NF is tightest |
| MF | 10 um / 0.13 um, 0.15 mA, gmF about 1.7 mS | see below |
| Ma pair | 10 um / 0.13 um each, 24 uA at tt (supply bench), on Rt = 2.1 kohm | degenerated, drains on the same-phase outputs; wider costs NF at fast_hot (doc/failures.md) |
| active power | 8.11 mW at tt | supply bench |

The largest change from the plan is MF. Eq. 1 of "A Linear Wideband CMOS Balun-LNA With Balanced
Loads" (Section II-A) gives gmF near 5 mS for a 50 ohm real part with our gm and RL. At that
gmF the capacitive part of the MF term, gmF (gm RL) (omega RL Cout), reached 7 mS at 2.5 GHz and
S11 was -7.9 dB at tt. The same device also returned enough outp load noise to put NF at 5.37 dB
at fast_hot, and it dominated IM3 (IIP3 near -2 dBm at tt). A 10 um MF leaves the real part of
Yin at 25 to 31 mS, above the 20 mS of a perfect match, but S11 is then at or below -10 dB at
every corner because the imaginary part falls to 12 to 13 mS. NF at fast_hot drops to 4.94 dB and
IIP3 at tt rises to +6.97 dBm (with the pair as it is now; `make pairless`).

| MF | S11 worst | NF worst | IIP3 at tt |
|---|---|---|---|
| 30 um (6 fingers) | -7.98 dB (slow_hot) | 5.42 dB (fast_hot) | -1.88 dBm (first-cut pair) |
| 10 um (2 fingers) | -10.10 dB (slow_cold) | 4.94 dB (fast_hot) | +6.97 dBm |

The S11 and NF columns come from the feedback width table of doc/operating_point_sweep.md. The
IIP3 column comes from the twotone bench at tt through `signoff sim`: the 10 um figure on the
cells as committed (`make pairless`, with pair), the 30 um figure on a copy with MF at 30 um,
run before the pair was changed to its degenerated form and not run again.

## What is left

- outn sits at 0.52 V at slow_hot (supply bench), below the 0.62 V that the plan asked for. The DC margin
  of MC1 there is 68 mV, and a two-tone peak at -20 dBm per tone takes it out of saturation
  (row iip3_levels, listed in signoff/pending).
- NF at fast_hot is 4.94 dB against the 5 dB limit, with about 0.06 dB of margin before the
  layout adds its wiring. The pair takes part of that margin: with Ma at 15 um each it was 4.99 dB (`signoff sim
  signoff/divbalun.toml noise --corner fast_hot` on a copy with the wider pair).
