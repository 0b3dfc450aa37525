.subckt cgcs_core rfin outp outn ncg ncs vb1 vb2 vdd vss

* CG BRANCH
XMCG ncg vb1 rfin vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u   ; 2.6 mA, narrower than MCS because it adds gmb and sees no Cc divider
XMC2 outp vb2 ncg vss sg13_lv_nmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u   ; full width for VDS margin at 1.08 V
XRL2 vdd outp vss rsil w=6u l=108.6u   ; 128 ohm, NF at fast_hot against headroom at slow_hot

* CS BRANCH
XMCS ncs gcs vss vss sg13_lv_nmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u   ; 3.3 mA at gm/ID near 11
XMC1 outn vb2 ncs vss sg13_lv_nmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
XRL1 vdd outn vss rsil w=6u l=108.6u
XCc rfin gcs cap_cmim w=45u l=45u   ; 3 pF, over 20 times the MCS gate
XRb gcs vb1 vss rppd w=0.5u l=38.6u   ; 20 kohm, Rb Cc = 60 ns

* GATE DECOUPLING
XCb1 vb1 vss cap_cmim w=36u l=36u   ; 2 pF
XCb2 vb2 vss cap_cmim w=36u l=36u

.ends cgcs_core
