.include cgcs_core.spice
.include feedback.spice
.include linearizer.spice
.include gainstep.spice

.subckt rfcore rfin outp outn vb1 vb2 vb3 vb4 fbd tail gstep gstep_b vdd vss
Xcore rfin outp outn ncg ncs vb1 vb2 vdd vss cgcs_core
Xfeedback rfin outp outn fbd vb3 vss feedback
Xlinearizer outp outn ncg ncs vb4 tail vss linearizer
Xgainstep outp outn gstep gstep_b vdd vss gainstep
.ends rfcore
