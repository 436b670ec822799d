* Static cell selection for the DC benches
* The bench drives each cell_driver input at the levels the latch would give,
* so no bistable stage sits in the operating point. With MODE at 0 the cells
* follow the code on node CODE; with MODE at 1 only the cell named by STATE
* (1 to 36) is on, as in the single-cell test sequence, and STATE 0 turns
* every cell to IOUTN.

bd0 D0 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 32 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 1)))
bdb0 DB0 0 V = v(AVDD) + v(VLO) - v(D0)
bd1 D1 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 64 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 2)))
bdb1 DB1 0 V = v(AVDD) + v(VLO) - v(D1)
bd2 D2 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 96 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 3)))
bdb2 DB2 0 V = v(AVDD) + v(VLO) - v(D2)
bd3 D3 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 128 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 4)))
bdb3 DB3 0 V = v(AVDD) + v(VLO) - v(D3)
bd4 D4 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 160 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 5)))
bdb4 DB4 0 V = v(AVDD) + v(VLO) - v(D4)
bd5 D5 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 192 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 6)))
bdb5 DB5 0 V = v(AVDD) + v(VLO) - v(D5)
bd6 D6 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 224 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 7)))
bdb6 DB6 0 V = v(AVDD) + v(VLO) - v(D6)
bd7 D7 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 256 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 8)))
bdb7 DB7 0 V = v(AVDD) + v(VLO) - v(D7)
bd8 D8 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 288 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 9)))
bdb8 DB8 0 V = v(AVDD) + v(VLO) - v(D8)
bd9 D9 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 320 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 10)))
bdb9 DB9 0 V = v(AVDD) + v(VLO) - v(D9)
bd10 D10 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 352 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 11)))
bdb10 DB10 0 V = v(AVDD) + v(VLO) - v(D10)
bd11 D11 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 384 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 12)))
bdb11 DB11 0 V = v(AVDD) + v(VLO) - v(D11)
bd12 D12 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 416 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 13)))
bdb12 DB12 0 V = v(AVDD) + v(VLO) - v(D12)
bd13 D13 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 448 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 14)))
bdb13 DB13 0 V = v(AVDD) + v(VLO) - v(D13)
bd14 D14 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 480 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 15)))
bdb14 DB14 0 V = v(AVDD) + v(VLO) - v(D14)
bd15 D15 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 512 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 16)))
bdb15 DB15 0 V = v(AVDD) + v(VLO) - v(D15)
bd16 D16 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 544 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 17)))
bdb16 DB16 0 V = v(AVDD) + v(VLO) - v(D16)
bd17 D17 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 576 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 18)))
bdb17 DB17 0 V = v(AVDD) + v(VLO) - v(D17)
bd18 D18 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 608 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 19)))
bdb18 DB18 0 V = v(AVDD) + v(VLO) - v(D18)
bd19 D19 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 640 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 20)))
bdb19 DB19 0 V = v(AVDD) + v(VLO) - v(D19)
bd20 D20 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 672 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 21)))
bdb20 DB20 0 V = v(AVDD) + v(VLO) - v(D20)
bd21 D21 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 704 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 22)))
bdb21 DB21 0 V = v(AVDD) + v(VLO) - v(D21)
bd22 D22 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 736 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 23)))
bdb22 DB22 0 V = v(AVDD) + v(VLO) - v(D22)
bd23 D23 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 768 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 24)))
bdb23 DB23 0 V = v(AVDD) + v(VLO) - v(D23)
bd24 D24 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 800 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 25)))
bdb24 DB24 0 V = v(AVDD) + v(VLO) - v(D24)
bd25 D25 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 832 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 26)))
bdb25 DB25 0 V = v(AVDD) + v(VLO) - v(D25)
bd26 D26 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 864 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 27)))
bdb26 DB26 0 V = v(AVDD) + v(VLO) - v(D26)
bd27 D27 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 896 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 28)))
bdb27 DB27 0 V = v(AVDD) + v(VLO) - v(D27)
bd28 D28 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 928 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 29)))
bdb28 DB28 0 V = v(AVDD) + v(VLO) - v(D28)
bd29 D29 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 960 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 30)))
bdb29 DB29 0 V = v(AVDD) + v(VLO) - v(D29)
bd30 D30 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * u(v(CODE) - 992 + 0.5) + v(MODE) * u(0.5 - abs(v(STATE) - 31)))
bdb30 DB30 0 V = v(AVDD) + v(VLO) - v(D30)
bd31 D31 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * (floor(v(CODE) / 1 + 0.001) - 2 * floor(v(CODE) / 2 + 0.0005)) + v(MODE) * u(0.5 - abs(v(STATE) - 32)))
bdb31 DB31 0 V = v(AVDD) + v(VLO) - v(D31)
bd32 D32 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * (floor(v(CODE) / 2 + 0.001) - 2 * floor(v(CODE) / 4 + 0.0005)) + v(MODE) * u(0.5 - abs(v(STATE) - 33)))
bdb32 DB32 0 V = v(AVDD) + v(VLO) - v(D32)
bd33 D33 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * (floor(v(CODE) / 4 + 0.001) - 2 * floor(v(CODE) / 8 + 0.0005)) + v(MODE) * u(0.5 - abs(v(STATE) - 34)))
bdb33 DB33 0 V = v(AVDD) + v(VLO) - v(D33)
bd34 D34 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * (floor(v(CODE) / 8 + 0.001) - 2 * floor(v(CODE) / 16 + 0.0005)) + v(MODE) * u(0.5 - abs(v(STATE) - 35)))
bdb34 DB34 0 V = v(AVDD) + v(VLO) - v(D34)
bd35 D35 0 V = v(VLO) + (v(AVDD) - v(VLO)) * ((1 - v(MODE)) * (floor(v(CODE) / 16 + 0.001) - 2 * floor(v(CODE) / 32 + 0.0005)) + v(MODE) * u(0.5 - abs(v(STATE) - 36)))
bdb35 DB35 0 V = v(AVDD) + v(VLO) - v(D35)

* Toggle pair held, as between updates
bt T 0 V = v(AVDD)
btb TB 0 V = v(VLO)
