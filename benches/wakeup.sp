divbalun wake-up bench

.include ../cells/divbalun.spice
.include fixture.spice

* asleep = 1 holds power-down until t_release, asleep = 0 runs active throughout
.param asleep=1 t_release=200n

* The gain changes after the wake-up record, to low gain at t_low and back at t_high, and the
* run stops 1.05 us after t_high. Each span holds its settling limit (2 us after the release, 1 us
* after each change) and the twelve tone periods that the measurement needs after it.
.param t_low=2.3u t_high=3.35u

* The power-down operating point fails at slow_cold, where the idle nodes see pA of leakage, and
* ngspice then falls back to a transient start. A shunt from every node lets it converge, and the
* extracted core also needs more Newton iterations for the operating point and each source step.
* With the isolated p-well and the resistor bodies of the drawn Rf and Rd, 1 Tohm no longer
* converges at slow_cold and 10 Gohm does; it draws 0.12 nA from a node at 1.2 V.
.option rshunt=1e10 itl1=500 itl6=500
.param tone_emf=0.02

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vlo lo 0 {vdd}

* CONTROL PINS
* low_gain = 1 drives (gstep, gstep_b) to (1, 0)
.param low_gain=0
Vpd pd_drive 0 PWL(0 {asleep * vdd} {t_release} {asleep * vdd} {t_release + 200p} 0)
Ven en_drive 0 PWL(0 {(1 - asleep) * vdd} {t_release} {(1 - asleep) * vdd} {t_release + 200p} {vdd})
Vgstep gstep_drive 0 PWL(0 {low_gain * vdd} {t_low} {low_gain * vdd} {t_low + 200p} {vdd}
+ {t_high} {vdd} {t_high + 200p} {low_gain * vdd})
Vgstep_b gstep_b_drive 0 PWL(0 {(1 - low_gain) * vdd} {t_low} {(1 - low_gain) * vdd} {t_low + 200p} 0
+ {t_high} 0 {t_high + 200p} {(1 - low_gain) * vdd})
Rpd pd_drive pd 1k
Ren en_drive en 1k
Rgstep gstep_drive gstep 1k
Rgstep_b gstep_b_drive gstep_b 1k

* SOURCE PORT
Vtone source 0 0 SIN(0 {tone_emf} 0.5e9)
Rsource source rfin 50
Xchoke rfin 0 choke
Xpad rfin vdd 0 rfpad

* MACRO, REFERENCE AND LOAD
Xdut rfin outp outn iref pd en gstep gstep_b vdd 0 divbalun
Xreference iref vref reference
Xmixer outp outn lo 0 mixer

.control
set num_threads=1
save outp outn pd gstep gstep_b

* 25 steps a tone period. At slow_cold on the extracted core the settle and mode-change times
* read within 0.1 ns of a 40 ps step.
tran 80p 4.4u 0 80p
write wakeup.raw v(outp) v(outn) v(pd) v(gstep) v(gstep_b)

* REFERENCE RUNS
* Both run active from the start, first in high gain and then in low gain, and end before
* t_low. reset drops the save list, so it is given again.
alterparam asleep=0
reset
save outp outn
tran 80p 300n 0 80p
write wakeup_ref.raw v(outp) v(outn)

alterparam low_gain=1
reset
save outp outn
tran 80p 300n 0 80p
write wakeup_low_ref.raw v(outp) v(outn)
.endc

.end
