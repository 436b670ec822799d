v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VSS}
C {opin.sym} -200 120 0 0 {name=p4 lab=OUT}
C {opin.sym} -200 160 0 0 {name=p5 lab=OUTB}
C {iopin.sym} -200 200 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MIP
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input inverter P: 2x the N, sharp inb into the 20u pull-down} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MIN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input inverter N: 4u, inb rises within 0.06 ns of CLK falling} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MN1
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=AVSS}
T {pull-down: 20u for 0.37 V overdrive at slow_cold, CLK to CLKA 0.94 ns} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=MN2
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=MP1
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 260 0 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 230 0 1 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 260 0 1 {name=l20 sig_type=std_logic lab=AVDD}
T {keeper: 0.5u so the pull-down wins at slow_cold} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 260 0 0 {name=MP2
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 290 0 1 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 600 260 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 230 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 260 0 1 {name=l24 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 260 0 0 {name=MA1
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 290 0 1 {name=l25 sig_type=std_logic lab=a_assist}
C {lab_pin.sym} 1020 260 0 0 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 1060 230 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 260 0 1 {name=l28 sig_type=std_logic lab=AVDD}
T {assist stack: 8u, fast rising a at slow_cold, off two gates later} 1080 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 260 0 0 {name=MA2
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 290 0 1 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 1440 260 0 0 {name=l30 sig_type=std_logic lab=a_late}
C {lab_pin.sym} 1480 230 0 1 {name=l31 sig_type=std_logic lab=a_assist}
C {lab_pin.sym} 1480 260 0 1 {name=l32 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=MB1
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 550 0 1 {name=l33 sig_type=std_logic lab=b_assist}
C {lab_pin.sym} 180 520 0 0 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 490 0 1 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 520 0 1 {name=l36 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 520 0 0 {name=MB2
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 550 0 1 {name=l37 sig_type=std_logic lab=b}
C {lab_pin.sym} 600 520 0 0 {name=l38 sig_type=std_logic lab=b_late}
C {lab_pin.sym} 640 490 0 1 {name=l39 sig_type=std_logic lab=b_assist}
C {lab_pin.sym} 640 520 0 1 {name=l40 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 520 0 0 {name=MDAP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 550 0 1 {name=l41 sig_type=std_logic lab=a_late}
C {lab_pin.sym} 1020 520 0 0 {name=l42 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1060 490 0 1 {name=l43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 520 0 1 {name=l44 sig_type=std_logic lab=AVDD}
T {assist delay P: 2x the N, light load on OUT} 1080 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 520 0 0 {name=MDAN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 490 0 1 {name=l45 sig_type=std_logic lab=a_late}
C {lab_pin.sym} 1440 520 0 0 {name=l46 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 550 0 1 {name=l47 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1480 520 0 1 {name=l48 sig_type=std_logic lab=AVSS}
T {assist delay N: 0.5u, the assist may stay on late} 1500 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 780 0 0 {name=MDBP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 810 0 1 {name=l49 sig_type=std_logic lab=b_late}
C {lab_pin.sym} 180 780 0 0 {name=l50 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 220 750 0 1 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 780 0 1 {name=l52 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 780 0 0 {name=MDBN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 750 0 1 {name=l53 sig_type=std_logic lab=b_late}
C {lab_pin.sym} 600 780 0 0 {name=l54 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 640 810 0 1 {name=l55 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 640 780 0 1 {name=l56 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 780 0 0 {name=MO1P
l=0.4u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 810 0 1 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 780 0 0 {name=l58 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 750 0 1 {name=l59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 780 0 1 {name=l60 sig_type=std_logic lab=AVDD}
T {output P: 2x the N, fanout 2 into the first tree stage} 1080 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 780 0 0 {name=MO1N
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 750 0 1 {name=l61 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1440 780 0 0 {name=l62 sig_type=std_logic lab=a}
C {lab_pin.sym} 1480 810 0 1 {name=l63 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1480 780 0 1 {name=l64 sig_type=std_logic lab=AVSS}
T {output N: falling output 0.63 ns after CLK at slow_cold} 1500 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1040 0 0 {name=MO2P
l=0.4u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1070 0 1 {name=l65 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 180 1040 0 0 {name=l66 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 1010 0 1 {name=l67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1040 0 1 {name=l68 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1040 0 0 {name=MO2N
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 1010 0 1 {name=l69 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 600 1040 0 0 {name=l70 sig_type=std_logic lab=b}
C {lab_pin.sym} 640 1070 0 1 {name=l71 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 640 1040 0 1 {name=l72 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1040 0 0 {name=MKA
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1010 0 1 {name=l73 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 1040 0 0 {name=l74 sig_type=std_logic lab=b}
C {lab_pin.sym} 1060 1070 0 1 {name=l75 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1060 1040 0 1 {name=l76 sig_type=std_logic lab=AVSS}
T {low-side keeper 4u: holds node a at AVSS until b has fallen, because the falling CLK on MN1 would otherwise pull the floating a below AVSS, and 4u keeps the 20u pull-down from widening the swing of a and b} 1080 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1040 0 0 {name=MKB
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1010 0 1 {name=l77 sig_type=std_logic lab=b}
C {lab_pin.sym} 1440 1040 0 0 {name=l78 sig_type=std_logic lab=a}
C {lab_pin.sym} 1480 1070 0 1 {name=l79 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1480 1040 0 1 {name=l80 sig_type=std_logic lab=AVSS}
