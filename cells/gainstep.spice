.subckt gainstep outp outn gstep gstep_b vdd vss

* LOW-GAIN SHUNTS
* Each output gets Rsh of about 0.4 RL to vdd in low gain, a 10 dB step. The switch sits at the
* vdd end, its drain loading the output through the shunt resistor in high gain. It makes about
* a third of Rsh at tt, because a switch in triode that makes more of it distorts the low-gain
* output at slow_cold, where its gate drive is smallest (doc/lowgain_iip3_attempts.md).
XMsw1 sh1 gstep_b vdd vdd sg13_lv_pmos w=150u l=0.13u ng=30 as=30.4p ad=28.5p ps=172.2u pd=161.4u   ; 14 ohm at tt, 20 ohm at slow_hot
XRsh1 outn sh1 vss rppd w=20u l=1.79u   ; 27 ohm, 41 ohm with the switch against RL1 102 ohm
XMsw2 sh2 gstep_b vdd vdd sg13_lv_pmos w=90u l=0.13u ng=18 as=19p ad=17.1p ps=107.6u pd=96.84u   ; 23 ohm at tt, the same share of Rsh as on outn
XRsh2 outp sh2 vss rppd w=20u l=3.15u   ; 45 ohm, 68 ohm with the switch against RL2 172 ohm

.ends gainstep
