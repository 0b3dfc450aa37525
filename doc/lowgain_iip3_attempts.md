# Low-gain IIP3 attempts

Row low_iip3 asks for at least +5 dBm in low gain at every corner (1.00 and 1.01 GHz, -20 dBm per
tone). The committed cells read +3.43 dBm at slow_cold and +4.43 dBm at slow_hot. This note
records the attempts at the slow corners and what sets the figure there. Every figure is from the
schematic, run through `signoff sim` in a copy of the project whose cells hold the change. The
committed cells are unchanged.

## Runs

| figures | command in the copy |
|---|---|
| low_iip3 and its spread | `signoff sim signoff/divbalun.toml twotone_low --corner CORNER --schematic` |
| gain, S11, CMDR, gain step | `signoff sim signoff/divbalun.toml ac --corner CORNER --schematic --samples 0` |
| NF, low-gain NF | `signoff sim signoff/divbalun.toml noise --corner CORNER --schematic` |
| IIP3, IIP2, pair benefit in high gain | `signoff sim signoff/divbalun.toml twotone --corner CORNER --schematic` |
| footer drop, power, mode change | `signoff sim signoff/divbalun.toml supply` (and `wakeup`) `--corner CORNER --schematic` |
| peak headroom | `signoff sim signoff/operating.toml headroom_peak --corner slow_hot --schematic` |

Where a row says "pair off", the copy of twotone_low drives en low, which opens the footer. That
emulates a pair switched by the gain step. The devices that would do it are rows 1b and 1c.

## Attempts

low_iip3 is the -20 dBm figure in dBm. High-gain costs are the worst over the five corners,
against the committed cells on the same runs: gain 15.32 dB (fast_hot), S11 -9.64 dB
(fast_cold), NF 4.29 dB (fast_hot), IIP3 +3.93 dBm (slow_hot), IIP2 +21.13 dBm (slow_cold), pair
benefit 0.57 dB (fast_cold) and CMDR -32.91 dB (slow_cold).

| row | change | slow_cold | slow_hot | other corners | high-gain cost | result |
|---|---|---|---|---|---|---|
| 0 | committed cells | +3.43 | +4.43 | | | misses |
| 1a | pair off in low gain (en low) | +4.59 | +5.20 | tt +6.94, fast_cold +7.56, fast_hot +8.38 | none | misses by 0.41 dB |
| 1b | NMOS Mgs (300 um, as Mfoot) in series under the footer, gate on gstep_b | +4.41 | +5.03 | | IIP3 and pair benefit as committed at slow_cold, slow_hot and fast_cold, footer drop 0.29 mV at slow_hot | misses |
| 1c | NMOS (2 um) from vb4 to vss, gate on gstep | +4.58 | +5.18 | | none | misses |
| 2a | pair running with Rt2 (rppd, about 0.3, 0.6, 1.2, 2.4 and 4.8 kohm) between tail and footer | +3.56 to +4.20 | +4.50 to +4.94 | | | misses |
| 2b | pair running with Mar at 72, 96 and 144 um, so less pair current | +3.64, +3.79, +3.99 | +4.63, +4.77, +4.94 | | | misses |
| 2c | pair crossed (drains on the outputs of opposite phase), Mar 48, 96, 144 um | +5.36, +5.09, +4.96 | +5.65, +5.45, +5.35 | not run | needs a second pair, not run | not pursued |
| 3a | MCS 210 um, MCG 120 um, Mmr, Mt1 and Ms narrowed for the same current (MCS overdrive 0.156 to 0.173 V at slow_cold), pair running | +4.01 | +5.21 | | gain 14.74 dB, NF 4.45 dB, S11 -10.55 dB, IIP3 +4.33 dBm, IIP2 +20.73 dBm, CMDR -33.02 dB | misses |
| 3b | 3a with Mgs of 1b | +5.14 | +5.93 | tt +7.80, fast_cold +8.44, fast_hot +9.50 | as 3a | meets with 0.14 dB, at 0.58 dB of gain |
| 3c | MCS 155 um, MCG 90 um (overdrive 0.20 V), with Mgs | +6.64 | +7.77 | not run | gain 13.98 dB, NF 4.70 dB | past the drawing budget |
| 3d | Cb1 0.66 or 0.34 pF, pair off | +4.56, +4.53 | +5.22, +5.24 | | not run | no effect |
| 4a | Msw1 150 um, Msw2 90 um, Rsh1 1.79 um, Rsh2 3.15 um long, pair running | +5.38 | +6.83 | tt +6.93, fast_cold +6.66, fast_hot +8.09 | gain 15.15 dB, S11 -9.62 dB, NF 4.29 dB, IIP3 +4.03 dBm, CMDR -32.36 dB | meets, low_iip3_levels 0.98 dB at slow_cold |
| 4b | as 4a with 200 / 120 um and 300 / 180 um switches | +6.08, +6.53 | +7.82, +8.52 | | gain 14.98 and 14.64 dB | low_iip3_levels 1.13 and 1.23 dB |
| 4c | 4a with Mgs of 1b | +7.14 | +8.05 | tt +8.24, fast_cold +8.16, fast_hot +9.15 | gain 15.15 dB, S11 -9.63 dB, NF 4.29 dB, IIP3 +4.05 dBm, IIP2 +21.15 dBm, pair benefit 0.76 dB, CMDR -32.60 dB | meets at every corner |

