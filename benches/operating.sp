divbalun operating-point bench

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
Vsource source 0 dc 0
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
save vdd vref iref outp outn xdut.tail vdd#branch vpad#branch vref#branch vpin#branch
save @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[ids] @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vdss]
save @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[ids] @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vdss]
save @n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[ids] @n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vdss]
save @n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[ids] @n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vdss]
save @n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[ids] @n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vdss]
save @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[ids] @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vdss]
save @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[ids] @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmmr.nsg13_lv_nmos[vds] @n.xdut.xbias.xmmr.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmcr.nsg13_lv_nmos[vds] @n.xdut.xbias.xmcr.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmt1.nsg13_lv_nmos[vds] @n.xdut.xbias.xmt1.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmt2.nsg13_lv_nmos[vds] @n.xdut.xbias.xmt2.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmxc.nsg13_lv_nmos[vds] @n.xdut.xbias.xmxc.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmpf.nsg13_lv_pmos[vds] @n.xdut.xbias.xmpf.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmsh.nsg13_lv_pmos[vds] @n.xdut.xbias.xmsh.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmps.nsg13_lv_pmos[vds] @n.xdut.xbias.xmps.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmar.nsg13_lv_nmos[vds] @n.xdut.xbias.xmar.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmpc.nsg13_lv_pmos[vds] @n.xdut.xbias.xmpc.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmn2.nsg13_lv_nmos[vds] @n.xdut.xbias.xmn2.nsg13_lv_nmos[vdss]
save @n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[ide] @n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[ide] @n.xdut.xpowerdown.xmhead.nsg13_lv_pmos[ide] @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[ide] @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[ide] @n.xdut.xbias.xmsw1.nsg13_lv_pmos[ide] @n.xdut.xpowerdown.xmpass.nsg13_lv_pmos[ide] @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[ide] @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[ide] @n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[ide]
tran 10n 50u 0 100n

* BRANCH CURRENTS
let cg_ma = 1e3 * @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[ids]
let cs_ma = 1e3 * @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[ids]
let mf_ma = 1e3 * @n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[ids]
let pair_ua = 1e6 * (@n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[ids] + @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[ids])
meas tran cg_current_ma find cg_ma at=190n
meas tran cs_current_ma find cs_ma at=190n
meas tran mf_current_ma find mf_ma at=190n
meas tran pair_current_ua find pair_ua at=190n
meas tran outp_dc_v find v(outp) at=190n
meas tran outn_dc_v find v(outn) at=190n

