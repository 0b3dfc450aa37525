.subckt divbalun rfin outp outn iref pd en vdd vss

Xcore rfin outp outn ncg ncs vb1 vb2 vdd vss cgcs_core
Xfeedback rfin outp outn fbd vb3 vss feedback
Xlinearizer outp outn ncg ncs vb4 tail vss linearizer
Xbias iref_int vb1 vb2 vb3 vb4 pd vdd vss bias
Xpowerdown iref iref_int vb1 vb2 vb3 vb4 tail fbd pd en vdd vss powerdown

* ESTIMATED WIRE LOADS
* plain capacitors stand for wiring only, until the core is extracted
Cwire_rfin rfin vss 40f
Cwire_outp outp vss 25f
Cwire_outn outn vss 25f
Cwire_ncg ncg vss 10f
Cwire_ncs ncs vss 10f
Cwire_tail tail vss 10f
Cwire_fbd fbd vss 10f

.ends divbalun
