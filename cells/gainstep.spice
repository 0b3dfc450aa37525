.subckt gainstep outp outn gstep gstep_b vdd vss

* LOW-GAIN SHUNTS
* Each output gets Rsh of about 0.4 RL to vdd in low gain, a 10 dB step. The switch sits at the
* vdd end and makes about half of Rsh. Its drain capacitance loads the output in high gain
* almost in full, because the shunt resistor is small against its reactance at 2.5 GHz, so the
* switch is no wider than the corner spread of the step allows.
XMsw1 sh1 gstep_b vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20 as=20.9p ad=19p ps=118.4u pd=107.6u   ; 21 ohm at tt, 30 ohm at slow_hot
XRsh1 outn sh1 vss rppd w=20u l=1.1u   ; 18 ohm, 39 ohm with the switch against RL1 102 ohm
XMsw2 sh2 gstep_b vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=13.3p ad=11.4p ps=75.32u pd=64.56u   ; 35 ohm at tt, the same share of Rsh as on outn
XRsh2 outp sh2 vss rppd w=20u l=2.0u   ; 30 ohm, 65 ohm with the switch against RL2 172 ohm

.ends gainstep
