.subckt divbalun rfin outp outn iref pd en vdd vss

Xrfcore rfin outp outn vb1 vb2 vb3 vb4 fbd tail vdd vss rfcore
Xbias iref_int vb1 vb2 vb3 vb4 pd vdd vss bias
Xpowerdown iref iref_int vb1 vb2 vb3 vb4 tail fbd pd en vdd vss powerdown

* ESTIMATED WIRE LOADS
* plain capacitors for the wiring outside rfcore only, from its ports to the pad, the mixer,
* the footer and the header; the wiring inside rfcore comes from its extraction
Cwire_rfin rfin vss 20f
Cwire_outp outp vss 15f
Cwire_outn outn vss 15f
Cwire_tail tail vss 5f
Cwire_fbd fbd vss 5f

.ends divbalun
