RC low-pass transient for the raw file reader
V1 a 0 SIN(0 1 1e9)
R1 a b 50
C1 b 0 1p
.control
tran 1p 2n
linearize v(a) v(b)
set filetype=binary
write tran_binary.raw v(a) v(b)
set filetype=ascii
write tran_ascii.raw v(a) v(b)
.endc
.end
