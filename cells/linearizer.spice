.subckt linearizer outp outn ncg ncs vb4 tail vss

XMa1 outn gate1 tail vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   ; 50 uA at vb4 near 0.42 V, weak inversion
XMa2 outp gate2 tail vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XCa1 ncg gate1 cap_cmim w=18u l=18u   ; 0.5 pF, 20 times the Ma gate
XCa2 ncs gate2 cap_cmim w=18u l=18u
XRa1 gate1 vb4 vss rppd w=0.5u l=38.6u   ; 20 kohm, Ra Ca = 10 ns
XRa2 gate2 vb4 vss rppd w=0.5u l=38.6u

.ends linearizer
