Source resistor noise for the noise figure measurement
* Rs alone against an open input (noise.raw) and against a matched 50 ohm load (noise_matched.raw)
V1 in 0 dc 0 ac 1
R1 in a 50
R2 a 0 1e12
V2 in2 0 dc 0 ac 1
R3 in2 b 50
R4 b 0 50
.control
noise v(a) V1 dec 5 1e8 1e10
setplot noise1
write noise.raw inoise_spectrum
noise v(b) V2 dec 5 1e8 1e10
setplot noise3
write noise_matched.raw inoise_spectrum
.endc
.end
