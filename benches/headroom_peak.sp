divbalun headroom bench at the two-tone peak

.include ../cells/divbalun.spice
.include fixture.spice

* -20 dBm available per tone in 50 ohm, the upper level of the twotone bench
.param tone_emf=0.063246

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
Vtone1 source tone 0 SIN(0 {tone_emf} 1.00e9)
Vtone2 tone 0 0 SIN(0 {tone_emf} 1.01e9)
Rsource source rfin 50
Xchoke rfin 0 choke
Xpad rfin vdd 0 rfpad

* MACRO, REFERENCE AND LOAD
Xdut rfin outp outn iref pd en gstep gstep_b vdd 0 divbalun
Xreference iref vref reference
Xmixer outp outn lo 0 mixer

.control
set num_threads=1

* HIGH AND LOW GAIN
* The same record and margins in each mode, the low-gain figures under the prefix low_. reset
* drops the save list, so it is given in each pass.
foreach mode 0 1
  if $mode eq 1
    alterparam low_gain=1
    reset
    set prefix = "low_"
  else
    set prefix = ""
  end

  save outp outn
  save @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vdss]
  save @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vdss]
  save @n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vdss]
  save @n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vdss]
  save @n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vdss]
  save @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vdss]
  save @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vds] @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vdss]

  * RECORD
  * The tones line up every 100 ns (at 0, 100 and 200 ns ...). The record holds the envelope
  * peaks at 200 and 300 ns, after 150 ns for the Rb Cc shift to settle. The PSP vdss is
  * evaluated at every time point in ngspice 45 and equals the DC vdss at the same terminal
  * voltages, so VDS - VDsat is taken from the instance directly. The 10 ps step reads within
  * 0.03 mV of a 4 ps one at tt.
  tran 10p 350n 0 10p

  * MARGINS
  let margin_mcg = 1e3 * (@n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xcore.xmcg.nsg13_lv_nmos[vdss])
  let margin_mcs = 1e3 * (@n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vdss])
  let margin_mc1 = 1e3 * (@n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xcore.xmc1.nsg13_lv_nmos[vdss])
  let margin_mc2 = 1e3 * (@n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xcore.xmc2.nsg13_lv_nmos[vdss])
  let margin_mf = 1e3 * (@n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xfeedback.xmf.nsg13_lv_nmos[vdss])
  let margin_ma1 = 1e3 * (@n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xlinearizer.xma1.nsg13_lv_nmos[vdss])
  let margin_ma2 = 1e3 * (@n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vds] - @n.xdut.xrfcore.xlinearizer.xma2.nsg13_lv_nmos[vdss])

  * SMALLEST MARGINS
  * Every result starts from a sentinel, because a failed meas keeps the old value. A min meas
  * whose window lies past the end of the run reads 0 with no message, and one that reaches past
  * it takes the part that exists, so the run must also reach 350 ns. Any failure withholds
  * headroom_peak_mv, so the row fails without a figure.
  let sentinel = 1e9
  let stop_time = time[length(time) - 1]
  let {$prefix}peak_mcg_mv = sentinel
  let {$prefix}peak_mcs_mv = sentinel
  let {$prefix}peak_mc1_mv = sentinel
  let {$prefix}peak_mc2_mv = sentinel
  let {$prefix}peak_mf_mv = sentinel
  let {$prefix}peak_ma1_mv = sentinel
  let {$prefix}peak_ma2_mv = sentinel
  let {$prefix}first_peak_mv = sentinel
  let {$prefix}outp_low_v = sentinel
  let {$prefix}outn_low_v = sentinel
  meas tran {$prefix}peak_mcg_mv min margin_mcg from=150n to=350n
  meas tran {$prefix}peak_mcs_mv min margin_mcs from=150n to=350n
  meas tran {$prefix}peak_mc1_mv min margin_mc1 from=150n to=350n
  meas tran {$prefix}peak_mc2_mv min margin_mc2 from=150n to=350n
  meas tran {$prefix}peak_mf_mv min margin_mf from=150n to=350n
  meas tran {$prefix}peak_ma1_mv min margin_ma1 from=150n to=350n
  meas tran {$prefix}peak_ma2_mv min margin_ma2 from=150n to=350n
  meas tran {$prefix}outp_low_v min v(outp) from=150n to=350n
  meas tran {$prefix}outn_low_v min v(outn) from=150n to=350n

  let margins = vector(7)
  let margins[0] = {$prefix}peak_mcg_mv
  let margins[1] = {$prefix}peak_mcs_mv
  let margins[2] = {$prefix}peak_mc1_mv
  let margins[3] = {$prefix}peak_mc2_mv
  let margins[4] = {$prefix}peak_mf_mv
  let margins[5] = {$prefix}peak_ma1_mv
  let margins[6] = {$prefix}peak_ma2_mv
  let failed = (vecmax(margins) ge sentinel) + ({$prefix}outp_low_v ge sentinel) + ({$prefix}outn_low_v ge sentinel)
  let failed = failed + (stop_time lt 349.999n)

  * A vdss held at its operating-point value would turn the figure into the DC margin, so the MCS
  * vdss must move with the tones.
  let vdss_mcs = @n.xdut.xrfcore.xcore.xmcs.nsg13_lv_nmos[vdss]
  let {$prefix}vdss_swing_mv = 1e3 * (vecmax(vdss_mcs) - vecmin(vdss_mcs))
  let failed = failed + ({$prefix}vdss_swing_mv lt 1)

  * SETTLING CHECK
  * the worst device over the first beat period alone, printed beside the whole record
  let worst = vecmin(margins)
  let worst_margin = margin_mcg
  if margins[1] eq worst
    let worst_margin = margin_mcs
  end
  if margins[2] eq worst
    let worst_margin = margin_mc1
  end
  if margins[3] eq worst
    let worst_margin = margin_mc2
  end
  if margins[4] eq worst
    let worst_margin = margin_mf
  end
  if margins[5] eq worst
    let worst_margin = margin_ma1
  end
  if margins[6] eq worst
    let worst_margin = margin_ma2
  end
  meas tran {$prefix}first_peak_mv min worst_margin from=150n to=250n
  let failed = failed + ({$prefix}first_peak_mv ge sentinel)

  if failed eq 0
    let {$prefix}headroom_peak_mv = worst
    print {$prefix}headroom_peak_mv {$prefix}first_peak_mv {$prefix}outp_low_v {$prefix}outn_low_v {$prefix}vdss_swing_mv
  else
    echo "headroom_peak in mode $mode: a meas failed, no figure"
  end
end
.endc

.end
