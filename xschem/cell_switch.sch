v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=SRC}
C {ipin.sym} -200 40 0 0 {name=p2 lab=GP}
C {ipin.sym} -200 80 0 0 {name=p3 lab=GN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -200 160 0 0 {name=p5 lab=OUTN}
C {ipin.sym} -200 200 0 0 {name=p6 lab=VBUF}
C {ipin.sym} -200 240 0 0 {name=p7 lab=VKA}
C {iopin.sym} -200 280 0 0 {name=p8 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MSP
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=np}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=GP}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=SRC}
T {switch pair: VSG 1.25 V at 66 uA, 0.24 V margin at slow_cold with the seeds} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=MSN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 30 0 1 {name=l5 sig_type=std_logic lab=nn}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=GN}
C {lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=SRC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MBP
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=VBUF}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=np}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=np}
T {buffer pair: 2x switch W, source about 0.7 V below SRC, set by the VBUF replica} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=MBN
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 30 0 1 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=VBUF}
C {lab_pin.sym} 1480 -30 0 1 {name=l15 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=nn}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=MKP
l=3u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=np}
C {lab_pin.sym} 180 260 0 0 {name=l18 sig_type=std_logic lab=VKA}
C {lab_pin.sym} 220 230 0 1 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 260 0 1 {name=l20 sig_type=std_logic lab=AVDD}
T {keep-alive pair: one unit source at VKA, 2.00 uA} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 260 0 0 {name=MKN
l=3u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 290 0 1 {name=l21 sig_type=std_logic lab=nn}
C {lab_pin.sym} 600 260 0 0 {name=l22 sig_type=std_logic lab=VKA}
C {lab_pin.sym} 640 230 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 260 0 1 {name=l24 sig_type=std_logic lab=AVDD}
