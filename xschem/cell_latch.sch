v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=DB}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CLKA}
C {ipin.sym} -200 120 0 0 {name=p4 lab=CLKAB}
C {opin.sym} -200 160 0 0 {name=p5 lab=Q}
C {opin.sym} -200 200 0 0 {name=p6 lab=QB}
C {iopin.sym} -200 240 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MADP1
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=MA_dp}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=DB}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {write P stack: data device 3u, clock device 0.5u, so CLKA couples little into the held output} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=MADP2
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 30 0 1 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=MA_dp}
C {lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MADN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=MA_dn}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VLO}
T {write N stack on KG: 1u} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=MADN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=MA_dn}
C {lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=MAKP1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 260 0 0 {name=l18 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 230 0 1 {name=l19 sig_type=std_logic lab=MA_kp}
C {lab_pin.sym} 220 260 0 1 {name=l20 sig_type=std_logic lab=AVDD}
T {keeper P 1u on KG, holds the high output through the CLKA edge; KG device at AVDD, so the node between the keeper P is driven to AVDD while the latch holds and is only lifted by KG while it is open; keeper N 0.5u} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 260 0 0 {name=MAKP2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 290 0 1 {name=l21 sig_type=std_logic lab=MA_kp}
C {lab_pin.sym} 600 260 0 0 {name=l22 sig_type=std_logic lab=KG}
C {lab_pin.sym} 640 230 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 260 0 1 {name=l24 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 260 0 0 {name=MAKN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 230 0 1 {name=l25 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 260 0 0 {name=l26 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 1060 290 0 1 {name=l27 sig_type=std_logic lab=MA_kn}
C {lab_pin.sym} 1060 260 0 1 {name=l28 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 260 0 0 {name=MAKN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 230 0 1 {name=l29 sig_type=std_logic lab=MA_kn}
C {lab_pin.sym} 1440 260 0 0 {name=l30 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1480 290 0 1 {name=l31 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1480 260 0 1 {name=l32 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=MBDP1
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 550 0 1 {name=l33 sig_type=std_logic lab=MB_dp}
C {lab_pin.sym} 180 520 0 0 {name=l34 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 490 0 1 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 520 0 1 {name=l36 sig_type=std_logic lab=AVDD}
T {QB half: same sizes as the Q half} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 520 0 0 {name=MBDP2
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 550 0 1 {name=l37 sig_type=std_logic lab=QB}
C {lab_pin.sym} 600 520 0 0 {name=l38 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 640 490 0 1 {name=l39 sig_type=std_logic lab=MB_dp}
C {lab_pin.sym} 640 520 0 1 {name=l40 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 520 0 0 {name=MBDN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 490 0 1 {name=l41 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1020 520 0 0 {name=l42 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1060 550 0 1 {name=l43 sig_type=std_logic lab=MB_dn}
C {lab_pin.sym} 1060 520 0 1 {name=l44 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 520 0 0 {name=MBDN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 490 0 1 {name=l45 sig_type=std_logic lab=MB_dn}
C {lab_pin.sym} 1440 520 0 0 {name=l46 sig_type=std_logic lab=D}
C {lab_pin.sym} 1480 550 0 1 {name=l47 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1480 520 0 1 {name=l48 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 780 0 0 {name=MBKP1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 810 0 1 {name=l49 sig_type=std_logic lab=QB}
C {lab_pin.sym} 180 780 0 0 {name=l50 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 750 0 1 {name=l51 sig_type=std_logic lab=MB_kp}
C {lab_pin.sym} 220 780 0 1 {name=l52 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 780 0 0 {name=MBKP2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 810 0 1 {name=l53 sig_type=std_logic lab=MB_kp}
C {lab_pin.sym} 600 780 0 0 {name=l54 sig_type=std_logic lab=KG}
C {lab_pin.sym} 640 750 0 1 {name=l55 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 780 0 1 {name=l56 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 780 0 0 {name=MBKN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 750 0 1 {name=l57 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1020 780 0 0 {name=l58 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 1060 810 0 1 {name=l59 sig_type=std_logic lab=MB_kn}
C {lab_pin.sym} 1060 780 0 1 {name=l60 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 780 0 0 {name=MBKN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 750 0 1 {name=l61 sig_type=std_logic lab=MB_kn}
C {lab_pin.sym} 1440 780 0 0 {name=l62 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1480 810 0 1 {name=l63 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1480 780 0 1 {name=l64 sig_type=std_logic lab=VLO}
C {sg13g2_pr/isolbox.sym} 200 1040 0 0 {name=DW
model=isolbox
l=8u
w=10u
spiceprefix=X
}
C {lab_pin.sym} 200 980 0 1 {name=l65 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 200 1040 0 1 {name=l66 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 200 1100 0 1 {name=l67 sig_type=std_logic lab=sub!}
T {isolated p-well on VLO, sized to hold the block NMOS} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1040 0 0 {name=MKP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 1070 0 1 {name=l68 sig_type=std_logic lab=KG}
C {lab_pin.sym} 600 1040 0 0 {name=l69 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 640 1010 0 1 {name=l70 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 1040 0 1 {name=l71 sig_type=std_logic lab=AVDD}
T {local CLKA inverter: KG follows CLKA within one small gate, so the keeper P is on before the write P is off} 660 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1040 0 0 {name=MKN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1010 0 1 {name=l72 sig_type=std_logic lab=KG}
C {lab_pin.sym} 1020 1040 0 0 {name=l73 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 1060 1070 0 1 {name=l74 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 1060 1040 0 1 {name=l75 sig_type=std_logic lab=VLO}
T {KG inverter: P 1u and N 0.5u drive the 3u of gate on KG in about 50 ps} 1080 1090 0 0 0.2 0.2 {}
