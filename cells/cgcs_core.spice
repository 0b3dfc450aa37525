.subckt cgcs_core rfin outp outn ncg ncs vb1 vb2 vdd vss

* CG BRANCH
* MCG sits in the isolated p-well with its body on its source, so gmb leaves both orders of the
* CG branch and its second-order product comes within about 12 percent of the CS branch's. The
* well's junction to its n-well ring is held by the top level, because Magic extracts none.
XMCG ncg vb1 rfin rfin sg13_lv_nmos w=150u l=0.13u ng=30 as=29.9p ad=28.5p ps=172.1u pd=161.4u   ; 2.4 mA, sets Re(Yin) with MF
XMC2 outp vb2 ncg vss sg13_lv_nmos w=130u l=0.13u ng=26 as=26.2p ad=24.7p ps=150.5u pd=139.9u   ; narrow, so the outp pole on the larger RL2 follows outn; MCG keeps 50 mV at ff, 85 C, 1.08 V
XRL2 vdd outp vss rppd w=20u l=13u   ; 172 ohm, CG gain equal to CS gain without gmb

* CS BRANCH
XMCS ncs gcs vss vss sg13_lv_nmos w=260u l=0.13u ng=52 as=50.9p ad=49.4p ps=290.4u pd=279.8u   ; 4.4 mA, the CS noise sets NF at fast_hot
XMC1 outn vb2 ncs vss sg13_lv_nmos w=360u l=0.13u ng=72 as=69.9p ad=68.4p ps=398u pd=387.4u   ; wider than MCS, its drain load matches the outp pole
XRL1 vdd outn vss rppd w=20u l=7.6u   ; 102 ohm
* Cc is two MIMs, because one may not exceed 5625 um2. The top plates sit on the MCS gate and keep
* its antenna ratio under 200 with no diode, and the bottom plates on rfin.
XCc1 gcs rfin cap_cmim w=56u l=56u   ; 9.4 pF with XCc2, 17 times the MCS gate
XCc2 gcs rfin cap_cmim w=56u l=56u
XRb gcs vb1 vss rppd w=0.5u l=21u   ; 10.8 kohm, Rb (Cc + Cg) under 150 ns at slow_cold

* GATE DECOUPLING
XCb1 vb1 vss cap_cmim w=30u l=30u   ; 1.35 pF, lets the MCG gate follow part of rfin
XCb2 vb2 vss cap_cmim w=36u l=36u

.ends cgcs_core
