.subckt feedback rfin outp outn fbd vb3 vss

XMF fbd gate rfin vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; small gmF, best S11, NF and IIP3 over corners
XCf outp gate cap_cmim w=26u l=26u   ; 1 pF, Rf Cf = 20 ns
XRf gate vb3 vss rppd w=0.5u l=38.6u   ; 20 kohm, noise kept off outp by Cf
XDf vss gate dantenna w=0.78u l=0.78u   ; antenna diode, the Cf bottom plate is 500 times the gate (Ant.b)

* OUTN LOAD DUMMY
* the same Cf and gate on outn keep the two output poles equal
XMD vss dummy vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCd outn dummy cap_cmim w=26u l=26u
XRd dummy vb3 vss rppd w=0.5u l=38.6u
XDd vss dummy dantenna w=0.78u l=0.78u

.ends feedback
