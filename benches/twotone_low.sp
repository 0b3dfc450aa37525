divbalun two-tone bench in low gain

.include ../cells/divbalun.spice
.include fixture.spice

* tone EMF amplitude for -30 dBm available per tone in 50 ohm, raised to -20 dBm for the second run
.param tone_emf=0.02

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vlo lo 0 {vdd}

* CONTROL PINS
* low_gain = 1 drives (gstep, gstep_b) to (1, 0)
.param low_gain=1
Vpd pd_drive 0 0
Ven en_drive 0 {vdd}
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
* The grid, step and 100 ns record from 100 ns are those of the twotone bench, whose comments
* give the reasons. No IIP2 is read here, so both runs stop at 200 ns.
tran 15.625p 200n 0 15.625p
linearize v(outp) v(outn) v(rfin)
write twotone_lo.raw v(outp) v(outn) v(rfin)

* reset drops the save list, so it is given again
alterparam tone_emf=0.063246
reset
save rfin outp outn
tran 15.625p 200n 0 15.625p
linearize v(outp) v(outn) v(rfin)
write twotone_hi.raw v(outp) v(outn) v(rfin)
.endc

.end
