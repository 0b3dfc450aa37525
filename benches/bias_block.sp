divbalun bias and power-down block bench

.include ../cells/divbalun.spice
.include fixture.spice

.param pdon=0

* SUPPLIES AND CONTROL
Vdd vdd 0 {vdd}
Vpin vdd vddpin 0
Vref vref 0 {vdd}
Xref irefout vref reference
Viref irefout iref 0
Vpd pdsrc 0 {vdd*pdon}
Ven ensrc 0 {vdd*(1-pdon)}
Vgstep gstep_drive 0 {low_gain * vdd}
Vgstep_b gstep_b_drive 0 {(1 - low_gain) * vdd}
Rpd pdsrc pd 1k
Ren ensrc en 1k
Rgstep gstep_drive gstep 1k
Rgstep_b gstep_b_drive gstep_b 1k

* FIXTURE
Vsrc src 0 0
Rsrc src rfin 50
XLB rfin 0 choke
Xpad rfin vdd 0 rfpad
Xmix outp outn vdd 0 mixer

Xdut rfin outp outn iref pd en gstep gstep_b vddpin 0 divbalun

.control
set num_threads=1
option reltol=1e-4 method=gear

* ACTIVE OPERATING POINT
op
let vsup = v(vdd)
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
let vb3 = v(xdut.vb3)
let vb4 = v(xdut.vb4)
let iref_pin_v = v(iref)
let iref_margin_v = vsup - v(iref)
let iref_ua = 1e6*i(viref)
let mcs_ma = 1e3*@n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[ids]
let mcg_ma = 1e3*@n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[ids]
let mf_ma = 1e3*@n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[ids]
let mf_gm_ms = 1e3*@n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[gm]
let ma1_ua = 1e6*@n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[ids]
let ma2_ua = 1e6*@n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[ids]
* outn has no other DC path, so RL1 carries exactly the MC1 and Ma1 currents
let rl_ohm = (vsup - v(outn))/(@n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[ids] + @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[ids])
let gmf_rl = mf_gm_ms*1e-3*rl_ohm
let footer_mv = 1e3*v(xdut.tail)
let bias_ua = 1e6*@n.xdut.xbias.xmsw2.nsg13_lv_pmos[ids]
let active_mw = 1e3*vsup*(i(vpin) + i(viref))
print vb1 vb2 vb3 vb4 iref_pin_v iref_margin_v iref_ua
print mcs_ma mcg_ma mf_ma mf_gm_ms rl_ohm gmf_rl ma1_ua ma2_ua
print footer_mv bias_ua active_mw

* HEADROOM
* PMOS report negative vds and vdss, so every margin is taken from magnitudes
let margin = 1
set worst = none
let m = abs(@n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vds]) - abs(@n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = MCS
end
let m = abs(@n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vds]) - abs(@n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = MCG
end
let m = abs(@n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = MC1
end
let m = abs(@n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = MC2
end
let m = abs(@n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vds]) - abs(@n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = MF
end
let m = abs(@n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = Ma1
end
let m = abs(@n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = Ma2
end
let m = abs(@n.xdut.xbias.xmmr.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmmr.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = Mmr
end
let m = abs(@n.xdut.xbias.xmcr.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmcr.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = Mcr
end
let m = abs(@n.xdut.xbias.xmt1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmt1.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = Mt1
end
let m = abs(@n.xdut.xbias.xmt2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmt2.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = Mt2
end
let m = abs(@n.xdut.xbias.xmar.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmar.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = Mar
end
let m = abs(@n.xdut.xbias.xmn2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmn2.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = Mn2
end
let m = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[vdss])
if m < margin
  let margin = m
  set worst = Mps
end
let m = abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[vdss])
if m < margin
  let margin = m
  set worst = Mpc
end
let m = abs(@n.xdut.xbias.xmxc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmxc.nsg13_lv_nmos[vdss])
if m < margin
  let margin = m
  set worst = Mxc
end
let m = abs(@n.xdut.xbias.xmpf.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpf.nsg13_lv_pmos[vdss])
if m < margin
  let margin = m
  set worst = Mpf
end
let headroom_min_mv = 1e3*margin
print headroom_min_mv
echo "smallest headroom in $worst"

* POWER-DOWN
* a transient rather than an op, so that a failed operating point cannot pass for a result
alterparam pdon=1
reset
save vdd iref xdut.vb1 xdut.vb2 xdut.vb3 xdut.vb4 vpin#branch viref#branch
+ @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[ids] @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[ids]
+ @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[ids] @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[ids]
+ @n.xdut.xpowerdown.xmhead.nsg13_lv_pmos[ids] @n.xdut.xbias.xmsw2.nsg13_lv_pmos[ids]
* a failed meas keeps its old value, so each starts from a sentinel of 1 A
let i_pd_vdd = 1
let i_pd_iref = 1
let i_pd_cs = 1
let i_pd_cg = 1
let i_pd_ma1 = 1
let i_pd_ma2 = 1
let i_pd_mf = 1
let i_pd_bias = 1
tran 10n 2u
meas tran i_pd_vdd avg vpin#branch from=1.5u to=2u
meas tran i_pd_iref avg viref#branch from=1.5u to=2u
meas tran i_pd_cs avg @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[ids] from=1.5u to=2u
meas tran i_pd_cg avg @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[ids] from=1.5u to=2u
meas tran i_pd_ma1 avg @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[ids] from=1.5u to=2u
meas tran i_pd_ma2 avg @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[ids] from=1.5u to=2u
meas tran i_pd_mf avg @n.xdut.xpowerdown.xmhead.nsg13_lv_pmos[ids] from=1.5u to=2u
meas tran i_pd_bias avg @n.xdut.xbias.xmsw2.nsg13_lv_pmos[ids] from=1.5u to=2u
meas tran v_pd_vb1 max xdut.vb1 from=1.5u to=2u
meas tran v_pd_vb2 max xdut.vb2 from=1.5u to=2u
meas tran v_pd_vb3 max xdut.vb3 from=1.5u to=2u
meas tran v_pd_vb4 max xdut.vb4 from=1.5u to=2u
let pd_ua = 1e6*(i_pd_vdd + i_pd_iref)
let pd_vdd_ua = 1e6*i_pd_vdd
let pd_iref_ua = 1e6*i_pd_iref
let pd_cs_ua = 1e6*abs(i_pd_cs)
let pd_cg_ua = 1e6*abs(i_pd_cg)
let pd_pair_ua = 1e6*(abs(i_pd_ma1) + abs(i_pd_ma2))
let pd_mf_ua = 1e6*abs(i_pd_mf)
let pd_bias_ua = 1e6*abs(i_pd_bias)
let pd_other_ua = pd_vdd_ua - pd_cs_ua - pd_cg_ua - pd_pair_ua - pd_mf_ua - pd_bias_ua
let pd_lines_mv = 1e3*vecmax(abs(v_pd_vb1) + abs(v_pd_vb2) + abs(v_pd_vb3) + abs(v_pd_vb4))
print pd_ua pd_vdd_ua pd_iref_ua pd_cs_ua pd_cg_ua pd_pair_ua pd_mf_ua pd_bias_ua pd_other_ua pd_lines_mv
.endc

.end
