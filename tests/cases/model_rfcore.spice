* A few elements of rfcore in the form of its extraction, for the model's netlist reader
.subckt rfcore rfin outp outn vb1 vb2 vb3 vb4 fbd tail vdd vss
X0 ncg vb1 rfin vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 rfin vb1 ncg vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 ncs xcore_gcs vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 outp outp outp vss sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.13u pre_layout=0
X4 vdd outp vss rppd l=10.4u w=20u
X5 rfin xcore_gcs cap_cmim l=50u w=50u
X6 vss vss vss rppd l=7.6u w=2u
Cw0 outp xlinearizer_gate1 1e-15
Cw1 ncs vss 2e-15
Rfloat0 net_0_5_101 0 1e15
.ends rfcore
