Ideal balun amplifier for the stability measurement
* Matched 50 ohm input, outputs of +-4 times v(p1) behind 100 ohm each, so S11 = 0,
* S22 = S33 = 1/3, S23 = 0, reverse gain 0, and mu = 1/|Sdd| = 3.
V1 s1 0 dc 0 ac 2
R1 s1 p1 50
V2 s2 0 dc 0 ac 0
R2 s2 p2 50
V3 s3 0 dc 0 ac 0
R3 s3 p3 50
Rin p1 0 50
E2 x2 0 p1 0 4
E3 x3 0 p1 0 -4
Rp x2 p2 100
Rn x3 p3 100
.control
ac dec 5 1e6 1e11
write stab1.raw v(p1) v(p2) v(p3)
alter @V1[acmag]=0
alter @V2[acmag]=2
ac dec 5 1e6 1e11
write stab2.raw v(p1) v(p2) v(p3)
alter @V2[acmag]=0
alter @V3[acmag]=2
ac dec 5 1e6 1e11
write stab3.raw v(p1) v(p2) v(p3)
.endc
.end
