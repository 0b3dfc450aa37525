divbalun two-tone bench

.include ../cells/divbalun.spice
.include fixture.spice

* tone EMF amplitude for -30 dBm available per tone in 50 ohm, raised to -20 dBm for the second run
.param tone_emf=0.02
.param en_level={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vlo lo 0 {vdd}

* CONTROL PINS
* low_gain = 1 drives (gstep, gstep_b) to (1, 0)
.param low_gain=0
Vpd pd_drive 0 0
Ven en_drive 0 {en_level}
Vgstep gstep_drive 0 {low_gain * vdd}
Vgstep_b gstep_b_drive 0 {(1 - low_gain) * vdd}
Rpd pd_drive pd 1k
Ren en_drive en 1k
Rgstep gstep_drive gstep 1k
Rgstep_b gstep_b_drive gstep_b 1k

* SOURCE PORT
Vtone1 source tone 0 SIN(0 {tone_emf} 1.00e9)
Vtone2 tone 0 0 SIN(0 {tone_emf} 1.01e9)
Rsource source rfin 50
Xchoke rfin 0 choke
Xpad rfin vdd 0 rfpad

* MACRO, REFERENCE AND LOAD
Xdut rfin outp outn iref pd en gstep gstep_b vdd 0 divbalun
Xreference iref vref reference
Xmixer outp outn lo 0 mixer

.control
set num_threads=1
save rfin outp outn

* STEP
* The output grid is 64 points per ns and the time step is held to it, because linearize
* between off-grid points leaks interpolation error into the IM3 bins. At slow_hot on the
* extracted core the 15.625 ps step reads IIP3 within 0.01 dB and IIP2 within 0.004 dB of a
* 7.8125 ps step, in half the time. The 100 ns record
* starts at 100 ns, because the -20 dBm run still drifts by 0.6 dB in IIP3 over the first
* 60 ns while the Rb Cc coupling takes up its rectified shift. The lower run goes on to 300 ns
* so that the f2 - f1 product can be read again in a second window (100 to 200 ns and 200 to
* 300 ns), because the decay of that shift leaks into its bin.
tran 15.625p 300n 0 15.625p
linearize v(outp) v(outn) v(rfin)
write twotone_lo.raw v(outp) v(outn) v(rfin)

* reset drops the save list, so it is given again
alterparam tone_emf=0.063246
reset
save rfin outp outn
tran 15.625p 200n 0 15.625p
linearize v(outp) v(outn) v(rfin)
write twotone_hi.raw v(outp) v(outn) v(rfin)

* PAIR OFF
* en low opens the footer, which takes the weak-inversion pair out at the lower tone level
alterparam tone_emf=0.02
alterparam en_level=0
reset
save rfin outp outn
tran 15.625p 200n 0 15.625p
linearize v(outp) v(outn) v(rfin)
write twotone_pairoff.raw v(outp) v(outn) v(rfin)
.endc

.end
