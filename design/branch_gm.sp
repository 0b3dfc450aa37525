divbalun branch transconductance bench

.include ../cells/divbalun.spice
.include ../benches/fixture.spice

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

* DEVICE OPERATING POINT
* gmb of MCG is printed too, because it belongs to the CG branch wherever the body is not on rfin
op
let gm_cg_ms = 1e3 * @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[gm]
let gmb_cg_ms = 1e3 * @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[gmb]
let vsb_cg_v = @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vsb]
let gm_cs_ms = 1e3 * @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[gm]
let cg_current_ma = 1e3 * @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[ids]
let cs_current_ma = 1e3 * @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[ids]
let outp_dc_v = v(outp)
let outn_dc_v = v(outn)
print gm_cg_ms gmb_cg_ms vsb_cg_v gm_cs_ms cg_current_ma cs_current_ma outp_dc_v outn_dc_v

* CC DIVIDER AND BRANCH GAINS AT 1 GHZ
ac lin 1 1e9 1e9
let divider = abs(v(xdut.xrfcore.xcore.gcs) / v(rfin))
let gain_cg_db = db(v(outp) / v(rfin))
let gain_cs_db = db(v(outn) / v(rfin))
print divider gain_cg_db gain_cs_db
.endc

.end
