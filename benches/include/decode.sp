* Static cell selection for the DC benches

* Drive each cell at the levels its latch and driver would give it, so no
* bistable stage sits in the operating point. With MODE at 0 the unary cells
* follow node CODE and the binary cells follow node LOW, which a bench ties to
* CODE for a ramp. With MODE at 1 only the cell numbered by STATE (1 to 36) is
* on, and STATE 0 turns every cell to IOUTN.
*
* Every selection is exact at whole-number codes and states and moves linearly
* in between, so a sweep in fine steps moves each gate gently. The PSP model has
* no voltage limiting, and a gate that jumps by the full swing between two
* points throws SRC far off, so Newton then fails and gmin stepping takes over.
* Unary cell k turns on as CODE goes from 32k + 31 to 32k + 32. In each period
* of 2^(b+1) in LOW, binary bit b turns on over the unit before 2^b and off over
* the unit before 2^(b+1), so every bit falls together between LOW 31 and 32.

* Unary cells
bd0 D0 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 31, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 1), 0))
bdb0 DB0 0 V = v(AVDD) + v(VLO) - v(D0)
bd1 D1 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 63, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 2), 0))
bdb1 DB1 0 V = v(AVDD) + v(VLO) - v(D1)
bd2 D2 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 95, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 3), 0))
bdb2 DB2 0 V = v(AVDD) + v(VLO) - v(D2)
bd3 D3 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 127, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 4), 0))
bdb3 DB3 0 V = v(AVDD) + v(VLO) - v(D3)
bd4 D4 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 159, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 5), 0))
bdb4 DB4 0 V = v(AVDD) + v(VLO) - v(D4)
bd5 D5 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 191, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 6), 0))
bdb5 DB5 0 V = v(AVDD) + v(VLO) - v(D5)
bd6 D6 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 223, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 7), 0))
bdb6 DB6 0 V = v(AVDD) + v(VLO) - v(D6)
bd7 D7 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 255, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 8), 0))
bdb7 DB7 0 V = v(AVDD) + v(VLO) - v(D7)
bd8 D8 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 287, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 9), 0))
bdb8 DB8 0 V = v(AVDD) + v(VLO) - v(D8)
bd9 D9 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 319, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 10), 0))
bdb9 DB9 0 V = v(AVDD) + v(VLO) - v(D9)
bd10 D10 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 351, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 11), 0))
bdb10 DB10 0 V = v(AVDD) + v(VLO) - v(D10)
bd11 D11 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 383, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 12), 0))
bdb11 DB11 0 V = v(AVDD) + v(VLO) - v(D11)
bd12 D12 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 415, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 13), 0))
bdb12 DB12 0 V = v(AVDD) + v(VLO) - v(D12)
bd13 D13 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 447, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 14), 0))
bdb13 DB13 0 V = v(AVDD) + v(VLO) - v(D13)
bd14 D14 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 479, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 15), 0))
bdb14 DB14 0 V = v(AVDD) + v(VLO) - v(D14)
bd15 D15 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 511, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 16), 0))
bdb15 DB15 0 V = v(AVDD) + v(VLO) - v(D15)
bd16 D16 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 543, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 17), 0))
bdb16 DB16 0 V = v(AVDD) + v(VLO) - v(D16)
bd17 D17 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 575, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 18), 0))
bdb17 DB17 0 V = v(AVDD) + v(VLO) - v(D17)
bd18 D18 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 607, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 19), 0))
bdb18 DB18 0 V = v(AVDD) + v(VLO) - v(D18)
bd19 D19 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 639, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 20), 0))
bdb19 DB19 0 V = v(AVDD) + v(VLO) - v(D19)
bd20 D20 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 671, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 21), 0))
bdb20 DB20 0 V = v(AVDD) + v(VLO) - v(D20)
bd21 D21 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 703, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 22), 0))
bdb21 DB21 0 V = v(AVDD) + v(VLO) - v(D21)
bd22 D22 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 735, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 23), 0))
bdb22 DB22 0 V = v(AVDD) + v(VLO) - v(D22)
bd23 D23 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 767, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 24), 0))
bdb23 DB23 0 V = v(AVDD) + v(VLO) - v(D23)
bd24 D24 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 799, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 25), 0))
bdb24 DB24 0 V = v(AVDD) + v(VLO) - v(D24)
bd25 D25 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 831, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 26), 0))
bdb25 DB25 0 V = v(AVDD) + v(VLO) - v(D25)
bd26 D26 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 863, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 27), 0))
bdb26 DB26 0 V = v(AVDD) + v(VLO) - v(D26)
bd27 D27 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 895, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 28), 0))
bdb27 DB27 0 V = v(AVDD) + v(VLO) - v(D27)
bd28 D28 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 927, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 29), 0))
bdb28 DB28 0 V = v(AVDD) + v(VLO) - v(D28)
bd29 D29 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 959, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 30), 0))
bdb29 DB29 0 V = v(AVDD) + v(VLO) - v(D29)
bd30 D30 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * min(max(v(CODE) - 991, 0), 1) + v(MODE) * max(1 - abs(v(STATE) - 31), 0))
bdb30 DB30 0 V = v(AVDD) + v(VLO) - v(D30)

