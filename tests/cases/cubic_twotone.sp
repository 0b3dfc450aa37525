Cubic amplifier two-tone transient for the IIP3 and IIP2 measurements
* Matched 50 ohm input, vod = 10 v(rfin) - (40/0.12) v(rfin)^3, so the input-referred
* intercept is 0.2 V at rfin, an available power of -3.98 dBm per tone. The outputs add
* 37 and 27 times v(rfin)^2, so IIP2 lies at 1 V at rfin, +10 dBm per tone.
V1 s1 0 SIN(0 0.02 1.00e9)
V2 s2 s1 SIN(0 0.02 1.01e9)
Rs s2 rfin 50
Rin rfin 0 50
Bp outp 0 V = 0.6 + 0.5 * (10 * v(rfin) - 333.333333333 * v(rfin) * v(rfin) * v(rfin)) + 37 * v(rfin) * v(rfin)
Bn outn 0 V = 0.6 - 0.5 * (10 * v(rfin) - 333.333333333 * v(rfin) * v(rfin) * v(rfin)) + 27 * v(rfin) * v(rfin)
.control
set num_threads=1
* the lower run holds both IIP2 windows
tran 5p 230n 0 5p
linearize v(outp) v(outn) v(rfin)
write twotone_lo.raw v(outp) v(outn) v(rfin)
alter @V1[sin] = [ 0 0.0632455532 1.00e9 ]
alter @V2[sin] = [ 0 0.0632455532 1.01e9 ]
tran 5p 130n 0 5p
linearize v(outp) v(outn) v(rfin)
write twotone_hi.raw v(outp) v(outn) v(rfin)
.endc
.end
