divbalun noise contribution bench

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
Vsource source 0 dc 0 ac 1
Rsource source rfin 50
Xchoke rfin 0 choke
Xpad rfin vdd 0 rfpad

* MACRO, REFERENCE AND LOAD
Xdut rfin outp outn iref pd en gstep gstep_b vdd 0 divbalun
Xreference iref vref reference
Xmixer outp outn lo 0 mixer

.control
set num_threads=1

* SOURCE AT 290 K
* the same dtemp as in the noise bench
op
let circuit_celsius = @rsource[temp]
alter @rsource[dtemp] = 16.85 - circuit_celsius

* CONTRIBUTIONS AT 1 GHZ
noise v(outp, outn) Vsource lin 1 1e9 1e9 1
let total = onoise_spectrum^2
let source = onoise_rsource^2
let source_kelvin = (onoise_rsource * inoise_spectrum / onoise_spectrum)^2 / (4 * 1.380649e-23 * 50)
let nf_1g_db = db(inoise_spectrum / sqrt(4 * 1.380649e-23 * 290 * 50))
let mcs = onoise_n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos^2
let mcg = onoise_n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos^2
let cascodes = onoise_n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos^2 + onoise_n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos^2
let mf = onoise_n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos^2
let rl1 = onoise_n.xdut.xrfcore.xcore.xrl1.nr1^2
let rl2 = onoise_n.xdut.xrfcore.xcore.xrl2.nr1^2
let pair = onoise_n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos^2 + onoise_n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos^2
let share_source_pct = 100 * source / total
let share_mcs_pct = 100 * mcs / total
let share_mcg_pct = 100 * mcg / total
let share_cascodes_pct = 100 * cascodes / total
let share_mf_pct = 100 * mf / total
let share_rl1_pct = 100 * rl1 / total
let share_rl2_pct = 100 * rl2 / total
let share_pair_pct = 100 * pair / total
let share_other_pct = 100 * (total - source - mcs - mcg - cascodes - mf - rl1 - rl2 - pair) / total
print nf_1g_db source_kelvin
print share_source_pct share_mcs_pct share_mcg_pct share_cascodes_pct share_mf_pct
print share_rl1_pct share_rl2_pct share_pair_pct share_other_pct

.endc

.end
