Design review
=============

The plan was reviewed before any circuit existed, and a second review added two more cases.
Each row gives the failing case that was shown, its severity, what the design does about it,
and the test or run that covers it. Commands run from the project root. ``sim BENCH CORNER``
stands for ``signoff sim signoff/divbalun.toml BENCH --corner CORNER``, and a row name is a
``[[spec]]`` row of signoff/divbalun.toml, judged at every corner by ``signoff run`` unless it
says otherwise. The failing-case column gives the review's own figures; the fix column gives
figures of the schematic, those in S1 from ``make signoff``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An NMOS switch on en in series with the reference passes nA at slow_cold, because its
       source sits at vb1. The iref pin rises to the reference rail and all bias collapses.
     - blocks every row at the slow corners
     - PMOS pass device on pd (100 um / 0.5 um) with its n-well on the iref pin. It drops
       20 mV at slow_cold.
     - rows iref_pin, cg_current and cs_current (supply bench); ``sim supply slow_cold``;
       the crossing runs listed in doc/operating_point.md
   * - R2
     - With RL = 150 ohm the outputs sit at 0.46 V at slow_hot, and the main device and a
       0.6-width cascode have no room for a two-tone peak.
     - blocks IIP3
     - RL = 128 ohm from the operating-point sweep, cascodes at the full main width, main VDS
       from the vb1 replica cascode in the bias mirror. Since replaced by rppd loads at the
       same slow_hot I RL (row F1 below).
     - row headroom (DC only, see signoff/pending); row iip3_levels (IIP3 at -30 and
       -20 dBm per tone within 1 dB); ``make sweep``
   * - R3
     - About 0.6 pF of devices on rfin and a capacitive MF term put S11 near -6 dB at
       2.5 GHz, and gmF RL spreads the real part over corners.
     - blocks S11
     - MF cut to 10 um (gmF about 1.7 mS at tt), which halves its capacitive term. The MF
       replica is fed through a resistor of the load's kind (now rppd) so the MF current
       follows 1/RL.
     - locked row s11; the ac bench prints Yin at 0.4 and 2.5 GHz (yin_re_lo_ms and the
       like) at every corner; ``make sweep`` (feedback width table)
   * - R4
     - The first noise budget left out the CG residual, the Ma pair, the outp load noise
       returned through MF and the 358 K die against the 290 K source.
     - risks NF
     - Smaller gmF lowers both the MF and the returned load noise. The source is held at
       290 K by a dtemp on the source resistor, checked in the bench.
     - locked row nf; the noise bench prints the share of each device at 1 GHz;
       ``sim noise fast_hot`` and ``sim noise slow_hot``
   * - R5
     - MCG delivers gm + gmb + gds at its source while MCS delivers gm Cc / (Cc + Cg), so
       equal devices leave a 1.1 to 1.4 branch ratio and CMDR near -25 dB.
     - risks CMDR
     - MCG at 160 um against MCS at 200 um, chosen for equal output swing, and Cc = 3 pF,
       over 20 times the MCS gate. Now MCG 150 um, MCS 260 um, RL2 over RL1 for equal swing,
       and Cc = 3.8 pF (doc/operating_point.md).
     - row cmdr_nominal (-30 dB without mismatch); locked row cmdr (16 seeds); planted fault
       cc_undersized
   * - R6
     - A diode replica at VDS = VGS against pair drains at 0.5 to 1.0 V moves the pair current
       by 0.5 to 2.5 times over corners through DIBL.
     - risks IIP3
     - The vb4 replica (Mar) sits at the output DC under a PMOS diode, on Rr that drops what Rt
       drops under the pair, and a loop sets vb4 so its current matches a mirrored target.
     - row pair_current (within 20 percent of tt); ``sim twotone fast_cold`` and
       ``sim twotone slow_hot``
   * - R7
     - The unstacked pair and MF leak 1 to 3 uA at fast_hot in power-down.
     - degrades the pd_current stretch row
     - NMOS footer on en under the pair, PMOS header on pd above MF, two PMOS switches in
       series on the bias supply, long shunts on every bias line.
     - stretch row pd_current; the supply bench prints the power-down current of each path
       (pd_mcs_na and the like) at every corner
   * - R8
     - vb2 reaches 0.9 V at slow_cold, above a PMOS source that would feed its branch.
     - risks every row at slow_cold
     - vb2 comes from a diode at a fixed current fed from vdd through rsil and a switch, with a
       PMOS shunt taking the surplus. No PMOS source sits on vb2.
     - row headroom, which includes the bias current sources and cascodes; ``sim supply
       slow_cold``
   * - R9
     - The models configuration needs about 70 CPU minutes and the first plan aimed three
       faults at the ac bench.
     - degrades CI
     - One circuit fault now (cc_undersized, aimed at the ac bench). The model fault and the
       layout fault come with those parts and are listed in signoff/pending.
     - the wall time that .ci/run prints
   * - S1
     - A few millivolts across the footer leave the pair cancelling nothing or adding IM3, and
       the -9 dBm row can pass without the pair.
     - risks the linearizer
     - Held for the first cut: with sources on the footer the pair added 0.75 to 1.6 dB of IM3
       at every corner. The footer is 300 um (0.12 mV at slow_hot), and the pair is now a
       degenerated differential pair (Rt = 2.1 kohm under the sources, drains on the outputs
       of the same phase as the gates), so its third-order term is compressive by design and
       opposes the core's (doc/failures.md). The twotone bench runs a third transient with en
       low.
     - rows footer_drop and pair_benefit; ``sim twotone slow_hot`` (the least benefit)
   * - S2
     - A wake-up bench that takes the final amplitude from its own short record passes a slow
       tail or a dead macro.
     - hides a wake-up failure
     - The final amplitude comes from a second run that starts settled, and the measurement
       fails unless the record ends with ten periods inside 1 dB of it.
     - locked row wakeup; tests/test_measure_wakeup.py (slow tail and dead macro cases)

