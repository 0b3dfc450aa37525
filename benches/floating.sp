divbalun open reference bench

.include ../cells/divbalun.spice
.include fixture.spice

* With the pin open no DC path sets the reference line, and at slow_cold the operating point
* then needs ngspice's transient fallback. A shunt from every node gives it a path, and the
* extracted core also needs more Newton iterations for the operating point and each source step.
* With the gain-step switches drawn, 1 Tohm no longer converges at slow_cold and 10 Gohm does,
* as in the wake-up bench. It draws 0.12 nA from a node at 1.2 V.
.option rshunt=1e10 itl1=500 itl6=500

* SUPPLIES
Vdd vdd 0 {vdd}
Vlo lo 0 {vdd}

* CONTROL PINS
* low_gain = 1 drives (gstep, gstep_b) to (1, 0)
.param low_gain=0
* running state, but nothing drives the iref pin
Vpd pd_drive 0 0
Ven en_drive 0 {vdd}
Vgstep gstep_drive 0 {low_gain * vdd}
Vgstep_b gstep_b_drive 0 {(1 - low_gain) * vdd}
Rpd pd_drive pd 1k
Ren en_drive en 1k
Rgstep gstep_drive gstep 1k
Rgstep_b gstep_b_drive gstep_b 1k

* SOURCE PORT
Vsource source 0 dc 0
Rsource source rfin 50
Xchoke rfin 0 choke
Xpad rfin vdd 0 rfpad

* MACRO AND LOAD
Xdut rfin outp outn iref pd en gstep gstep_b vdd 0 divbalun
Xmixer outp outn lo 0 mixer

.control
set num_threads=1
save vdd#branch xdut.vb1 xdut.vb2 xdut.vb3 xdut.vb4

* an operating point may land on either side of a start-up, so the state is taken after 20 us
tran 10n 20u 0 100n
let supply_ua = -1e6 * i(vdd)
meas tran floating_ua avg supply_ua from=18u to=20u
meas tran floating_vb1_v max xdut.vb1 from=18u to=20u
meas tran floating_vb2_v max xdut.vb2 from=18u to=20u
meas tran floating_vb3_v max xdut.vb3 from=18u to=20u
meas tran floating_vb4_v max xdut.vb4 from=18u to=20u
.endc

.end
