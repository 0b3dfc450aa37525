.subckt bias iref_int vb1 vb2 vb3 vb4 pd vdd vss

* SWITCHED SUPPLY
XMsw1 sw pd vdd vdd sg13_lv_pmos w=80u l=0.2u ng=8 as=19p ad=15.2p ps=103.8u pd=83.04u   ; two in series for power-down, 35 mV at tt
XMsw2 vdds pd sw vdd sg13_lv_pmos w=80u l=0.2u ng=8 as=19p ad=15.2p ps=103.8u pd=83.04u

* VB1 MIRROR
* The mirror input sits above vb1 by Rs times the Ms current, which keeps Mcr saturated
* at fast_hot, where vb1 is only 0.48 V. Cs bypasses Rs so that the input loop stays stable.
XMmr nr vb1 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 as=2.09p ad=2.09p ps=12.76u pd=12.76u   ; main-device replica, 92 uA at the density of MCG and MCS
XMcr iref_int vb2 nr vss sg13_lv_nmos w=5.5u l=0.13u ng=1 as=2.09p ad=2.09p ps=12.76u pd=12.76u   ; cascode replica, the main devices' VDS
XRs iref_int vb1 vss rppd w=0.5u l=16u   ; 8.5 kohm, about 70 mV of shift
XCs iref_int vb1 cap_cmim w=36u l=36u   ; 2 pF
XMs vb1 vb1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.228p ad=0.228p ps=2.96u pd=2.96u   ; 8 uA for the shift

* TARGET CURRENT
XMt1 t1 vb1 vss vss sg13_lv_nmos w=1.85u l=0.13u ng=1 as=0.703p ad=0.703p ps=4.46u pd=4.46u   ; 24 uA target, about 28 uA in each Ma
XMt2 pt vb2 t1 vss sg13_lv_nmos w=1.85u l=0.13u ng=1 as=0.703p ad=0.703p ps=4.46u pd=4.46u
XMpt pt pt vdds vdds sg13_lv_pmos w=40u l=0.5u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u   ; wide for headroom on Mt2

* VB2 DIODE AND SHUNT
* Mx runs at a fixed current, so vb2 stays about 0.28 V above vb1 at every corner. Rb2 supplies
* more than that, and the PMOS shunt Msh takes the rest, steered by the Mxc copy against Mpf.
XRb2 feed vb2 vss rsil w=0.5u l=80u   ; 1.1 kohm, enough current at slow_hot
XMx vb2 vb2 vss vss sg13_lv_nmos w=0.26u l=0.13u ng=1 as=0.0988p ad=0.0988p ps=1.28u pd=1.28u   ; 36 uA, narrow for MCS margin at ff and 1.08 V
XMxc e vb2 vss vss sg13_lv_nmos w=0.26u l=0.13u ng=1 as=0.0988p ad=0.0988p ps=1.28u pd=1.28u
XMpf e pt vdds vdds sg13_lv_pmos w=48u l=0.5u ng=4 as=13.7p ad=9.12p ps=74.28u pd=49.52u   ; sets the Mx current
XMsh vss e vb2 vb2 sg13_lv_pmos w=160u l=0.13u ng=16 as=34.2p ad=30.4p ps=186.8u pd=166.1u   ; wide so that e stays above the Mxc VDsat
XCe e vss cap_cmim w=26u l=26u   ; 1 pF, dominant pole of the shunt loop

* FEED ENABLE
* Without reference current vb1 stays low, Mkn lets k rise and Mkg opens the vb2 feed,
* so a floating iref pin leaves the whole macro off.
XMkp k vss vdds vdds sg13_lv_pmos w=0.3u l=4u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u   ; about 1 uA pull-up
XMkn k vb1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMkg feed k vdds vdds sg13_lv_pmos w=40u l=0.13u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u   ; switch, 10 mV at slow_hot

* VB3 REPLICA
XRF vb2 vb3 vss rppd w=0.5u l=12.5u   ; 6.5 kohm rppd, so the MF current follows 1/RL
XMFr vb3 vb3 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u   ; half of MF

* VB4 REPLICA AND SENSE
* Mar sits near the output DC under the Mpy diode, on Rr, which drops what Rt drops under the
* pair. Its current is copied through Mpc and Mn1 and pulled from vb4 against the Mps target,
* which closes the loop.
XMps vb4 pt vdds vdds sg13_lv_pmos w=40u l=0.5u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
XMar y vb4 sr vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.64p ad=9.12p ps=61.46u pd=52.68u   ; 0.8 of Ma, for 28 uA in each Ma
XRr sr vss vss rppd w=0.5u l=2.08u   ; 1.2 kohm, the Rt drop at the replica current
XMpy y y vdds vdds sg13_lv_pmos w=40u l=0.5u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u   ; puts y near the output DC
XMpc n1 y vdds vdds sg13_lv_pmos w=40u l=0.5u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
XMn1 n1 n1 vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.8p ad=1.9p ps=21.52u pd=10.76u   ; long L for matching
XMn2 vb4 n1 vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.8p ad=1.9p ps=21.52u pd=10.76u
XC4 vb4 vss cap_cmim w=36u l=36u   ; 2 pF, dominant pole of the vb4 loop

.ends bias