Review of the first cut
-----------------------

The first cut was run at cases its own benches leave out, and the plan for the drawn core and the
model was read by a reviewer who had no part in it. Findings F come from those runs, P from the
reading. P4 and P6 concern the model and are not in this table yet. ``op BENCH CORNER`` stands
for ``signoff sim signoff/operating.toml BENCH --corner CORNER``. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - ff devices, worst-case passives, 85 C, 1.08 V: MCS VDS - VDsat 46 mV, under the 50 mV
       row. At slow_hot the two-tone peak takes MC1 out of saturation.
     - serious
     - Mx and Mxc at 0.26 um raise vb2 - vb1 by about 17 mV, and the rppd loads put outn at
       0.60 V at slow_hot. DC margin is at least 65 mV at every corner and crossing. The peak
       is not fixed: -87 mV at slow_hot and -57 mV at slow_cold, with the attempts in
       doc/operating_point.md, listed in signoff/pending.
     - row headroom in signoff/operating.toml and in design/crossings.toml (``make crossings``,
       corner fast_wcs_hot_low); rows headroom_peak and iip3_levels (unmet, pending)
   * - F2
     - The pair runs in moderate inversion (gm/ID 0.70 of its peak at tt) and removes 21
       percent of the core's IM3.
     - serious
     - Ma1 and Ma2 at 60 um on Rt = 600 ohm: gm/ID at least 0.86 of the peak at every corner,
       IM3 benefit 1.31 to 2.31 dB.
     - row pair_weak_inversion (``op weak_inversion``); row pair_benefit (twotone bench)
   * - F3
     - NF 4.94 dB at fast_hot leaves no room for the layout.
     - serious
     - rppd loads and a CS branch 1.3 times wider at the same I RL: NF 4.53 dB at fast_hot,
       4.54 dB at the worst crossing.
     - locked row nf at every corner; ``make crossings``
   * - F4
     - Gain at fast_cold falls to 13.60 dB under mismatch, and no row runs gain over seeds.
     - moderate
     - The rppd loads raised the fast_cold gain to 16.4 dB without mismatch, so the bias
       devices were not resized.
     - row gain_mismatch (16 seeds at fast_cold); ``make mismatch`` (doc/mismatch.md)
   * - F5
     - The stability minimum sits at the top of its sweep (20 GHz).
     - moderate
     - A second sweep to 100 GHz. Its minimum is still at the top of the sweep, above 1.
     - row stability_wide (benches/stability_wide.sp)
   * - P1
     - A core current that holds I RL does not help NF at fast_hot and costs NF at slow_hot
       and S11 at fast_cold.
     - serious
     - No current law. The load spread itself was cut from 1.97 to 1.24 by rppd.
     - the attempts table of doc/operating_point.md, each run at all five corners
   * - P2
     - Closer branch currents need MCG's own gate bias and cost gm.
     - moderate
     - Dropped. The branches keep unequal currents with RL2 over RL1 for equal swing, and MC2
       narrower than MC1 for equal output poles.
     - row cmdr_nominal; locked row cmdr (16 seeds)
   * - P3
     - Device probes inside rfcore fail on the extracted netlist and void the runs.
     - serious
     - The benches of signoff/divbalun.toml probe nets only. Device-level figures and their
       rows are in signoff/operating.toml on the schematic.
     - every bench of signoff/divbalun.toml on the extracted rfcore
   * - P4
     - The model plan leaves out the MCG gate held by Cb1 and the cascodes' input resistance,
       each near 0.5 dB of gain (13 percent of v(rfin) on the gate; MC1 at 42 against 23 ohm at
       slow_hot).
     - serious
     - The model holds every element of the extracted core at its admittance at the macro's
       own operating point, with the vb1 and vb2 lines as tables from the bias block. At tt the
       MCG gate follows 8.1 percent of v(rfin) (0.31 dB) and the cascodes cost 0.88 dB, both in
       the model (doc/model.md).
     - row model_gain at every corner (command bench model, model/bench.py); tests/test_model.py
   * - P5
     - A core bench with a bench-side stand-in bias under-biases the core by about 16 percent
       (6.20 against 7.4 mW, 14.66 against 15.85 dB at tt).
     - serious
     - The core bench runs the whole macro in its fixture with rfcore extracted and the bias
       block and power-down switches on the schematic, included by the deck.
     - locked row core_gain (``signoff run signoff/rfcore.toml``, benches/core.sp)
   * - P6
     - The branches' second-order terms differ by about 23 percent before mismatch (width ratio
       0.8 and body effect 1.19 enter squared), so IIP2 starts near +20 to +25 dBm.
     - moderate
     - The model carries the built-in imbalance. At tt the CG branch's product is 1.36 times the
       CS branch's, which puts IIP2 at +15.5 dBm without mismatch. Balancing it needs about 25
       percent more g2 over gm on one side at the same gm, which was not done, so the stretch row
       stays unmet (doc/model.md).
     - stretch row iip2 (16 mismatch samples at tt); ``make model-records`` (64 samples,
       doc/model_records.md)
   * - P7
     - An extraction with one device per finger can make the transient benches four to five
       times longer.
     - moderate
     - Timed on the extracted core (twotone 370 s against 89 s, wakeup 333 s against 76 s at
       tt). The twotone step went from 3.90625 to 7.8125 ps and the wakeup step from 20 to 40
       ps, each checked against the old step on the extracted core at its worst corner
       (slow_hot, slow_cold): IIP3 within 0.003 dB and settle time within 0.03 ns.
     - the wall time that .ci/run prints

