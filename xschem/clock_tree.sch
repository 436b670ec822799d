v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INB}
C {opin.sym} -200 80 0 0 {name=p3 lab=CLKA}
C {opin.sym} -200 120 0 0 {name=p4 lab=CLKAB}
C {opin.sym} -200 160 0 0 {name=p5 lab=T}
C {opin.sym} -200 200 0 0 {name=p6 lab=TB}
C {iopin.sym} -200 240 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VLO}
C {iopin.sym} -200 320 0 0 {name=p9 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MA1P
l=0.4u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=clka_pre}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {first stage P: 2x the N, fanout 4 into the driver} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MA1N
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=clka_pre}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VLO}
T {first stage N: a quarter of the driver N} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MA2P
l=0.4u
w=48u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=clka_pre}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=AVDD}
T {driver P: CLKA rises in 0.24 ns into 36 latches} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=MA2N
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=clka_pre}
C {lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=VLO}
T {driver N: CLKA falls in 0.17 ns into 36 latches} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=MB1P
l=0.4u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=clkab_pre}
C {lab_pin.sym} 180 260 0 0 {name=l18 sig_type=std_logic lab=INB}
C {lab_pin.sym} 220 230 0 1 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 260 0 1 {name=l20 sig_type=std_logic lab=AVDD}
T {CLKAB side: same sizes as the CLKA side} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 260 0 0 {name=MB1N
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 230 0 1 {name=l21 sig_type=std_logic lab=clkab_pre}
C {lab_pin.sym} 600 260 0 0 {name=l22 sig_type=std_logic lab=INB}
C {lab_pin.sym} 640 290 0 1 {name=l23 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 640 260 0 1 {name=l24 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 260 0 0 {name=MB2P
l=0.4u
w=48u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 290 0 1 {name=l25 sig_type=std_logic lab=CLKAB}
C {lab_pin.sym} 1020 260 0 0 {name=l26 sig_type=std_logic lab=clkab_pre}
C {lab_pin.sym} 1060 230 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 260 0 1 {name=l28 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 260 0 0 {name=MB2N
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 230 0 1 {name=l29 sig_type=std_logic lab=CLKAB}
C {lab_pin.sym} 1440 260 0 0 {name=l30 sig_type=std_logic lab=clkab_pre}
C {lab_pin.sym} 1480 290 0 1 {name=l31 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1480 260 0 1 {name=l32 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=KP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 550 0 1 {name=l33 sig_type=std_logic lab=KG}
C {lab_pin.sym} 180 520 0 0 {name=l34 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 490 0 1 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 520 0 1 {name=l36 sig_type=std_logic lab=AVDD}
T {local IN complement KG and its copy IND, 2u/1u: the pass gates switch in the order IN, KG, IND} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 520 0 0 {name=KN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 490 0 1 {name=l37 sig_type=std_logic lab=KG}
C {lab_pin.sym} 600 520 0 0 {name=l38 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 550 0 1 {name=l39 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 640 520 0 1 {name=l40 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 520 0 0 {name=KDP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 550 0 1 {name=l41 sig_type=std_logic lab=IND}
C {lab_pin.sym} 1020 520 0 0 {name=l42 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1060 490 0 1 {name=l43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 520 0 1 {name=l44 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 520 0 0 {name=KDN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 490 0 1 {name=l45 sig_type=std_logic lab=IND}
C {lab_pin.sym} 1440 520 0 0 {name=l46 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1480 550 0 1 {name=l47 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1480 520 0 1 {name=l48 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 780 0 0 {name=MIMP
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 810 0 1 {name=l49 sig_type=std_logic lab=im}
C {lab_pin.sym} 180 780 0 0 {name=l50 sig_type=std_logic lab=m}
C {lab_pin.sym} 220 750 0 1 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 780 0 1 {name=l52 sig_type=std_logic lab=AVDD}
T {master inverters 4u/2u drive the slave write; every latch node is driven by a gate or a conducting pass gate, so none floats} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 780 0 0 {name=MIMN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 750 0 1 {name=l53 sig_type=std_logic lab=im}
C {lab_pin.sym} 600 780 0 0 {name=l54 sig_type=std_logic lab=m}
C {lab_pin.sym} 640 810 0 1 {name=l55 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 640 780 0 1 {name=l56 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 780 0 0 {name=MIBP
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 810 0 1 {name=l57 sig_type=std_logic lab=imb}
C {lab_pin.sym} 1020 780 0 0 {name=l58 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1060 750 0 1 {name=l59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 780 0 1 {name=l60 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 780 0 0 {name=MIBN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 750 0 1 {name=l61 sig_type=std_logic lab=imb}
C {lab_pin.sym} 1440 780 0 0 {name=l62 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1480 810 0 1 {name=l63 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1480 780 0 1 {name=l64 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1040 0 0 {name=MWAN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1010 0 1 {name=l65 sig_type=std_logic lab=m}
C {lab_pin.sym} 180 1040 0 0 {name=l66 sig_type=std_logic lab=IND}
C {lab_pin.sym} 220 1070 0 1 {name=l67 sig_type=std_logic lab=is}
C {lab_pin.sym} 220 1040 0 1 {name=l68 sig_type=std_logic lab=VLO}
T {master write while IN is high: N on IND, so it turns off after the hold N is on} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1040 0 0 {name=MWAP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 1070 0 1 {name=l69 sig_type=std_logic lab=m}
C {lab_pin.sym} 600 1040 0 0 {name=l70 sig_type=std_logic lab=KG}
C {lab_pin.sym} 640 1010 0 1 {name=l71 sig_type=std_logic lab=is}
C {lab_pin.sym} 640 1040 0 1 {name=l72 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1040 0 0 {name=MWBN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1010 0 1 {name=l73 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 1040 0 0 {name=l74 sig_type=std_logic lab=IND}
C {lab_pin.sym} 1060 1070 0 1 {name=l75 sig_type=std_logic lab=isb}
C {lab_pin.sym} 1060 1040 0 1 {name=l76 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1040 0 0 {name=MWBP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1070 0 1 {name=l77 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1440 1040 0 0 {name=l78 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1480 1010 0 1 {name=l79 sig_type=std_logic lab=isb}
C {lab_pin.sym} 1480 1040 0 1 {name=l80 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1300 0 0 {name=MHAN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1270 0 1 {name=l81 sig_type=std_logic lab=m}
C {lab_pin.sym} 180 1300 0 0 {name=l82 sig_type=std_logic lab=KG}
C {lab_pin.sym} 220 1330 0 1 {name=l83 sig_type=std_logic lab=imb}
C {lab_pin.sym} 220 1300 0 1 {name=l84 sig_type=std_logic lab=VLO}
T {master hold while IN is low: half the write size} 240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1300 0 0 {name=MHAP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 1330 0 1 {name=l85 sig_type=std_logic lab=m}
C {lab_pin.sym} 600 1300 0 0 {name=l86 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 1270 0 1 {name=l87 sig_type=std_logic lab=imb}
C {lab_pin.sym} 640 1300 0 1 {name=l88 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1300 0 0 {name=MHBN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1270 0 1 {name=l89 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 1300 0 0 {name=l90 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1060 1330 0 1 {name=l91 sig_type=std_logic lab=im}
C {lab_pin.sym} 1060 1300 0 1 {name=l92 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1300 0 0 {name=MHBP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1330 0 1 {name=l93 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1440 1300 0 0 {name=l94 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1480 1270 0 1 {name=l95 sig_type=std_logic lab=im}
C {lab_pin.sym} 1480 1300 0 1 {name=l96 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1560 0 0 {name=SIAP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1590 0 1 {name=l97 sig_type=std_logic lab=is}
C {lab_pin.sym} 180 1560 0 0 {name=l98 sig_type=std_logic lab=s}
C {lab_pin.sym} 220 1530 0 1 {name=l99 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1560 0 1 {name=l100 sig_type=std_logic lab=AVDD}
T {slave inverters 2u/1u: they drive only pass gates into the master and the slave hold} 240 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1560 0 0 {name=SIAN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 1530 0 1 {name=l101 sig_type=std_logic lab=is}
C {lab_pin.sym} 600 1560 0 0 {name=l102 sig_type=std_logic lab=s}
C {lab_pin.sym} 640 1590 0 1 {name=l103 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 640 1560 0 1 {name=l104 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1560 0 0 {name=SIBP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1590 0 1 {name=l105 sig_type=std_logic lab=isb}
C {lab_pin.sym} 1020 1560 0 0 {name=l106 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1060 1530 0 1 {name=l107 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 1560 0 1 {name=l108 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1560 0 0 {name=SIBN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1530 0 1 {name=l109 sig_type=std_logic lab=isb}
C {lab_pin.sym} 1440 1560 0 0 {name=l110 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1480 1590 0 1 {name=l111 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1480 1560 0 1 {name=l112 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1820 0 0 {name=SWAN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1790 0 1 {name=l113 sig_type=std_logic lab=s}
C {lab_pin.sym} 180 1820 0 0 {name=l114 sig_type=std_logic lab=KG}
C {lab_pin.sym} 220 1850 0 1 {name=l115 sig_type=std_logic lab=imb}
C {lab_pin.sym} 220 1820 0 1 {name=l116 sig_type=std_logic lab=VLO}
T {slave write while IN is low: P on IND, so it turns off after the hold P is on; 2u/4u drive the toggle first stage} 240 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1820 0 0 {name=SWAP
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 1850 0 1 {name=l117 sig_type=std_logic lab=s}
C {lab_pin.sym} 600 1820 0 0 {name=l118 sig_type=std_logic lab=IND}
C {lab_pin.sym} 640 1790 0 1 {name=l119 sig_type=std_logic lab=imb}
C {lab_pin.sym} 640 1820 0 1 {name=l120 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1820 0 0 {name=SWBN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1790 0 1 {name=l121 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 1820 0 0 {name=l122 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1060 1850 0 1 {name=l123 sig_type=std_logic lab=im}
C {lab_pin.sym} 1060 1820 0 1 {name=l124 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1820 0 0 {name=SWBP
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1850 0 1 {name=l125 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1440 1820 0 0 {name=l126 sig_type=std_logic lab=IND}
C {lab_pin.sym} 1480 1790 0 1 {name=l127 sig_type=std_logic lab=im}
C {lab_pin.sym} 1480 1820 0 1 {name=l128 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2080 0 0 {name=SHAN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 2050 0 1 {name=l129 sig_type=std_logic lab=s}
C {lab_pin.sym} 180 2080 0 0 {name=l130 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 2110 0 1 {name=l131 sig_type=std_logic lab=isb}
C {lab_pin.sym} 220 2080 0 1 {name=l132 sig_type=std_logic lab=VLO}
T {slave hold while IN is high} 240 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2080 0 0 {name=SHAP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 2110 0 1 {name=l133 sig_type=std_logic lab=s}
C {lab_pin.sym} 600 2080 0 0 {name=l134 sig_type=std_logic lab=KG}
C {lab_pin.sym} 640 2050 0 1 {name=l135 sig_type=std_logic lab=isb}
C {lab_pin.sym} 640 2080 0 1 {name=l136 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2080 0 0 {name=SHBN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2050 0 1 {name=l137 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 2080 0 0 {name=l138 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1060 2110 0 1 {name=l139 sig_type=std_logic lab=is}
C {lab_pin.sym} 1060 2080 0 1 {name=l140 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 2080 0 0 {name=SHBP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 2110 0 1 {name=l141 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1440 2080 0 0 {name=l142 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1480 2050 0 1 {name=l143 sig_type=std_logic lab=is}
C {lab_pin.sym} 1480 2080 0 1 {name=l144 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2340 0 0 {name=MT1P
l=0.4u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 2370 0 1 {name=l145 sig_type=std_logic lab=t_pre}
C {lab_pin.sym} 180 2340 0 0 {name=l146 sig_type=std_logic lab=s}
C {lab_pin.sym} 220 2310 0 1 {name=l147 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 2340 0 1 {name=l148 sig_type=std_logic lab=AVDD}
T {toggle first stage: the CLKA first stage sizes} 240 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2340 0 0 {name=MT1N
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 2310 0 1 {name=l149 sig_type=std_logic lab=t_pre}
C {lab_pin.sym} 600 2340 0 0 {name=l150 sig_type=std_logic lab=s}
C {lab_pin.sym} 640 2370 0 1 {name=l151 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 640 2340 0 1 {name=l152 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2340 0 0 {name=MT2P
l=0.4u
w=48u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2370 0 1 {name=l153 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1020 2340 0 0 {name=l154 sig_type=std_logic lab=t_pre}
C {lab_pin.sym} 1060 2310 0 1 {name=l155 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 2340 0 1 {name=l156 sig_type=std_logic lab=AVDD}
T {toggle driver: CLKA driver size, four xor gates a cell} 1080 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 2340 0 0 {name=MT2N
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 2310 0 1 {name=l157 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1440 2340 0 0 {name=l158 sig_type=std_logic lab=t_pre}
C {lab_pin.sym} 1480 2370 0 1 {name=l159 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1480 2340 0 1 {name=l160 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2600 0 0 {name=MU1P
l=0.4u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 2630 0 1 {name=l161 sig_type=std_logic lab=tb_pre}
C {lab_pin.sym} 180 2600 0 0 {name=l162 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 2570 0 1 {name=l163 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 2600 0 1 {name=l164 sig_type=std_logic lab=AVDD}
T {T side: same sizes as the TB side} 240 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2600 0 0 {name=MU1N
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 2570 0 1 {name=l165 sig_type=std_logic lab=tb_pre}
C {lab_pin.sym} 600 2600 0 0 {name=l166 sig_type=std_logic lab=sb}
C {lab_pin.sym} 640 2630 0 1 {name=l167 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 640 2600 0 1 {name=l168 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2600 0 0 {name=MU2P
l=0.4u
w=48u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2630 0 1 {name=l169 sig_type=std_logic lab=T}
C {lab_pin.sym} 1020 2600 0 0 {name=l170 sig_type=std_logic lab=tb_pre}
C {lab_pin.sym} 1060 2570 0 1 {name=l171 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 2600 0 1 {name=l172 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 2600 0 0 {name=MU2N
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 2570 0 1 {name=l173 sig_type=std_logic lab=T}
C {lab_pin.sym} 1440 2600 0 0 {name=l174 sig_type=std_logic lab=tb_pre}
C {lab_pin.sym} 1480 2630 0 1 {name=l175 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1480 2600 0 1 {name=l176 sig_type=std_logic lab=VLO}
C {sg13g2_pr/isolbox.sym} 200 2860 0 0 {name=DW
model=isolbox
l=30u
w=40u
spiceprefix=X
}
C {lab_pin.sym} 200 2800 0 1 {name=l177 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 200 2860 0 1 {name=l178 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 200 2920 0 1 {name=l179 sig_type=std_logic lab=AVSS}
T {isolated p-well on VLO, sized to hold the block NMOS} 240 2910 0 0 0.2 0.2 {}