* SATURATION MARGINS
* switches and diode-connected devices are left out
let margin_mcg = 1e3 * (@n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vdss])
let margin_mcs = 1e3 * (@n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vdss])
let margin_mc1 = 1e3 * (@n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vdss])
let margin_mc2 = 1e3 * (@n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vdss])
let margin_mf = 1e3 * (@n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vdss])
let margin_ma1 = 1e3 * (@n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vdss])
let margin_ma2 = 1e3 * (@n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vdss])
let margin_mmr = 1e3 * (@n.xdut.xbias.xmmr.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmmr.nsg13_lv_nmos[vdss])
let margin_mcr = 1e3 * (@n.xdut.xbias.xmcr.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmcr.nsg13_lv_nmos[vdss])
let margin_mt1 = 1e3 * (@n.xdut.xbias.xmt1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmt1.nsg13_lv_nmos[vdss])
let margin_mt2 = 1e3 * (@n.xdut.xbias.xmt2.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmt2.nsg13_lv_nmos[vdss])
let margin_mxc = 1e3 * (@n.xdut.xbias.xmxc.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmxc.nsg13_lv_nmos[vdss])
let margin_mpf = 1e3 * (abs(@n.xdut.xbias.xmpf.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpf.nsg13_lv_pmos[vdss]))
let margin_msh = 1e3 * (abs(@n.xdut.xbias.xmsh.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmsh.nsg13_lv_pmos[vdss]))
let margin_mps = 1e3 * (abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[vdss]))
let margin_mar = 1e3 * (@n.xdut.xbias.xmar.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmar.nsg13_lv_nmos[vdss])
let margin_mpc = 1e3 * (abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[vdss]))
let margin_mn2 = 1e3 * (@n.xdut.xbias.xmn2.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmn2.nsg13_lv_nmos[vdss])
meas tran margin_mcg_mv find margin_mcg at=190n
meas tran margin_mcs_mv find margin_mcs at=190n
meas tran margin_mc1_mv find margin_mc1 at=190n
meas tran margin_mc2_mv find margin_mc2 at=190n
meas tran margin_mf_mv find margin_mf at=190n
meas tran margin_ma1_mv find margin_ma1 at=190n
meas tran margin_ma2_mv find margin_ma2 at=190n
meas tran margin_mmr_mv find margin_mmr at=190n
meas tran margin_mcr_mv find margin_mcr at=190n
meas tran margin_mt1_mv find margin_mt1 at=190n
meas tran margin_mt2_mv find margin_mt2 at=190n
meas tran margin_mxc_mv find margin_mxc at=190n
meas tran margin_mpf_mv find margin_mpf at=190n
meas tran margin_msh_mv find margin_msh at=190n
meas tran margin_mps_mv find margin_mps at=190n
meas tran margin_mar_mv find margin_mar at=190n
meas tran margin_mpc_mv find margin_mpc at=190n
meas tran margin_mn2_mv find margin_mn2 at=190n
let margin_min = margin_mcg
let margin_min = 0.5 * (margin_min + margin_mcs - abs(margin_min - margin_mcs))
let margin_min = 0.5 * (margin_min + margin_mc1 - abs(margin_min - margin_mc1))
let margin_min = 0.5 * (margin_min + margin_mc2 - abs(margin_min - margin_mc2))
let margin_min = 0.5 * (margin_min + margin_mf - abs(margin_min - margin_mf))
let margin_min = 0.5 * (margin_min + margin_ma1 - abs(margin_min - margin_ma1))
let margin_min = 0.5 * (margin_min + margin_ma2 - abs(margin_min - margin_ma2))
let margin_min = 0.5 * (margin_min + margin_mmr - abs(margin_min - margin_mmr))
let margin_min = 0.5 * (margin_min + margin_mcr - abs(margin_min - margin_mcr))
let margin_min = 0.5 * (margin_min + margin_mt1 - abs(margin_min - margin_mt1))
let margin_min = 0.5 * (margin_min + margin_mt2 - abs(margin_min - margin_mt2))
let margin_min = 0.5 * (margin_min + margin_mxc - abs(margin_min - margin_mxc))
let margin_min = 0.5 * (margin_min + margin_mpf - abs(margin_min - margin_mpf))
let margin_min = 0.5 * (margin_min + margin_msh - abs(margin_min - margin_msh))
let margin_min = 0.5 * (margin_min + margin_mps - abs(margin_min - margin_mps))
let margin_min = 0.5 * (margin_min + margin_mar - abs(margin_min - margin_mar))
let margin_min = 0.5 * (margin_min + margin_mpc - abs(margin_min - margin_mpc))
let margin_min = 0.5 * (margin_min + margin_mn2 - abs(margin_min - margin_mn2))
meas tran headroom_min_mv find margin_min at=190n