Review of release one
---------------------

Release one was run at cases its own benches leave out (strong signals, the f2 - f1 product on
the transistors, a fresh clone), its cells and documents were read against the specification,
and the plan for the second-order balance was read by one reviewer. Findings E come from those
runs and the reading, G from the reading of the plan. Figures in the fix column are from the
schematic unless they name the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - ``git clone``, then ``make typical``: "layout of rfcore: there is no file
       build/gds/rfcore.gds", exit 1.
     - serious
     - ``make typical`` depends on build/gds/rfcore.gds, which ``make layout`` builds after
       installing gdstk into $PYTHON_EXE where it is missing. The README gives the run time.
     - ``make typical`` on a fresh clone; .ci/run from a clean clone
   * - E2
     - The branches depart from the specification (CS gm 1.55 times the CG branch's gm + gmb,
       rppd loads of 102 and 139 ohm) with no recorded attempt at the specified ones, and the
       documents called them balanced.
     - serious
     - Three attempts at identical effective gm and equal rsil loads at the five corners
       (``make branches``). The third (a current law clamped at the pin current and MF at
       2.5 um) holds the schematic floors with 0.1 dB of S11 room, but is not drawn or run
       extracted, so the macro keeps its gain-balanced branches. The README, datasheet, cells and
       doc/operating_point.md describe the branches as built.
     - doc/specified_branches.md; row specified_branches in signoff/pending
   * - E5
     - No bench read the f2 - f1 product, and IIP2 moves with the tone spacing.
     - serious
     - measure/twotone.py reads IIP2 on vod and the CG/CS ratio and phase of the single-ended
       products from the -30 dBm run, in two windows under the tones. Stretch row
       iip2_transistor; ``make iip2-records`` gives 16 seeds beside the model and the spacing
       and f1 + f2 products.
     - row iip2_transistor (stretch); tests/test_measure_twotone.py; doc/iip2_records.md
   * - E6
     - The Cc divider was 0.875 (Cc about 7 times the MCS gate).
     - moderate
     - Cc 9.4 pF in two MIMs (17 times), Rb 10.8 kohm, so Rb (Cc + Cg) stays near 110 ns.
     - doc/balance_attempts.md; locked row wakeup
   * - E7
     - Ten nets of the extracted rfcore connect to no device, and the mirrored wiring differs
       (Cf and Cd stubs 16.4 and 7.2 um, vb2 coupling 2.5 and 5.0 fF).
     - moderate
     - The dummy load strips are drawn as plain poly on vss. The eight nets left are the bodies
       of the working resistors, which Magic extracts as nodes of their own. Cf and Cd sit at
       one distance from their cascodes and the MF and MD gate lines are of one length; the
       mirrored-pair capacitances are tabulated in doc/layout.md.
     - ``signoff extract signoff/rfcore.toml rfcore``; row cmdr_nominal
   * - E8
     - The documents said that the models hold no gate resistance, while the kit's default
       instance carries its own term with its noise (0.39 ohm for MCS).
     - moderate
     - NF is stated with what the simulation holds. The poly, contacts and wiring outside the
       model's term (2.6 ohm on MCS, 2.8 ohm on MCG by hand) add 0.13 dB at fast_hot in a
       schematic run, stated beside the NF figures.
     - row nf; doc/layout.md, gate resistance
   * - E9
     - The MF and MD gates (1.3 um2) sat on the 26 um Metal5 plates of Cf and Cd, a ratio above
       500 against Ant.b's 200, and the sign-off runs no antenna rules.
     - serious
     - Cf and Cd are 8 um now, which puts the gates under the limit with no diode. ``make
       antenna`` runs the kit's antenna deck on rfcore and fails on any marker.
     - ``make antenna`` in .ci/run (zero markers); row antenna_rules in signoff/pending
   * - G2
     - Raising g2 over gm of MCS takes its gate swing at -6 dBm to its whole overdrive and costs
       about 2 dB of input compression.
     - serious
     - Not used. The balance comes from the CG side (MCG's isolated p-well, a softer MCG gate
       with Cb1 1.35 pF) and the larger Cc.
     - doc/balance_attempts.md
   * - G3
     - A settling check of the f2 - f1 bin without tones cannot fail.
     - serious
     - The product is read under the tones in 100 to 200 ns and 200 to 300 ns and must agree
       within 1 dB on vod, outp and outn, or no IIP2 is read. Known-answer tests add decaying
       offsets of 87 to 228 ns, which are rejected.
     - tests/test_measure_twotone.py; the twotone bench