The pair lowers the figure at every strength in low gain, and the figure rises monotonically from
full strength to off (rows 2a and 2b), so its optimum there is off. Row 1b reads 0.18 dB below
the en-low emulation at both slow corners. Row 4a with
the 1c device in place of Mgs reads +7.23 and +8.12 dBm at the slow corners. The 1c device on
gstep would leave the illegal state (1, 1) in high gain without the pair, while Mgs on gstep_b
follows the shunt switches in both illegal states.

In row 3 the bias replicas were widened by 5 and 11 percent beyond the width ratio, because a
plain scaling raised the core current by as much. The MCS current is then within 2 percent of
the committed cells where it was read (slow_cold, and fast_hot for 3a), and power at tt is
9.03 mW against 9.14 mW.

Row 4c also holds the low-gain rows that its change could move. The gain step is 9.03 dB
(slow_hot) to 10.64 dB (fast_cold) against 8.70 to 11.14 dB, low-gain NF at most 6.74 dB
(fast_hot), low-gain S11 at most -10.77 dB, low-gain CMDR -32.52 dB over 16 mismatch samples at
tt, the low-gain peak headroom +57.5 mV at slow_hot, the mode change 4.6 ns at slow_cold, the
low-gain power 0.5 percent above high gain at tt and fast_hot, and mu at least 1.255
(slow_cold and fast_hot runs). The footer drop is 0.22 mV at tt and 0.29 mV at slow_hot.

## What sets low-gain IIP3 at slow_cold

The output side sets it, through the PMOS switches of the gain step. Each switch runs in triode
with its source on vdd and makes 56 percent of its shunt at slow_cold (27.4 of 48.8 ohm on outn),
where its gate drive is smallest. Its drain follows that share of the output, so its resistance
moves with the signal. With the pair off, the figure at slow_cold is as follows.

| change at slow_cold, pair off | low_iip3 |
|---|---|
| none | +4.59 dBm |
| both switches replaced by linear resistors of their small-signal value (30.3 and 49.7 ohm) | +9.97 dBm |
| the outn switch alone replaced | +7.02 dBm |
| the outp switch alone replaced | +6.85 dBm |
| switches 1.5, 2 and 3 times wider, same shunt | +7.24, +8.30, +9.02 dBm |
| MCS and MCG at 0.173 V of overdrive (3b against 1b) | +0.73 dB |

At slow_hot the linear resistors give +12.05 dBm against +5.20 dBm. A copy of twotone_low that
also saves node voltages and device currents shows where the product forms at slow_cold. The
MCS drain current carries its lower IM3 product at -50.9 dBc, outn at -45.4 dBc and the node
between Rsh1 and its switch at -42.0 dBc, while outp reads -55.5 dBc. The load on outn therefore
adds about 5.5 dB to the product that MCS delivers, and outn dominates vod. The input devices
alone would allow about +10 dBm. A higher overdrive in MCS and MCG buys 0.7 dB for 0.58 dB of
high-gain gain and 2.2 dB for 1.34 dB. Cb1 moves nothing, because the CG device's distortion is
cancelled at the output like its noise. In low gain the pair's odd-order current adds in phase
with the switch's and MCS's product. Crossing it would cancel part of that (row 2c), but it
would take a second pair.

## Outcome

Row 4c meets low_iip3 at every corner with at least 2.1 dB to spare and keeps every high-gain
floor, at 0.17 dB of gain at fast_hot. It is two changes.

- cells/gainstep.spice: Msw1 150 um (30 fingers), Msw2 90 um (18 fingers), Rsh1 1.79 um and
  Rsh2 3.15 um long, the widths unchanged. That is sizing only, and rfcore's layout does not
  hold the shunts yet.
- cells/powerdown.spice: a gstep_b port and Mgs, an NMOS of Mfoot's size between Mfoot's source
  and vss with its gate on gstep_b. cells/divbalun.spice and model/blocks.py pass gstep_b to the
  block. This changes the block's topology and needs its review first.

Row 4a alone meets low_iip3 with 0.38 dB to spare but leaves low_iip3_levels at 0.98 dB, and
wider switches alone break that row, so the switch change needs the pair off in low gain.