* Binary cells
bd31 D31 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * (min(max((v(LOW) - 2 * floor(v(LOW) / 2)) - 0, 0), 1) - min(max((v(LOW) - 2 * floor(v(LOW) / 2)) - 1, 0), 1)) + v(MODE) * max(1 - abs(v(STATE) - 32), 0))
bdb31 DB31 0 V = v(AVDD) + v(VLO) - v(D31)
bd32 D32 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * (min(max((v(LOW) - 4 * floor(v(LOW) / 4)) - 1, 0), 1) - min(max((v(LOW) - 4 * floor(v(LOW) / 4)) - 3, 0), 1)) + v(MODE) * max(1 - abs(v(STATE) - 33), 0))
bdb32 DB32 0 V = v(AVDD) + v(VLO) - v(D32)
bd33 D33 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * (min(max((v(LOW) - 8 * floor(v(LOW) / 8)) - 3, 0), 1) - min(max((v(LOW) - 8 * floor(v(LOW) / 8)) - 7, 0), 1)) + v(MODE) * max(1 - abs(v(STATE) - 34), 0))
bdb33 DB33 0 V = v(AVDD) + v(VLO) - v(D33)
bd34 D34 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * (min(max((v(LOW) - 16 * floor(v(LOW) / 16)) - 7, 0), 1) - min(max((v(LOW) - 16 * floor(v(LOW) / 16)) - 15, 0), 1)) + v(MODE) * max(1 - abs(v(STATE) - 35), 0))
bdb34 DB34 0 V = v(AVDD) + v(VLO) - v(D34)
bd35 D35 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * (min(max((v(LOW) - 32 * floor(v(LOW) / 32)) - 15, 0), 1) - min(max((v(LOW) - 32 * floor(v(LOW) / 32)) - 31, 0), 1)) + v(MODE) * max(1 - abs(v(STATE) - 36), 0))
bdb35 DB35 0 V = v(AVDD) + v(VLO) - v(D35)

* Start from the bias
* Keep the list short, because ngspice scans every node for each nodeset on
* every iteration until the nodesets are released. The SRC nodes are the
* exception: each is fed by a cascode, so Newton from zero throws them far off
* and the first point needs gmin stepping without them.
.nodeset v(xdut.vbp)={vdd - 1.18} v(xdut.vbc)={vdd - 1.84} v(xdut.vka)={vdd - 1.2}
.nodeset v(iref)=0.69 v(ioutp)=0.02 v(ioutn)=0.53
.nodeset v(xdut.src0)={vdd - 1.0} v(xdut.src1)={vdd - 1.0} v(xdut.src2)={vdd - 1.0} v(xdut.src3)={vdd - 1.0} v(xdut.src4)={vdd - 1.0} v(xdut.src5)={vdd - 1.0}
.nodeset v(xdut.src6)={vdd - 1.0} v(xdut.src7)={vdd - 1.0} v(xdut.src8)={vdd - 1.0} v(xdut.src9)={vdd - 1.0} v(xdut.src10)={vdd - 1.0} v(xdut.src11)={vdd - 1.0}
.nodeset v(xdut.src12)={vdd - 1.0} v(xdut.src13)={vdd - 1.0} v(xdut.src14)={vdd - 1.0} v(xdut.src15)={vdd - 1.0} v(xdut.src16)={vdd - 1.0} v(xdut.src17)={vdd - 1.0}
.nodeset v(xdut.src18)={vdd - 1.0} v(xdut.src19)={vdd - 1.0} v(xdut.src20)={vdd - 1.0} v(xdut.src21)={vdd - 1.0} v(xdut.src22)={vdd - 1.0} v(xdut.src23)={vdd - 1.0}
.nodeset v(xdut.src24)={vdd - 1.0} v(xdut.src25)={vdd - 1.0} v(xdut.src26)={vdd - 1.0} v(xdut.src27)={vdd - 1.0} v(xdut.src28)={vdd - 1.0} v(xdut.src29)={vdd - 1.0}
.nodeset v(xdut.src30)={vdd - 1.0} v(xdut.src31)={vdd - 1.0} v(xdut.src32)={vdd - 1.0} v(xdut.src33)={vdd - 1.0} v(xdut.src34)={vdd - 1.0} v(xdut.src35)={vdd - 1.0}