Review of the second-order balance
----------------------------------

The change (MCG in the isolated p-well, Cc toward 20 times the MCS gate, RL2 raised, antenna
diodes on the MF and MD gates, the IIP2 record) was read by one reviewer who had only the
specification and the plan, and who rebuilt it as a schematic deck at the corners. The change
moved after the review, and the fix column says how.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - With RL2 at 155 ohm, CMDR without mismatch is -26.6 to -29.1 dB at 2.5 GHz over the
       corners, because the larger Cc also raises the CS branch.
     - risks cmdr_nominal
     - RL2 172 ohm, MC1 360 um and MC2 130 um, which put the outp pole back at outn's.
     - row cmdr_nominal; doc/balance_attempts.md
   * - B2
     - The well's junction adds 0.13 pF to rfin and S11 at slow_cold goes from -9.83 to
       -9.19 dB, about -8.3 dB extracted.
     - risks S11
     - The smallest well that the rules allow (103.5 um2 inside, 86 fF). The smaller Cf lowers
       Im(Yin) at 2.5 GHz. The junction is held by the top level, since the extraction has none.
     - locked row s11; row isolated_well_junction in signoff/pending
   * - B3
     - The products match in magnitude (1.034 at tt) but sit 7.5 degrees apart, so IIP2 reaches
       about +22.8 dBm at tt.
     - risks the stretch row
     - The phase comes from the CG branch's product returning through the choke on rfin. It is
       not the macro's to remove, and the stretch rows stay unmet with their figures.
     - rows iip2 and iip2_transistor (stretch); doc/operating_point.md
   * - B4
     - An 84 um Cc puts a Metal5 plate of 215 times the MCS gate area on gcs, against Ant.b's 200.
     - degrades
     - Two 56 um MIMs with their top plates on gcs.
     - ``make antenna``
   * - B5
     - Rb (Cc + Cg) is about 170 ns at slow_cold with Rb 12.5 kohm, above the 150 ns rule.
     - degrades
     - Rb 10.8 kohm with the 9.4 pF Cc.
     - locked row wakeup
   * - B6
     - With dantenna diodes on the MF and MD gates the slow_cold wake-up transient did not end
       in 17 minutes, against 72 s without them.
     - risks wakeup and CI time
     - No diodes: the 8 um Cf and Cd keep the gates under the antenna limit.
     - locked row wakeup; the wall time of .ci/run
   * - B7
     - MCG in its own well can no longer be interdigitated with MCS.
     - degrades
     - None. MCG and MCS sit side by side at one height about the centre line; the kit's
       mismatch models are random only, so no run covers a gradient between them.
     - not covered

