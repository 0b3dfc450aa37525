RC divider AC sweep for the raw file reader
V1 a 0 dc 0 ac 2
R1 a b 50
R2 b 0 50
C1 b 0 1p
.control
ac dec 5 1e6 1e10
set filetype=binary
write ac_binary.raw v(a) v(b)
set filetype=ascii
write ac_ascii.raw v(a) v(b)
op
set filetype=binary
write two_plots.raw v(a) v(b)
set appendwrite
setplot ac1
write two_plots.raw v(a) v(b)
.endc
.end
