* THREE-POLE PLANT
* two equal loops of three VCCS stages, each stage on 1 kohm and 1 nF, so T = 2 / (1 + s / p)^3
* with p = 2 pi 159.155 kHz; gate breaks a control pin, load also moves the 2 kohm load
.subckt plant
.param g = {1e-3 * 2 ** (1 / 3)}
G1g n1g 0 xg 0 {g}
R1g n1g 0 1k
C1g n1g 0 1n
G2g n2g 0 n1g 0 {g}
R2g n2g 0 1k
C2g n2g 0 1n
G3g xg 0 n2g 0 {g}
Rxg xg 0 2k
Cxg xg 0 1n
Rlg xg 0 2k

G1l n1l 0 xl 0 {g}
R1l n1l 0 1k
C1l n1l 0 1n
G2l n2l 0 n1l 0 {g}
R2l n2l 0 1k
C2l n2l 0 1n
G3l xl 0 n2l 0 {g}
Rxl xl 0 2k
Cxl xl 0 1n
Rll xl 0 2k
.ends plant
