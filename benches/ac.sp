divbalun ac bench

.include ../cells/divbalun.spice
.include fixture.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vlo lo 0 {vdd}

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

* SOURCE PORT
* a 2 V EMF puts 1 V on a matched input
Vsource source 0 dc 0 ac 2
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

* HIGH GAIN
ac lin 211 0.4e9 2.5e9
write ac.raw v(rfin) v(outp) v(outn)
let vod = v(outp) - v(outn)
let gain = db(vod / v(rfin))
let s11 = db(v(rfin) - 1)
let cmdr = db(abs((v(outp) + v(outn)) / 2) / abs(vod))
let yin = (2 - v(rfin)) / (50 * v(rfin))
let yin_re = 1e3 * real(yin)
let yin_im = 1e3 * imag(yin)
meas ac gain_min_db min gain from=0.4e9 to=2.5e9
meas ac s11_max_db max s11 from=0.4e9 to=2.5e9
meas ac cmdr_max_db max cmdr from=0.4e9 to=2.5e9
meas ac gain_1g_db find gain at=1e9
meas ac yin_re_lo_ms find yin_re at=0.4e9
meas ac yin_im_lo_ms find yin_im at=0.4e9
meas ac yin_re_hi_ms find yin_re at=2.5e9
meas ac yin_im_hi_ms find yin_im at=2.5e9

* LOW GAIN
alterparam low_gain=1
reset
save rfin outp outn
ac lin 211 0.4e9 2.5e9
write ac_low.raw v(rfin) v(outp) v(outn)
let vod = v(outp) - v(outn)
let gain = db(vod / v(rfin))
let s11 = db(v(rfin) - 1)
let cmdr = db(abs((v(outp) + v(outn)) / 2) / abs(vod))
let yin = (2 - v(rfin)) / (50 * v(rfin))
let yin_re = 1e3 * real(yin)
let yin_im = 1e3 * imag(yin)
meas ac low_gain_min_db min gain from=0.4e9 to=2.5e9
meas ac low_s11_max_db max s11 from=0.4e9 to=2.5e9
meas ac low_cmdr_max_db max cmdr from=0.4e9 to=2.5e9
meas ac low_gain_1g_db find gain at=1e9
meas ac low_yin_re_lo_ms find yin_re at=0.4e9
meas ac low_yin_im_lo_ms find yin_im at=0.4e9
meas ac low_yin_re_hi_ms find yin_re at=2.5e9
meas ac low_yin_im_hi_ms find yin_im at=2.5e9
let gain_step_db = ac1.gain_1g_db - low_gain_1g_db
print gain_step_db
.endc

.end
