* RF CHOKE
* 0402 wire-wound, 33 nH, Q = 40 at 1 GHz, self-resonance 3.5 GHz
.subckt choke a b
L1 a mid 33n
R1 mid b 0.6
R2 a b 8.3k
C1 a b 63f
.ends choke

* PAD AND PROTECTION
* the kit's bondpad model is empty, so the pad is a plain 100 fF
.subckt rfpad pad vdd vss
Xup vdd pad vss diodevdd_2kv
Xdown vdd pad vss diodevss_2kv
Cpad pad vss 100f
.ends rfpad

* REFERENCE
* 1:1 PMOS mirror on its own supply; W sets VDsat near 0.15 V at 100 uA
.subckt reference iref vref
Xdiode gate gate vref vref sg13_lv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
Xout iref gate vref vref sg13_lv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
Isink gate 0 100u
.ends reference

* MIXER LOAD
* AC coupled passive switch quad held in one phase (LO+ at vdd, LO- at vss)
.subckt mixer outp outn lo vss
Xcouplep outp rfp cap_cmim w=25.8u l=25.8u
Xcouplen outn rfn cap_cmim w=25.8u l=25.8u
Xbiasp rfp vss vss rppd w=0.5u l=19.41u
Xbiasn rfn vss vss rppd w=0.5u l=19.41u
Xswitch1 rfp lo ifp vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
Xswitch2 rfn lo ifn vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
Xswitch3 rfp vss ifn vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
Xswitch4 rfn vss ifp vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
Xcifp ifp vss cap_cmim w=8.16u l=8.16u
Xcifn ifn vss cap_cmim w=8.16u l=8.16u
Xrifp ifp vss vss rppd w=0.5u l=39.1u
Xrifn ifn vss vss rppd w=0.5u l=39.1u
.ends mixer
