divbalun stability bench

.include ../cells/divbalun.spice
.include fixture.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* CONTROL PINS
* low_gain = 1 drives (gstep, gstep_b) to (1, 0)
.param low_gain=0
Vpd pd_drive 0 0
Ven en_drive 0 {vdd}
Vgstep gstep_drive 0 {low_gain * vdd}
Vgstep_b gstep_b_drive 0 {(1 - low_gain) * vdd}
Rpd pd_drive pd 1k
Ren en_drive en 1k
Rgstep gstep_drive gstep 1k
Rgstep_b gstep_b_drive gstep_b 1k

* PORTS
* each port is a 2 V EMF in 50 ohm behind an ideal DC block, so a matched port sees 1 V
Vport1 source1 0 dc 0 ac 0
Rport1 source1 p1 50
Cblock1 p1 rfin 1
Vport2 source2 0 dc 0 ac 0
Rport2 source2 p2 50
Cblock2 p2 outp 1
Vport3 source3 0 dc 0 ac 0
Rport3 source3 p3 50
Cblock3 p3 outn 1

* MACRO, CHOKE, PAD AND REFERENCE
Xchoke rfin 0 choke
Xpad rfin vdd 0 rfpad
Xdut rfin outp outn iref pd en gstep gstep_b vdd 0 divbalun
Xreference iref vref reference

.control
set num_threads=1
save p1 p2 p3

alter @vport1[acmag] = 2
ac dec 50 10e6 20e9
write stab1.raw v(p1) v(p2) v(p3)

alter @vport1[acmag] = 0
alter @vport2[acmag] = 2
ac dec 50 10e6 20e9
write stab2.raw v(p1) v(p2) v(p3)

alter @vport2[acmag] = 0
alter @vport3[acmag] = 2
ac dec 50 10e6 20e9
write stab3.raw v(p1) v(p2) v(p3)
.endc

.end
