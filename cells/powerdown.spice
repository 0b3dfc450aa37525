.subckt powerdown iref iref_int vb1 vb2 vb3 vb4 tail fbd pd en gstep_b vdd vss

* REFERENCE PASS DEVICE
XMpass iref_int pd iref iref sg13_lv_pmos w=100u l=0.5u ng=10 as=22.8p ad=19p ps=124.6u pd=103.8u   ; 20 mV at slow_cold

* LINE SHUNTS
XMsh1 vb1 pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; long L, little leakage when active
XMsh2 vb2 pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMsh3 vb3 pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMsh4 vb4 pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* PAIR FOOTER AND MF HEADER
* Mgs takes the pair out in low gain, where the smaller outp swing leaves MF little third-order
* current to cancel and the pair's own term would add to the output's.
XMfoot tail en foot vss sg13_lv_nmos w=300u l=0.13u ng=30 as=60.8p ad=57p ps=332.2u pd=311.4u   ; 0.12 mV at slow_hot, small beside Rt
XMgs foot gstep_b vss vss sg13_lv_nmos w=160u l=0.13u ng=16 as=34.2p ad=30.4p ps=186.8u pd=166.1u   ; half of Mfoot, its gate leakage is on the gstep_b pin
XMhead fbd pd vdd vdd sg13_lv_pmos w=80u l=0.2u ng=8 as=19p ad=15.2p ps=103.8u pd=83.04u   ; 20 mV at fast_cold

.ends powerdown
