divbalun supply bench

.include ../cells/divbalun.spice
.include fixture.spice

.param t_pd=200n

* SUPPLIES
* the pad ring has its own source, so its diode leakage is kept out of the macro current
Vdd vdd 0 {vdd}
Vpad vpad 0 {vdd}
Vref vref 0 {vdd}
Vlo lo 0 {vdd}

* CONTROL PINS
* low_gain = 1 drives (gstep, gstep_b) to (1, 0), and gstep_level and gstep_b_level set the two
* states that are not legal
.param low_gain=0
.param gstep_level={low_gain} gstep_b_level={1 - low_gain}
* power-down is asserted at t_pd
Vpd pd_drive 0 PWL(0 0 {t_pd} 0 {t_pd + 200p} {vdd})
Ven en_drive 0 PWL(0 {vdd} {t_pd} {vdd} {t_pd + 200p} 0)
Vgstep gstep_drive 0 {gstep_level * vdd}
Vgstep_b gstep_b_drive 0 {gstep_b_level * vdd}
Rpd pd_drive pd 1k
Ren en_drive en 1k
Rgstep gstep_drive gstep 1k
Rgstep_b gstep_b_drive gstep_b 1k

* SOURCE PORT
* the AC source gives the 1 GHz gain that tells the gain modes apart
Vsource source 0 dc 0 ac 2
Rsource source rfin 50
Xchoke rfin 0 choke
Xpad rfin vpad 0 rfpad

* MACRO, REFERENCE AND LOAD
* Vpin measures the iref pin current
Xdut rfin outp outn iref pd en gstep gstep_b vdd 0 divbalun
Xreference iref_source vref reference
Vpin iref_source iref 0
Xmixer outp outn lo 0 mixer

.control
set num_threads=1
* Only nets and devices outside rfcore are probed, because rfcore may be an extracted,
* renumbered netlist here. Its device currents and margins are in the operating bench.
save vdd vref iref rfin outp outn xdut.tail xdut.fbd vdd#branch vpad#branch vref#branch vpin#branch
save @n.xreference.xout.nsg13_lv_pmos[vds] @n.xreference.xout.nsg13_lv_pmos[vdss]
save @n.xdut.xpowerdown.xmhead.nsg13_lv_pmos[ide] @n.xdut.xbias.xmsw1.nsg13_lv_pmos[ide] @n.xdut.xpowerdown.xmpass.nsg13_lv_pmos[ide]
save vpd#branch ven#branch vgstep#branch vgstep_b#branch
tran 10n 50u 0 100n

* ACTIVE STATE
let power_mw = -1e3 * (v(vdd) * i(vdd) + v(vref) * i(vref))
let pin_headroom = v(vdd) - v(iref)
let tail_mv = 1e3 * v(xdut.tail)
let reference_margin = 1e3 * (abs(@n.xreference.xout.nsg13_lv_pmos[vds]) - abs(@n.xreference.xout.nsg13_lv_pmos[vdss]))
meas tran active_mw find power_mw at=190n
meas tran iref_headroom_v find pin_headroom at=190n
meas tran footer_drop_mv find tail_mv at=190n
meas tran reference_margin_mv find reference_margin at=190n
meas tran outp_dc_v find v(outp) at=190n
meas tran outn_dc_v find v(outn) at=190n

* POWER-DOWN STATE
* pd_half_ua against pd_ua shows whether every line has settled
let pd_total_ua = 1e6 * (i(vpin) - i(vdd))
let pad_leak_ua = -1e6 * i(vpad)
let drain_mhead = 1e9 * abs(@n.xdut.xpowerdown.xmhead.nsg13_lv_pmos[ide])
let drain_msw1 = 1e9 * abs(@n.xdut.xbias.xmsw1.nsg13_lv_pmos[ide])
let drain_mpass = 1e9 * abs(@n.xdut.xpowerdown.xmpass.nsg13_lv_pmos[ide])
meas tran pd_ua find pd_total_ua at=50u
meas tran pd_half_ua find pd_total_ua at=25u
meas tran pad_ua find pad_leak_ua at=50u
meas tran pd_mhead_na find drain_mhead at=50u
meas tran pd_msw1_na find drain_msw1 at=50u
meas tran pd_mpass_na find drain_mpass at=50u

