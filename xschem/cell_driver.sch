v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=DB}
C {ipin.sym} -200 80 0 0 {name=p3 lab=T}
C {ipin.sym} -200 120 0 0 {name=p4 lab=TB}
C {opin.sym} -200 160 0 0 {name=p5 lab=GP}
C {opin.sym} -200 200 0 0 {name=p6 lab=GN}
C {iopin.sym} -200 240 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VLO}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MPPD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=GP}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VLO}
T {pull-down: 2x the hold-down, the falling gate leads} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MPH
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=GN}
C {lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VLO}
T {hold-down: GP stays at VLO until GN is within a threshold of VLO} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MPPU1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=mp_pu}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=AVDD}
T {pull-up stack: weak series pair, so GP rises after GN has fallen} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=MPPU2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=mp_pu}
C {lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=MNPD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 1 {name=l17 sig_type=std_logic lab=GN}
C {lab_pin.sym} 180 260 0 0 {name=l18 sig_type=std_logic lab=DB}
C {lab_pin.sym} 220 290 0 1 {name=l19 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 220 260 0 1 {name=l20 sig_type=std_logic lab=VLO}
T {GN half: same sizes as the GP half} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 260 0 0 {name=MNH
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 230 0 1 {name=l21 sig_type=std_logic lab=GN}
C {lab_pin.sym} 600 260 0 0 {name=l22 sig_type=std_logic lab=GP}
C {lab_pin.sym} 640 290 0 1 {name=l23 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 640 260 0 1 {name=l24 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 260 0 0 {name=MNPU1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 230 0 1 {name=l25 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 260 0 0 {name=l26 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1060 290 0 1 {name=l27 sig_type=std_logic lab=mn_pu}
C {lab_pin.sym} 1060 260 0 1 {name=l28 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 260 0 0 {name=MNPU2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 230 0 1 {name=l29 sig_type=std_logic lab=mn_pu}
C {lab_pin.sym} 1440 260 0 0 {name=l30 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1480 290 0 1 {name=l31 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1480 260 0 1 {name=l32 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=MX1N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 490 0 1 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 520 0 0 {name=l34 sig_type=std_logic lab=TB}
C {lab_pin.sym} 220 550 0 1 {name=l35 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 520 0 1 {name=l36 sig_type=std_logic lab=VLO}
T {xor (X = D while T is low): 0.5u, loads dummy inputs only} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 520 0 0 {name=MX1P
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 490 0 1 {name=l37 sig_type=std_logic lab=D}
C {lab_pin.sym} 600 520 0 0 {name=l38 sig_type=std_logic lab=T}
C {lab_pin.sym} 640 550 0 1 {name=l39 sig_type=std_logic lab=x}
C {lab_pin.sym} 640 520 0 1 {name=l40 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 520 0 0 {name=MX2N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 490 0 1 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 520 0 0 {name=l42 sig_type=std_logic lab=T}
C {lab_pin.sym} 1060 550 0 1 {name=l43 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1060 520 0 1 {name=l44 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 520 0 0 {name=MX2P
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 490 0 1 {name=l45 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1440 520 0 0 {name=l46 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1480 550 0 1 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 520 0 1 {name=l48 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 780 0 0 {name=MX3N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 750 0 1 {name=l49 sig_type=std_logic lab=xb}
C {lab_pin.sym} 180 780 0 0 {name=l50 sig_type=std_logic lab=TB}
C {lab_pin.sym} 220 810 0 1 {name=l51 sig_type=std_logic lab=DB}
C {lab_pin.sym} 220 780 0 1 {name=l52 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 780 0 0 {name=MX3P
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 750 0 1 {name=l53 sig_type=std_logic lab=DB}
C {lab_pin.sym} 600 780 0 0 {name=l54 sig_type=std_logic lab=T}
C {lab_pin.sym} 640 810 0 1 {name=l55 sig_type=std_logic lab=xb}
C {lab_pin.sym} 640 780 0 1 {name=l56 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 780 0 0 {name=MX4N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 750 0 1 {name=l57 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1020 780 0 0 {name=l58 sig_type=std_logic lab=T}
C {lab_pin.sym} 1060 810 0 1 {name=l59 sig_type=std_logic lab=D}
C {lab_pin.sym} 1060 780 0 1 {name=l60 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 780 0 0 {name=MX4P
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 750 0 1 {name=l61 sig_type=std_logic lab=D}
C {lab_pin.sym} 1440 780 0 0 {name=l62 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1480 810 0 1 {name=l63 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1480 780 0 1 {name=l64 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1040 0 0 {name=MDPPD
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1010 0 1 {name=l65 sig_type=std_logic lab=dgp}
C {lab_pin.sym} 180 1040 0 0 {name=l66 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 1070 0 1 {name=l67 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 220 1040 0 1 {name=l68 sig_type=std_logic lab=VLO}
T {dummy pull-down: half the real one, so the xor glitch of a switching update drains the dummy less} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1040 0 0 {name=MDPH
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 1010 0 1 {name=l69 sig_type=std_logic lab=dgp}
C {lab_pin.sym} 600 1040 0 0 {name=l70 sig_type=std_logic lab=dgn}
C {lab_pin.sym} 640 1070 0 1 {name=l71 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 640 1040 0 1 {name=l72 sig_type=std_logic lab=VLO}
T {dummy hold-down: copy of MPH} 660 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1040 0 0 {name=MDPPU1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1010 0 1 {name=l73 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 1040 0 0 {name=l74 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 1070 0 1 {name=l75 sig_type=std_logic lab=mdp_pu}
C {lab_pin.sym} 1060 1040 0 1 {name=l76 sig_type=std_logic lab=AVDD}
T {dummy pull-up: copy of MPPU1} 1080 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1040 0 0 {name=MDPPU2
l=1.3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1010 0 1 {name=l77 sig_type=std_logic lab=mdp_pu}
C {lab_pin.sym} 1440 1040 0 0 {name=l78 sig_type=std_logic lab=dgn}
C {lab_pin.sym} 1480 1070 0 1 {name=l79 sig_type=std_logic lab=dgp}
C {lab_pin.sym} 1480 1040 0 1 {name=l80 sig_type=std_logic lab=AVDD}
T {dummy pull-up, 2u x 1.3u: its gate is the MOS part of the dummy load, sized so a hold draws what a switch draws, glitch included} 1500 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1300 0 0 {name=MDNPD
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1270 0 1 {name=l81 sig_type=std_logic lab=dgn}
C {lab_pin.sym} 180 1300 0 0 {name=l82 sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 1330 0 1 {name=l83 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 220 1300 0 1 {name=l84 sig_type=std_logic lab=VLO}
T {dummy GN half: same sizes as the dummy GP half} 240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1300 0 0 {name=MDNH
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 1270 0 1 {name=l85 sig_type=std_logic lab=dgn}
C {lab_pin.sym} 600 1300 0 0 {name=l86 sig_type=std_logic lab=dgp}
C {lab_pin.sym} 640 1330 0 1 {name=l87 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 640 1300 0 1 {name=l88 sig_type=std_logic lab=VLO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1300 0 0 {name=MDNPU1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1270 0 1 {name=l89 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 1300 0 0 {name=l90 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1060 1330 0 1 {name=l91 sig_type=std_logic lab=mdn_pu}
C {lab_pin.sym} 1060 1300 0 1 {name=l92 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1300 0 0 {name=MDNPU2
l=1.3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1270 0 1 {name=l93 sig_type=std_logic lab=mdn_pu}
C {lab_pin.sym} 1440 1300 0 0 {name=l94 sig_type=std_logic lab=dgp}
C {lab_pin.sym} 1480 1330 0 1 {name=l95 sig_type=std_logic lab=dgn}
C {lab_pin.sym} 1480 1300 0 1 {name=l96 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/isolbox.sym} 200 1560 0 0 {name=DW
model=isolbox
l=14u
w=16u
spiceprefix=X
}
C {lab_pin.sym} 200 1500 0 1 {name=l97 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 200 1560 0 1 {name=l98 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 200 1620 0 1 {name=l99 sig_type=std_logic lab=sub!}
T {isolated p-well on VLO, sized to hold the block NMOS} 240 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1560 0 0 {name=CDGP model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l100 sig_type=std_logic lab=dgp}
C {lab_pin.sym} 620 1590 0 1 {name=l101 sig_type=std_logic lab=AVDD}
T {dummy GP wire: the 10 fF that the real GP carries} 660 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1560 0 0 {name=CDGN model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1530 0 1 {name=l102 sig_type=std_logic lab=dgn}
C {lab_pin.sym} 1040 1590 0 1 {name=l103 sig_type=std_logic lab=AVDD}
T {dummy GN wire, as CDGP} 1080 1610 0 0 0.2 0.2 {}