* POWER-DOWN STATE
* pd_paths_ua sums the current at the top of each path from vdd or the pin, as a check
* against pd_total_ua that none is missing
let pd_total = 1e6 * (i(vpin) - i(vdd))
let drain_mcg = 1e9 * abs(@n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[ide])
let drain_mcs = 1e9 * abs(@n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[ide])
let drain_mc2 = 1e9 * abs(@n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[ide])
let drain_mc1 = 1e9 * abs(@n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[ide])
let drain_mf = 1e9 * abs(@n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[ide])
let drain_mhead = 1e9 * abs(@n.xdut.xpowerdown.xmhead.nsg13_lv_pmos[ide])
let drain_ma1 = 1e9 * abs(@n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[ide])
let drain_ma2 = 1e9 * abs(@n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[ide])
let drain_msw1 = 1e9 * abs(@n.xdut.xbias.xmsw1.nsg13_lv_pmos[ide])
let drain_mpass = 1e9 * abs(@n.xdut.xpowerdown.xmpass.nsg13_lv_pmos[ide])
let paths_ua = 1e-3 * (drain_mc2 + drain_mc1 + drain_mhead + drain_ma1 + drain_ma2 + drain_msw1 + drain_mpass)
meas tran pd_total_ua find pd_total at=50u
meas tran pd_paths_ua find paths_ua at=50u
meas tran pd_mcg_na find drain_mcg at=50u
meas tran pd_mcs_na find drain_mcs at=50u
meas tran pd_mc2_na find drain_mc2 at=50u
meas tran pd_mc1_na find drain_mc1 at=50u
meas tran pd_mf_na find drain_mf at=50u
meas tran pd_mhead_na find drain_mhead at=50u
meas tran pd_ma1_na find drain_ma1 at=50u
meas tran pd_ma2_na find drain_ma2 at=50u
meas tran pd_msw1_na find drain_msw1 at=50u
meas tran pd_mpass_na find drain_mpass at=50u