Review of the plan for release two and of the gain step
-------------------------------------------------------

The plan for release two was read by one reviewer before the gain step was built (rows G1 and G5
below, with H4 of the review of the whole-macro plan and K1 and K2 of the review of the balanced
core). Figures in the fix column name their run; "extracted" is ``signoff run
signoff/divbalun.toml`` on the committed tree.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Current steering in split cascodes keeps the load noise while the signal falls, and the
       steering devices add their own: 10 to 12 dB of low-gain NF at an 8 to 10 dB step.
     - serious
     - A PMOS-switched rppd shunt from each output to vdd (cells/gainstep.spice), so the load
       noise grows only as 1 / alpha. Low-gain NF is at most 6.83 dB on the extracted core
       (fast_hot).
     - row low_nf (noise bench, every corner)
   * - G5
     - In low gain the outputs rise about 0.3 V, and the main devices' and the pair's currents
       rise through output conductance and DIBL, so the supply current exceeds high gain at every
       corner.
     - moderate
     - The limit is 5 percent above high gain at the same corner and 10 mW at tt. The pair is
       off in low gain (Mgs), and low gain draws 0.1 to 0.9 percent more than high gain
       (extracted).
     - rows low_power_ratio and low_power (supply bench)
   * - H4
     - MCS's 4.4 mA source bar reached vss through about 5 ohm of 1 um Metal1 tie bars and ring,
       which the capacitance-only extraction cannot show. 5 ohm takes CMDR from -36.2 to
       -22.2 dB at tt on the schematic.
     - serious
     - A via stack from Metal2 to TopMetal2 over the MCS source bar and a TopMetal2 strap to a
       vss port on the bottom edge beside rfin, and wide Metal2 from the vdd port to RL1, RL2
       and both shunt switches. layout/rfcore.py records each strap and via stack, and
       layout/returns.py sums them at the kit's worst-case sheet and via resistance: 0.289 ohm
       to vss, 0.29 to 0.51 ohm from vdd (doc/layout.md).
     - rows return_vss, return_vdd_rl1, return_vdd_rl2, return_vdd_shunt1 and
       return_vdd_shunt2 (returns bench)
   * - K1
     - The datasheet's curves were release one's, and its two-tone plot read IIP3 +5.8 dBm at
       tt beside +7.23 dBm in the table.
     - moderate
     - Every curve and every spectrum statement comes from the sign-off run of the final tree
       (``make curves``), with the low-gain gain, S11 and NF added.
     - doc/curves, made from the run named in doc/datasheet.md
   * - K2
     - build/gds/rfcore.gds held three top cells (rfcore and two PCells the dummy strips were
       copied from), which a tool that takes the file's only top cell refuses.
     - moderate
     - The script writes the cell tree under rfcore only.
     - tests/test_layout.py builds the GDS and counts one top cell

