.subckt feedback rfin outp outn fbd vb3 vss

* Cf and the MF gate capacitance divide the outp swing by about 0.87 onto the gate. MF's
* third-order current then falls with the cube of that ratio while its feedback falls once,
* which the CG branch without gmb no longer needs in full. A smaller Cf leaves the pair
* nothing to cancel, and it then adds IM3.
XMF fbd gate rfin vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; 0.15 mA
XCf outp gate cap_cmim w=8u l=8u   ; 0.1 pF, about six times the MF gate
XRf gate vb3 vss rppd w=0.5u l=400u   ; 203 kohm, its noise stays off the gate at 0.4 GHz

* OUTN LOAD DUMMY
* the same Cf and gate on outn keep the two output poles equal
XMD vss dummy vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCd outn dummy cap_cmim w=8u l=8u
XRd dummy vb3 vss rppd w=0.5u l=400u

.ends feedback
