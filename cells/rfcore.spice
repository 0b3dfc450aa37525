.include cgcs_core.spice
.include feedback.spice
.include linearizer.spice

.subckt rfcore rfin outp outn vb1 vb2 vb3 vb4 fbd tail vdd vss
Xcore rfin outp outn ncg ncs vb1 vb2 vdd vss cgcs_core
Xfeedback rfin outp outn fbd vb3 vss feedback
Xlinearizer outp outn ncg ncs vb4 tail vss linearizer
.ends rfcore
