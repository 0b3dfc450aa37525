.subckt cgcs_core rfin outp outn ncg ncs vb1 vb2 vdd vss

* CG BRANCH
* MCG sits in an isolated p-well with its body on rfin. The well's junction with its n-well ring
* (103.5 um2, about 86 fF at 1.2 V) loads rfin against vdd but has no line here, because Magic
* extracts no isolbox and LVS would find one unmatched, so no simulation holds it.
XMCG ncg vb1 rfin rfin sg13_lv_nmos w=150u l=0.13u ng=30 as=29.9p ad=28.5p ps=172.1u pd=161.4u   ; 2.5 mA, sets Re(Yin) with MF
XMC2 outp vb2 ncg vss sg13_lv_nmos w=170u l=0.13u ng=34 as=33.8p ad=32.3p ps=193.5u pd=182.9u   ; narrower than MC1, so the outp pole matches outn
XRL2 vdd outp vss rppd w=20u l=10.4u   ; 139 ohm rppd, which spreads 1.24 to 1 over corners against 1.97 for rsil

* CS BRANCH
XMCS ncs gcs vss vss sg13_lv_nmos w=260u l=0.13u ng=52 as=50.9p ad=49.4p ps=290.4u pd=279.8u   ; 4.3 mA, the CS noise sets NF at fast_hot
XMC1 outn vb2 ncs vss sg13_lv_nmos w=260u l=0.13u ng=52 as=50.9p ad=49.4p ps=290.4u pd=279.8u
XRL1 vdd outn vss rppd w=20u l=7.6u   ; 102 ohm, the same I RL as RL2
XCc rfin gcs cap_cmim w=50u l=50u   ; 3.8 pF, about 8 times the MCS gate
XRb gcs vb1 vss rppd w=0.5u l=38.6u   ; 20 kohm, Rb Cc = 60 ns

* GATE DECOUPLING
XCb1 vb1 vss cap_cmim w=36u l=36u   ; 2 pF
XCb2 vb2 vss cap_cmim w=36u l=36u

.ends cgcs_core
