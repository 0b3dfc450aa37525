.subckt feedback rfin outp outn fbd vb3 vss

* Cf and the MF gate capacitance divide the outp swing by about 0.87 onto the gate. MF's
* third-order current then falls with the cube of that ratio while its feedback falls once,
* which the CG branch without gmb no longer needs in full. A smaller Cf leaves the pair
* nothing to cancel, and it then adds IM3.
XMF fbd gate rfin vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; 0.15 mA
XCf outp gate cap_cmim w=8u l=8u   ; 0.1 pF, about six times the MF gate
* Rf and Rd are eight 50 um bars each, as drawn, because one 400 um device would put half of
* its body capacitance on the gate and hide part of its noise.
XRf1 gate rf1 vss rppd w=0.5u l=50u   ; 203 kohm in all, its noise stays off the gate at 0.4 GHz
XRf2 rf1 rf2 vss rppd w=0.5u l=50u
XRf3 rf2 rf3 vss rppd w=0.5u l=50u
XRf4 rf3 rf4 vss rppd w=0.5u l=50u
XRf5 rf4 rf5 vss rppd w=0.5u l=50u
XRf6 rf5 rf6 vss rppd w=0.5u l=50u
XRf7 rf6 rf7 vss rppd w=0.5u l=50u
XRf8 rf7 vb3 vss rppd w=0.5u l=50u

* OUTN LOAD DUMMY
* the same Cf and gate on outn keep the two output poles equal
XMD vss dummy vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCd outn dummy cap_cmim w=8u l=8u
XRd1 dummy rd1 vss rppd w=0.5u l=50u
XRd2 rd1 rd2 vss rppd w=0.5u l=50u
XRd3 rd2 rd3 vss rppd w=0.5u l=50u
XRd4 rd3 rd4 vss rppd w=0.5u l=50u
XRd5 rd4 rd5 vss rppd w=0.5u l=50u
XRd6 rd5 rd6 vss rppd w=0.5u l=50u
XRd7 rd6 rd7 vss rppd w=0.5u l=50u
XRd8 rd7 vb3 vss rppd w=0.5u l=50u

.ends feedback