* CONTROL PINS IN POWER-DOWN
* Gate leakage reaches vss from the control drivers, outside the supply and iref pin current,
* mostly through Mgs while gstep_b is high.
let pin_pd_na = 1e9 * abs(i(vpd))
let pin_en_na = 1e9 * abs(i(ven))
let pin_gstep_na = 1e9 * abs(i(vgstep))
let pin_gstep_b_na = 1e9 * abs(i(vgstep_b))
meas tran pd_pin_pd_na find pin_pd_na at=50u
meas tran pd_pin_en_na find pin_en_na at=50u
meas tran pd_pin_gstep_na find pin_gstep_na at=50u
meas tran pd_pin_gstep_b_na find pin_gstep_b_na at=50u

* GAIN AT 1 GHZ
ac lin 1 1e9 1e9
let gain_1g_db = db((v(outp) - v(outn)) / v(rfin))
print gain_1g_db

* LOW GAIN
* The run goes on into power-down, where gstep is high and gstep_b low. reset drops the save
* list, so it is given again.
alterparam low_gain=1
reset
save vdd vref iref rfin outp outn vdd#branch vref#branch vpin#branch
tran 10n 50u 0 100n
let power_mw = -1e3 * (v(vdd) * i(vdd) + v(vref) * i(vref))
let pd_total_ua = 1e6 * (i(vpin) - i(vdd))
meas tran low_active_mw find power_mw at=190n
meas tran low_outp_dc_v find v(outp) at=190n
meas tran low_outn_dc_v find v(outn) at=190n
meas tran pd_gstep_ua find pd_total_ua at=50u
meas tran pd_gstep_half_ua find pd_total_ua at=25u
let low_power_ratio_pct = 100 * (low_active_mw / tran1.active_mw - 1)
print low_power_ratio_pct

ac lin 1 1e9 1e9
let low_gain_1g_db = db((v(outp) - v(outn)) / v(rfin))
let low_step_db = ac1.gain_1g_db - low_gain_1g_db
print low_gain_1g_db low_step_db

* PIN STATES THAT ARE NOT LEGAL
* (gstep, gstep_b) = (1, 1) and (0, 0), active only. The step is each state's gain below high
* gain, near 0 for a state that acts as high gain and near low_step_db for one that acts as low.
alterparam gstep_level=1
alterparam gstep_b_level=1
reset
save vdd vref rfin outp outn vdd#branch vref#branch
tran 10n 195n 0 100n
let power_mw = -1e3 * (v(vdd) * i(vdd) + v(vref) * i(vref))
meas tran both_high_active_mw find power_mw at=190n
meas tran both_high_outp_dc_v find v(outp) at=190n
meas tran both_high_outn_dc_v find v(outn) at=190n
ac lin 1 1e9 1e9
let both_high_gain_1g_db = db((v(outp) - v(outn)) / v(rfin))
let both_high_step_db = ac1.gain_1g_db - both_high_gain_1g_db
print both_high_gain_1g_db both_high_step_db

alterparam gstep_level=0
alterparam gstep_b_level=0
reset
save vdd vref rfin outp outn vdd#branch vref#branch
tran 10n 195n 0 100n
let power_mw = -1e3 * (v(vdd) * i(vdd) + v(vref) * i(vref))
meas tran both_low_active_mw find power_mw at=190n
meas tran both_low_outp_dc_v find v(outp) at=190n
meas tran both_low_outn_dc_v find v(outn) at=190n
ac lin 1 1e9 1e9
let both_low_gain_1g_db = db((v(outp) - v(outn)) / v(rfin))
let both_low_step_db = ac1.gain_1g_db - both_low_gain_1g_db
print both_low_gain_1g_db both_low_step_db
.endc

.end