Review of the changed gain step
-------------------------------

The first build of the gain step missed low_iip3 at the slow corners (+3.43 dBm at slow_cold on
the schematic). The attempts that followed (doc/lowgain_iip3_attempts.md) showed that the
switches' triode distortion and the pair, which over-cancels once MF's gate swings three times
less, set the figure. The change widened the switches (Msw1 150 um, Msw2 90 um) and added Mgs
(gate gstep_b) in series with the pair's footer, so that the pair is off in low gain. One
reviewer who had only the specification and the changed plan worked 15 cases through it with
decks of its own at the five corners. Eleven held (footer drop, pins in every state, power-down
paths, the mode change at the tail and at the outputs, the step over corners, the switches'
IM3, noise, stability in part, low-gain power and CMDR). The four below are those it could show.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C4
     - A 300 um Mgs draws 224 nA of gate current from the gstep_b pin at fast_hot with gstep_b
       high, in power-down too, which the power-down row (supply and iref pins) does not count.
     - degrades the stretch row
     - Mgs is 160 um. The supply bench prints each control pin's current in power-down:
       gstep_b 59.6 nA at fast_hot (extracted, supply bench). The datasheet says to hold
       gstep_b low in power-down.
     - figures pd_pin_gstep_b_na, pd_pin_pd_na of the supply bench
   * - C9
     - The wider off switches cost 0.44 to 0.59 dB of high-gain gain at 2.5 GHz, which the gain
       budget does not hold.
     - risks the gain row
     - Checked on the extracted core: 14.10 dB at fast_hot against 13 dB (ac bench). The cost
       is recorded in doc/operating_point.md.
     - locked row gain
   * - C12
     - The plan's pin lists of the top level and of rfcore omit gstep and gstep_b.
     - risks the gain-step rows
     - rfcore and cells/divbalun.spice carry both pins, labelled in the layout and matched by
       LVS. The symbol and the macro's pins follow with the assembled macro.
     - signoff/rfcore.toml LVS
   * - C13
     - The plan gives Rt as 2.1 kohm in one place and 600 ohm in another.
     - degrades
     - The cells hold 600 ohm (cells/linearizer.spice), and the footer drop is judged on the
       circuit.
     - row footer_drop