* OTHER PIN STATES
* The low-gain state and the two states that are not legal, (gstep, gstep_b) = (1, 1) and
* (0, 0), active only, each with the smallest margin of the same devices as headroom_min_mv.
* reset drops the save list, so it is given in each pass.
foreach state 1 2 3
  if $state eq 1
    alterparam low_gain=1
    set prefix = "low_"
  end
  if $state eq 2
    alterparam gstep_level=1
    alterparam gstep_b_level=1
    set prefix = "both_high_"
  end
  if $state eq 3
    alterparam gstep_level=0
    alterparam gstep_b_level=0
    set prefix = "both_low_"
  end
  reset
  save outp outn
  save @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vdss]
  save @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vdss]
  save @n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vdss]
  save @n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vdss]
  save @n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vdss]
  save @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vdss]
  save @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vdss]
  save @n.xdut.xbias.xmmr.nsg13_lv_nmos[vds] @n.xdut.xbias.xmmr.nsg13_lv_nmos[vdss]
  save @n.xdut.xbias.xmcr.nsg13_lv_nmos[vds] @n.xdut.xbias.xmcr.nsg13_lv_nmos[vdss]
  save @n.xdut.xbias.xmt1.nsg13_lv_nmos[vds] @n.xdut.xbias.xmt1.nsg13_lv_nmos[vdss]
  save @n.xdut.xbias.xmt2.nsg13_lv_nmos[vds] @n.xdut.xbias.xmt2.nsg13_lv_nmos[vdss]
  save @n.xdut.xbias.xmxc.nsg13_lv_nmos[vds] @n.xdut.xbias.xmxc.nsg13_lv_nmos[vdss]
  save @n.xdut.xbias.xmpf.nsg13_lv_pmos[vds] @n.xdut.xbias.xmpf.nsg13_lv_pmos[vdss]
  save @n.xdut.xbias.xmsh.nsg13_lv_pmos[vds] @n.xdut.xbias.xmsh.nsg13_lv_pmos[vdss]
  save @n.xdut.xbias.xmps.nsg13_lv_pmos[vds] @n.xdut.xbias.xmps.nsg13_lv_pmos[vdss]
  save @n.xdut.xbias.xmar.nsg13_lv_nmos[vds] @n.xdut.xbias.xmar.nsg13_lv_nmos[vdss]
  save @n.xdut.xbias.xmpc.nsg13_lv_pmos[vds] @n.xdut.xbias.xmpc.nsg13_lv_pmos[vdss]
  save @n.xdut.xbias.xmn2.nsg13_lv_nmos[vds] @n.xdut.xbias.xmn2.nsg13_lv_nmos[vdss]
  tran 10n 195n 0 100n

  let margin_mcg = 1e3 * (@n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vdss])
  let margin_mcs = 1e3 * (@n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vdss])
  let margin_mc1 = 1e3 * (@n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vdss])
  let margin_mc2 = 1e3 * (@n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vdss])
  let margin_mf = 1e3 * (@n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vdss])
  let margin_ma1 = 1e3 * (@n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vdss])
  let margin_ma2 = 1e3 * (@n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vdss])
  let margin_mmr = 1e3 * (@n.xdut.xbias.xmmr.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmmr.nsg13_lv_nmos[vdss])
  let margin_mcr = 1e3 * (@n.xdut.xbias.xmcr.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmcr.nsg13_lv_nmos[vdss])
  let margin_mt1 = 1e3 * (@n.xdut.xbias.xmt1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmt1.nsg13_lv_nmos[vdss])
  let margin_mt2 = 1e3 * (@n.xdut.xbias.xmt2.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmt2.nsg13_lv_nmos[vdss])
  let margin_mxc = 1e3 * (@n.xdut.xbias.xmxc.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmxc.nsg13_lv_nmos[vdss])
  let margin_mpf = 1e3 * (abs(@n.xdut.xbias.xmpf.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpf.nsg13_lv_pmos[vdss]))
  let margin_msh = 1e3 * (abs(@n.xdut.xbias.xmsh.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmsh.nsg13_lv_pmos[vdss]))
  let margin_mps = 1e3 * (abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[vdss]))
  let margin_mar = 1e3 * (@n.xdut.xbias.xmar.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmar.nsg13_lv_nmos[vdss])
  let margin_mpc = 1e3 * (abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[vdss]))
  let margin_mn2 = 1e3 * (@n.xdut.xbias.xmn2.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmn2.nsg13_lv_nmos[vdss])
  let margin_min = margin_mcg
  let margin_min = 0.5 * (margin_min + margin_mcs - abs(margin_min - margin_mcs))
  let margin_min = 0.5 * (margin_min + margin_mc1 - abs(margin_min - margin_mc1))
  let margin_min = 0.5 * (margin_min + margin_mc2 - abs(margin_min - margin_mc2))
  let margin_min = 0.5 * (margin_min + margin_mf - abs(margin_min - margin_mf))
  let margin_min = 0.5 * (margin_min + margin_ma1 - abs(margin_min - margin_ma1))
  let margin_min = 0.5 * (margin_min + margin_ma2 - abs(margin_min - margin_ma2))
  let margin_min = 0.5 * (margin_min + margin_mmr - abs(margin_min - margin_mmr))
  let margin_min = 0.5 * (margin_min + margin_mcr - abs(margin_min - margin_mcr))
  let margin_min = 0.5 * (margin_min + margin_mt1 - abs(margin_min - margin_mt1))
  let margin_min = 0.5 * (margin_min + margin_mt2 - abs(margin_min - margin_mt2))
  let margin_min = 0.5 * (margin_min + margin_mxc - abs(margin_min - margin_mxc))
  let margin_min = 0.5 * (margin_min + margin_mpf - abs(margin_min - margin_mpf))
  let margin_min = 0.5 * (margin_min + margin_msh - abs(margin_min - margin_msh))
  let margin_min = 0.5 * (margin_min + margin_mps - abs(margin_min - margin_mps))
  let margin_min = 0.5 * (margin_min + margin_mar - abs(margin_min - margin_mar))
  let margin_min = 0.5 * (margin_min + margin_mpc - abs(margin_min - margin_mpc))
  let margin_min = 0.5 * (margin_min + margin_mn2 - abs(margin_min - margin_mn2))
  meas tran {$prefix}headroom_min_mv find margin_min at=190n
  meas tran {$prefix}outp_dc_v find v(outp) at=190n
  meas tran {$prefix}outn_dc_v find v(outn) at=190n
end
.endc

.end
