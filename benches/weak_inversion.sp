divbalun pair inversion bench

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
Vsource source 0 dc 0
Rsource source rfin 50
Xchoke rfin 0 choke
Xpad rfin vdd 0 rfpad

* MACRO, REFERENCE AND LOAD
Xdut rfin outp outn iref pd en gstep gstep_b vdd 0 divbalun
Xreference iref vref reference
Xmixer outp outn lo 0 mixer

* SWEPT COPIES OF MA1 AND MA2
* Source at ground and bulk at -VSB. The sizes here are placeholders: the copies take every
* instance parameter of Ma1 and Ma2 after the operating point, so a resized pair needs no edit.
Vsweep gsweep 0 0
Vdrain1 dsweep1 0 0
Vdrain2 dsweep2 0 0
Vbulk bsweep 0 0
Xcopy1 dsweep1 gsweep 0 bsweep sg13_lv_nmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
Xcopy2 dsweep2 gsweep 0 bsweep sg13_lv_nmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

.control
set num_threads=1

* OPERATING POINT
op
let gm_id_ma1 = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[gm] / @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[ids]
let gm_id_ma2 = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[gm] / @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[ids]
let vgs_ma1 = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vgs]
let vgs_ma2 = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vgs]
let vds_ma1 = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vds]
let vds_ma2 = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vds]
let vsb_ma1 = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vsb]
let vsb_ma2 = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vsb]
let ids_ma1_ua = 1e6 * @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[ids]
let ids_ma2_ua = 1e6 * @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[ids]

* COPIES
alter @n.xcopy1.nsg13_lv_nmos[w] = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[w]
alter @n.xcopy1.nsg13_lv_nmos[l] = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[l]
alter @n.xcopy1.nsg13_lv_nmos[nf] = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[nf]
alter @n.xcopy1.nsg13_lv_nmos[mult] = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[mult]
alter @n.xcopy1.nsg13_lv_nmos[as] = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[as]
alter @n.xcopy1.nsg13_lv_nmos[ad] = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[ad]
alter @n.xcopy1.nsg13_lv_nmos[ps] = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[ps]
alter @n.xcopy1.nsg13_lv_nmos[pd] = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[pd]
alter @n.xcopy1.nsg13_lv_nmos[dta] = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[dta]
alter @n.xcopy1.nsg13_lv_nmos[delvto] = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[delvto]
alter @n.xcopy1.nsg13_lv_nmos[factuo] = @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[factuo]
alter @n.xcopy2.nsg13_lv_nmos[w] = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[w]
alter @n.xcopy2.nsg13_lv_nmos[l] = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[l]
alter @n.xcopy2.nsg13_lv_nmos[nf] = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[nf]
alter @n.xcopy2.nsg13_lv_nmos[mult] = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[mult]
alter @n.xcopy2.nsg13_lv_nmos[as] = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[as]
alter @n.xcopy2.nsg13_lv_nmos[ad] = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[ad]
alter @n.xcopy2.nsg13_lv_nmos[ps] = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[ps]
alter @n.xcopy2.nsg13_lv_nmos[pd] = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[pd]
alter @n.xcopy2.nsg13_lv_nmos[dta] = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[dta]
alter @n.xcopy2.nsg13_lv_nmos[delvto] = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[delvto]
alter @n.xcopy2.nsg13_lv_nmos[factuo] = @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[factuo]

* The pair shares one source, so the two VSB agree and one bulk source serves both copies.
alter vdrain1 dc = vds_ma1
alter vdrain2 dc = vds_ma2
alter vbulk dc = -vsb_ma1

* COPY CHECK
* Each copy at its own device's VGS must carry that device's current. Every later analysis
* opens a new plot, so the operating point is read from plot op1.
alter vsweep dc = op1.vgs_ma1
op
let copy_error1_pct = 100 * abs(@n.xcopy1.nsg13_lv_nmos[ids] / (1e-6 * op1.ids_ma1_ua) - 1)
alter vsweep dc = op1.vgs_ma2
op
let copy_error2_pct = 100 * abs(@n.xcopy2.nsg13_lv_nmos[ids] / (1e-6 * op1.ids_ma2_ua) - 1)

* VGS SWEEP
save @n.xcopy1.nsg13_lv_nmos[gm] @n.xcopy1.nsg13_lv_nmos[ids] @n.xcopy2.nsg13_lv_nmos[gm] @n.xcopy2.nsg13_lv_nmos[ids]
dc vsweep 0 1 2m
let curve1 = @n.xcopy1.nsg13_lv_nmos[gm] / @n.xcopy1.nsg13_lv_nmos[ids]
let curve2 = @n.xcopy2.nsg13_lv_nmos[gm] / @n.xcopy2.nsg13_lv_nmos[ids]
let peak_ma1 = vecmax(curve1)
let peak_ma2 = vecmax(curve2)
let gm_id_ma1 = op1.gm_id_ma1
let gm_id_ma2 = op1.gm_id_ma2
let ratio_ma1 = gm_id_ma1 / peak_ma1
let ratio_ma2 = gm_id_ma2 / peak_ma2
let copy_error1_pct = op2.copy_error1_pct
let copy_error2_pct = op3.copy_error2_pct
let gm_id_ratio_min = ratio_ma1
if ratio_ma2 lt ratio_ma1
  let gm_id_ratio_min = ratio_ma2
end
print gm_id_ma1 gm_id_ma2 peak_ma1 peak_ma2 ratio_ma1 ratio_ma2
print op1.vgs_ma1 op1.vgs_ma2 op1.vds_ma1 op1.vds_ma2 op1.vsb_ma1 op1.vsb_ma2 op1.ids_ma1_ua op1.ids_ma2_ua
print copy_error1_pct copy_error2_pct

* A copy that does not carry its device's current, or a peak at an end of the sweep, voids the figure.
let last = length(curve1) - 1
let edge = (curve1[0] ge peak_ma1) + (curve1[last] ge peak_ma1) + (curve2[0] ge peak_ma2) + (curve2[last] ge peak_ma2)
if (copy_error1_pct lt 0.1) & (copy_error2_pct lt 0.1) & (edge eq 0)
  print gm_id_ratio_min
else
  echo "weak_inversion: a swept copy differs from its device or peaks at a sweep end, no figure"
end
.endc

.end
