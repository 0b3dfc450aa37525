.subckt linearizer outp outn ncg ncs vb4 tail vss

* Each drain sits on the output of the same phase as its gate, so the pair's odd-order current
* opposes the core's. Rt makes the pair a degenerated differential pair: its third-order term is
* compressive and its even-order current stays in Rt instead of reaching the outputs.
XMa1 outp gate1 src vss sg13_lv_nmos w=60u l=0.13u ng=12 as=13.3p ad=11.4p ps=75.32u pd=64.56u   ; 28 uA at tt, wide for weak inversion at slow_cold
XMa2 outn gate2 src vss sg13_lv_nmos w=60u l=0.13u ng=12 as=13.3p ad=11.4p ps=75.32u pd=64.56u
XRt src tail vss rppd w=1u l=2.07u   ; 600 ohm, the most IM3 cancellation at this width
XCa1 ncg gate1 cap_cmim w=18u l=18u   ; 0.5 pF, about 10 times the Ma gate
XCa2 ncs gate2 cap_cmim w=18u l=18u
XRa1 gate1 vb4 vss rppd w=0.5u l=38.6u   ; 20 kohm, Ra Ca = 10 ns
XRa2 gate2 vb4 vss rppd w=0.5u l=38.6u

.ends linearizer
