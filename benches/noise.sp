divbalun noise bench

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
* ngspice takes an instance temp= on a resistor as an offset from TNOM in .noise, and a temper
* expression turns it into a noiseless B source. The source gets a dtemp from the circuit
* temperature instead, which needs the operating point to read it.
op
let circuit_celsius = @rsource[temp]
alter @rsource[dtemp] = 16.85 - circuit_celsius

* SOURCE CHECK AT 1 GHZ
* a single point leaves no integrated plot, so the spectrum stays the current plot
noise v(outp, outn) Vsource lin 1 1e9 1e9 1
let source_kelvin = (onoise_rsource * inoise_spectrum / onoise_spectrum)^2 / (4 * 1.380649e-23 * 50)
let nf_1g_db = db(inoise_spectrum / sqrt(4 * 1.380649e-23 * 290 * 50))
print nf_1g_db source_kelvin

* NOISE FIGURE OVER THE BAND
* noise.raw is left unwritten, so the row fails, when the source is not at 290 K
noise v(outp, outn) Vsource lin 211 0.4e9 2.5e9
setplot previous
let source_kelvin = noise1.source_kelvin
if abs(source_kelvin - 290) < 0.1
  write noise.raw inoise_spectrum
else
  echo "source resistor noise at $&source_kelvin K, not 290 K"
end

* LOW GAIN
* reset loads the circuit again, so the source gets its dtemp again
alterparam low_gain=1
reset
op
let circuit_celsius = @rsource[temp]
alter @rsource[dtemp] = 16.85 - circuit_celsius

noise v(outp, outn) Vsource lin 1 1e9 1e9 1
let low_source_kelvin = (onoise_rsource * inoise_spectrum / onoise_spectrum)^2 / (4 * 1.380649e-23 * 50)
let low_nf_1g_db = db(inoise_spectrum / sqrt(4 * 1.380649e-23 * 290 * 50))
print low_nf_1g_db low_source_kelvin
set low_check = $curplot

* noise_low.raw is left unwritten, so the row fails, when the source is not at 290 K
noise v(outp, outn) Vsource lin 211 0.4e9 2.5e9
setplot previous
let low_source_kelvin = {$low_check}.low_source_kelvin
if abs(low_source_kelvin - 290) < 0.1
  write noise_low.raw inoise_spectrum
else
  echo "source resistor noise at $&low_source_kelvin K, not 290 K"
end
.endc

.end
