v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_gen} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=IREF}
C {iopin.sym} -400 40 0 1 {name=p2 lab=VBP}
C {iopin.sym} -400 80 0 1 {name=p3 lab=VBC}
C {iopin.sym} -400 120 0 1 {name=p4 lab=VBUF}
C {iopin.sym} -400 160 0 1 {name=p5 lab=VKA}
C {iopin.sym} -400 200 0 1 {name=p6 lab=VLOB}
C {iopin.sym} -400 240 0 1 {name=p7 lab=AVDD}
C {iopin.sym} -400 280 0 1 {name=p8 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MR1 l=3u w=15u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MR1_D sig_type=std_logic lab=NR}
C {lab_pin.sym} -20 0 0 1 {name=l_MR1_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l_MR1_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MR1_B sig_type=std_logic lab=AVDD}
T {replica: 10 unit fingers, 20 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 0 0 0 {name=MR2 l=0.5u w=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l_MR2_D sig_type=std_logic lab=IREF}
C {lab_pin.sym} 260 0 0 1 {name=l_MR2_G sig_type=std_logic lab=VBC}
C {lab_pin.sym} 300 -30 0 0 {name=l_MR2_S sig_type=std_logic lab=NR}
C {lab_pin.sym} 300 0 0 0 {name=l_MR2_B sig_type=std_logic lab=AVDD}
T {replica cascode: unary cascode density} 320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=MD l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l_MD_D sig_type=std_logic lab=IREF}
C {lab_pin.sym} 540 0 0 1 {name=l_MD_G sig_type=std_logic lab=IREF}
C {lab_pin.sym} 580 30 0 0 {name=l_MD_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 580 0 0 0 {name=l_MD_B sig_type=std_logic lab=AVSS}
T {drain load: 46 kohm, IREF pole near 3 MHz} 600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPC l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l_MPC_D sig_type=std_logic lab=XU}
C {lab_pin.sym} 820 0 0 1 {name=l_MPC_G sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 -30 0 0 {name=l_MPC_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 860 0 0 0 {name=l_MPC_B sig_type=std_logic lab=AVDD}
T {MPB/2 = MN3/2: matched copy of MD current} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=MDT l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l_MDT_D sig_type=std_logic lab=XU}
C {lab_pin.sym} 1100 0 0 1 {name=l_MDT_G sig_type=std_logic lab=XU}
C {lab_pin.sym} 1140 30 0 0 {name=l_MDT_S sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1140 0 0 0 {name=l_MDT_B sig_type=std_logic lab=AVSS}
T {MD size: feeds MPC into IREF, biases MC2} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l_M2_D sig_type=std_logic lab=YC}
C {lab_pin.sym} 1380 0 0 1 {name=l_M2_G sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1420 30 0 0 {name=l_M2_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1420 0 0 0 {name=l_M2_B sig_type=std_logic lab=AVSS}
T {middle stage: 2x MD at the same VGS} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MC2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l_MC2_D sig_type=std_logic lab=Y}
C {lab_pin.sym} 1660 0 0 1 {name=l_MC2_G sig_type=std_logic lab=XU}
C {lab_pin.sym} 1700 30 0 0 {name=l_MC2_S sig_type=std_logic lab=YC}
C {lab_pin.sym} 1700 0 0 0 {name=l_MC2_B sig_type=std_logic lab=AVSS}
T {M2 size: holds M2 drain at MD VDS} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 0 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 30 0 0 {name=l_MPD_D sig_type=std_logic lab=Y}
C {lab_pin.sym} 1940 0 0 1 {name=l_MPD_G sig_type=std_logic lab=Y}
C {lab_pin.sym} 1980 -30 0 0 {name=l_MPD_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 0 0 0 {name=l_MPD_B sig_type=std_logic lab=AVDD}
T {middle load: Y pole near 40 MHz} 2000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MP3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l_MP3_D sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 250 0 1 {name=l_MP3_G sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 220 0 0 {name=l_MP3_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 250 0 0 {name=l_MP3_B sig_type=std_logic lab=AVDD}
T {MPD size: unity 0.6 MHz, 70 deg} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 250 0 0 {name=MN3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l_MN3_D sig_type=std_logic lab=VBP}
C {lab_pin.sym} 260 250 0 1 {name=l_MN3_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 300 280 0 0 {name=l_MN3_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 300 250 0 0 {name=l_MN3_B sig_type=std_logic lab=AVSS}
T {MNB size: sets MPD, M2 and MD currents} 320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 250 0 0 {name=RB w=0.5u l=212u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 220 0 1 {name=l_RB_P sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 560 280 0 1 {name=l_RB_M sig_type=std_logic lab=NB}
T {3.4 uA at tt: no zero-current state} 600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 250 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 220 0 0 {name=l_MNB_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 250 0 1 {name=l_MNB_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 860 280 0 0 {name=l_MNB_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 860 250 0 0 {name=l_MNB_B sig_type=std_logic lab=AVSS}
T {start bias diode} 880 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 250 0 0 {name=MNB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 220 0 0 {name=l_MNB2_D sig_type=std_logic lab=PB}
C {lab_pin.sym} 1100 250 0 1 {name=l_MNB2_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 1140 280 0 0 {name=l_MNB2_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1140 250 0 0 {name=l_MNB2_B sig_type=std_logic lab=AVSS}
T {MNB copy, drain near VBP like MN3} 1160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 250 0 0 {name=MPB l=16u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 280 0 0 {name=l_MPB_D sig_type=std_logic lab=PB}
C {lab_pin.sym} 1380 250 0 1 {name=l_MPB_G sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 220 0 0 {name=l_MPB_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1420 250 0 0 {name=l_MPB_B sig_type=std_logic lab=AVDD}
T {PB diode: L 16u so MPC tracks at 0.4 V more VSD} 1440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 250 0 0 {name=MK l=3u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 280 0 0 {name=l_MK_D sig_type=std_logic lab=NK}
C {lab_pin.sym} 1660 250 0 1 {name=l_MK_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1700 220 0 0 {name=l_MK_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1700 250 0 0 {name=l_MK_B sig_type=std_logic lab=AVDD}
T {2 unit fingers, 4 uA} 1720 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 250 0 0 {name=MKN l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 220 0 0 {name=l_MKN_D sig_type=std_logic lab=NK}
C {lab_pin.sym} 1940 250 0 1 {name=l_MKN_G sig_type=std_logic lab=NK}
C {lab_pin.sym} 1980 280 0 0 {name=l_MKN_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1980 250 0 0 {name=l_MKN_B sig_type=std_logic lab=AVSS}
T {NK diode: NK currents follow IREF} 2000 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MSC l=3u w=12u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l_MSC_D sig_type=std_logic lab=SQ}
C {lab_pin.sym} -20 500 0 1 {name=l_MSC_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 470 0 0 {name=l_MSC_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 500 0 0 {name=l_MSC_B sig_type=std_logic lab=AVDD}
T {8 unit fingers, 11 uA near triode} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 500 0 0 {name=MQ l=3u w=4.5u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 530 0 0 {name=l_MQ_D sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 260 500 0 1 {name=l_MQ_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 300 470 0 0 {name=l_MQ_S sig_type=std_logic lab=SQ}
C {lab_pin.sym} 300 500 0 0 {name=l_MQ_B sig_type=std_logic lab=SQ}
T {3 unit fingers: Vov part of source VDS} 320 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 500 0 0 {name=RSC w=0.5u l=90u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 470 0 1 {name=l_RSC_P sig_type=std_logic lab=SQ}
C {lab_pin.sym} 560 530 0 1 {name=l_RSC_M sig_type=std_logic lab=SC}
T {0.39 V at 8.5 uA, offsets Vov over corners} 600 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 500 0 0 {name=MCC l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 530 0 0 {name=l_MCC_D sig_type=std_logic lab=VBC}
C {lab_pin.sym} 820 500 0 1 {name=l_MCC_G sig_type=std_logic lab=VBC}
C {lab_pin.sym} 860 470 0 0 {name=l_MCC_S sig_type=std_logic lab=SC}
C {lab_pin.sym} 860 500 0 0 {name=l_MCC_B sig_type=std_logic lab=AVDD}
T {cascode density: cell source drain sits at SC} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 500 0 0 {name=MCN l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 470 0 0 {name=l_MCN_D sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1100 500 0 1 {name=l_MCN_G sig_type=std_logic lab=NK}
C {lab_pin.sym} 1140 530 0 0 {name=l_MCN_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1140 500 0 0 {name=l_MCN_B sig_type=std_logic lab=AVSS}
T {8.5 uA through RSC and MCC} 1160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=MA l=3u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l_MA_D sig_type=std_logic lab=VKA}
C {lab_pin.sym} 1380 500 0 1 {name=l_MA_G sig_type=std_logic lab=VKA}
C {lab_pin.sym} 1420 470 0 0 {name=l_MA_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1420 500 0 0 {name=l_MA_B sig_type=std_logic lab=AVDD}
T {VKA diode, 2 unit fingers} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 500 0 0 {name=MAN l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l_MAN_D sig_type=std_logic lab=VKA}
C {lab_pin.sym} 1660 500 0 1 {name=l_MAN_G sig_type=std_logic lab=NK}
C {lab_pin.sym} 1700 530 0 0 {name=l_MAN_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1700 500 0 0 {name=l_MAN_B sig_type=std_logic lab=AVSS}
T {MKN copy, 4 uA} 1720 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 500 0 0 {name=MV l=3u w=18u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 530 0 0 {name=l_MV_D sig_type=std_logic lab=TS}
C {lab_pin.sym} 1940 500 0 1 {name=l_MV_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1980 470 0 0 {name=l_MV_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1980 500 0 0 {name=l_MV_B sig_type=std_logic lab=AVDD}
T {12 unit fingers, 24 uA: MSR and RM} 2000 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MSR l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 0 {name=l_MSR_D sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -20 750 0 1 {name=l_MSR_G sig_type=std_logic lab=VLOR}
C {lab_pin.sym} 20 720 0 0 {name=l_MSR_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 750 0 0 {name=l_MSR_B sig_type=std_logic lab=TS}
T {switch replica at cell density, 16 uA: TS follows SRC} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 750 0 0 {name=RM w=0.5u l=170u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 720 0 1 {name=l_RM_P sig_type=std_logic lab=TS}
C {lab_pin.sym} 280 780 0 1 {name=l_RM_M sig_type=std_logic lab=PR}
T {switch VDS, 0.70 V at 8 uA typ: splits SRC to OUTP between switch and binary-0 buffer at slow_cold, switch first at fast_hot} 320 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 750 0 0 {name=MBR l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 780 0 0 {name=l_MBR_D sig_type=std_logic lab=VBUF}
C {lab_pin.sym} 540 750 0 1 {name=l_MBR_G sig_type=std_logic lab=VBUF}
C {lab_pin.sym} 580 720 0 0 {name=l_MBR_S sig_type=std_logic lab=PR}
C {lab_pin.sym} 580 750 0 0 {name=l_MBR_B sig_type=std_logic lab=PR}
T {buffer replica at cell density, 8 uA: np follows PR} 600 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 750 0 0 {name=MVS l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 720 0 0 {name=l_MVS_D sig_type=std_logic lab=VBUF}
C {lab_pin.sym} 820 750 0 1 {name=l_MVS_G sig_type=std_logic lab=NK}
C {lab_pin.sym} 860 780 0 0 {name=l_MVS_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 860 750 0 0 {name=l_MVS_B sig_type=std_logic lab=AVSS}
T {replica sink, 8 uA} 880 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 750 0 0 {name=MT l=3u w=45u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 780 0 0 {name=l_MT_D sig_type=std_logic lab=TX}
C {lab_pin.sym} 1100 750 0 1 {name=l_MT_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1140 720 0 0 {name=l_MT_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1140 750 0 0 {name=l_MT_B sig_type=std_logic lab=AVDD}
T {VLOB replica: 30 unit fingers, 60 uA, so MX takes 27 uA beside MLN} 1160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 750 0 0 {name=MX l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 780 0 0 {name=l_MX_D sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1380 750 0 1 {name=l_MX_G sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1420 720 0 0 {name=l_MX_S sig_type=std_logic lab=TX}
C {lab_pin.sym} 1420 750 0 0 {name=l_MX_B sig_type=std_logic lab=TX}
T {TX near the cell source drain. 4x width at 4x current holds VSG at fast_hot, and an MLN sink error moves TX 4x less} 1440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 750 0 0 {name=RT w=1u l=64u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 720 0 1 {name=l_RT_P sig_type=std_logic lab=TX}
C {lab_pin.sym} 1680 780 0 1 {name=l_RT_M sig_type=std_logic lab=T}
T {16.9 kohm: SRC low enough for the cascode at peak VLO, the buffer takes the drop} 1720 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 750 0 0 {name=MSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 780 0 0 {name=l_MSW_D sig_type=std_logic lab=VLOR}
C {lab_pin.sym} 1940 750 0 1 {name=l_MSW_G sig_type=std_logic lab=VLOR}
C {lab_pin.sym} 1980 720 0 0 {name=l_MSW_S sig_type=std_logic lab=T}
C {lab_pin.sym} 1980 750 0 0 {name=l_MSW_B sig_type=std_logic lab=T}
T {switch density at 32 uA} 2000 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MFR l=0.15u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l_MFR_D sig_type=std_logic lab=VLOB}
C {lab_pin.sym} -20 1000 0 1 {name=l_MFR_G sig_type=std_logic lab=VLOB}
C {lab_pin.sym} 20 970 0 0 {name=l_MFR_S sig_type=std_logic lab=VLOR}
C {lab_pin.sym} 20 1000 0 0 {name=l_MFR_B sig_type=std_logic lab=VLOR}
T {low_rail follower replica} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1000 0 0 {name=MLN l=2u w=128u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l_MLN_D sig_type=std_logic lab=VLOB}
C {lab_pin.sym} 260 1000 0 1 {name=l_MLN_G sig_type=std_logic lab=NK}
C {lab_pin.sym} 300 1030 0 0 {name=l_MLN_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 300 1000 0 0 {name=l_MLN_B sig_type=std_logic lab=AVSS}
T {VLOB sink, 32 uA} 320 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1000 0 0 {name=MPZ l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1030 0 0 {name=l_MPZ_D sig_type=std_logic lab=Z}
C {lab_pin.sym} 540 1000 0 1 {name=l_MPZ_G sig_type=std_logic lab=PB}
C {lab_pin.sym} 580 970 0 0 {name=l_MPZ_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 580 1000 0 0 {name=l_MPZ_B sig_type=std_logic lab=AVDD}
T {MPB/4: Z pull-up, 0.9 uA} 600 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=MINV l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l_MINV_D sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 1000 0 1 {name=l_MINV_G sig_type=std_logic lab=IREF}
C {lab_pin.sym} 860 1030 0 0 {name=l_MINV_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 860 1000 0 0 {name=l_MINV_B sig_type=std_logic lab=AVSS}
T {MD size: Z low while IREF node is up} 880 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1000 0 0 {name=MSL l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 970 0 0 {name=l_MSL_D sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1100 1000 0 1 {name=l_MSL_G sig_type=std_logic lab=Z}
C {lab_pin.sym} 1140 1030 0 0 {name=l_MSL_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1140 1000 0 0 {name=l_MSL_B sig_type=std_logic lab=AVSS}
T {start-up pull-down, off in operation} 1160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=CVBP model=cap_cmim w=30u l=30u m=15 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 1 {name=l_CVBP_P sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 1280 0 1 {name=l_CVBP_M sig_type=std_logic lab=AVDD}
T {VBP dominant pole with the gate line} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 1250 0 0 {name=CVBC model=cap_cmim w=30u l=30u m=2 spiceprefix=X}
C {lab_pin.sym} 280 1220 0 1 {name=l_CVBC_P sig_type=std_logic lab=VBC}
C {lab_pin.sym} 280 1280 0 1 {name=l_CVBC_M sig_type=std_logic lab=AVDD}
T {VBC decoupling} 320 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1250 0 0 {name=CVKA model=cap_cmim w=30u l=30u m=2 spiceprefix=X}
C {lab_pin.sym} 560 1220 0 1 {name=l_CVKA_P sig_type=std_logic lab=VKA}
C {lab_pin.sym} 560 1280 0 1 {name=l_CVKA_M sig_type=std_logic lab=AVDD}
T {VKA decoupling} 600 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1250 0 0 {name=CVBUF model=cap_cmim w=30u l=30u m=4 spiceprefix=X}
C {lab_pin.sym} 840 1220 0 1 {name=l_CVBUF_P sig_type=std_logic lab=VBUF}
C {lab_pin.sym} 840 1280 0 1 {name=l_CVBUF_M sig_type=std_logic lab=AVSS}
T {VBUF decoupling} 880 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 1250 0 0 {name=CVLOB model=cap_cmim w=30u l=30u m=2 spiceprefix=X}
C {lab_pin.sym} 1120 1220 0 1 {name=l_CVLOB_P sig_type=std_logic lab=VLOB}
C {lab_pin.sym} 1120 1280 0 1 {name=l_CVLOB_M sig_type=std_logic lab=AVSS}
T {VLOB decoupling} 1160 1290 0 0 0.2 0.2 {}
