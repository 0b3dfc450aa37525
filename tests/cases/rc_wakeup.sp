Tone through an RC-biased multiplier for the wake-up measurement
* The gain follows a 300 ns RC from the power-down release, so the output envelope is
* 120 mV (1 - exp(-t / 300 ns)) and reaches 1 dB of its final value 665.6 ns after release.
Vt tone 0 SIN(0 0.1 0.5e9)
Vpd pd 0 PWL(0 1.2 200n 1.2 201n 0)
Bd d 0 V = 1.2 - v(pd)
R1 d g 3k
C1 g 0 100p
Bp outp 0 V = 0.6 + 0.5 * v(tone) * v(g)
Bn outn 0 V = 0.6 - 0.5 * v(tone) * v(g)
.control
tran 50p 1.5u 0 50p
write wakeup.raw v(outp) v(outn) v(pd)
alter @Vpd[pwl] = [ 0 0 1u 0 ]
tran 50p 1u 0 50p
write wakeup_ref.raw v(outp) v(outn) v(pd)
.endc
.end
