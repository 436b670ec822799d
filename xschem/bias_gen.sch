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
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MR2 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l_MR2_D sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 0 0 1 {name=l_MR2_G sig_type=std_logic lab=VBC}
C {lab_pin.sym} 260 -30 0 0 {name=l_MR2_S sig_type=std_logic lab=NR}
C {lab_pin.sym} 260 0 0 0 {name=l_MR2_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MD l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l_MD_D sig_type=std_logic lab=IREF}
C {lab_pin.sym} 460 0 0 1 {name=l_MD_G sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 30 0 0 {name=l_MD_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 500 0 0 0 {name=l_MD_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MPC l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l_MPC_D sig_type=std_logic lab=XU}
C {lab_pin.sym} 700 0 0 1 {name=l_MPC_G sig_type=std_logic lab=PB}
C {lab_pin.sym} 740 -30 0 0 {name=l_MPC_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 0 0 0 {name=l_MPC_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MDT l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l_MDT_D sig_type=std_logic lab=XU}
C {lab_pin.sym} 940 0 0 1 {name=l_MDT_G sig_type=std_logic lab=XU}
C {lab_pin.sym} 980 30 0 0 {name=l_MDT_S sig_type=std_logic lab=IREF}
C {lab_pin.sym} 980 0 0 0 {name=l_MDT_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_M2_D sig_type=std_logic lab=YC}
C {lab_pin.sym} 1180 0 0 1 {name=l_M2_G sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1220 30 0 0 {name=l_M2_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 0 0 0 {name=l_M2_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MC2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l_MC2_D sig_type=std_logic lab=Y}
C {lab_pin.sym} 1420 0 0 1 {name=l_MC2_G sig_type=std_logic lab=XU}
C {lab_pin.sym} 1460 30 0 0 {name=l_MC2_S sig_type=std_logic lab=YC}
C {lab_pin.sym} 1460 0 0 0 {name=l_MC2_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l_MPD_D sig_type=std_logic lab=Y}
C {lab_pin.sym} 1660 0 0 1 {name=l_MPD_G sig_type=std_logic lab=Y}
C {lab_pin.sym} 1700 -30 0 0 {name=l_MPD_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1700 0 0 0 {name=l_MPD_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP3 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_MP3_D sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 200 0 1 {name=l_MP3_G sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 170 0 0 {name=l_MP3_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 200 0 0 {name=l_MP3_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MN3 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l_MN3_D sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 200 0 1 {name=l_MN3_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 260 230 0 0 {name=l_MN3_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 260 200 0 0 {name=l_MN3_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/rhigh.sym} 480 200 0 0 {name=RB w=0.5u l=212u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 170 0 1 {name=l_RB_P sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 480 230 0 1 {name=l_RB_M sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l_MNB_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 700 200 0 1 {name=l_MNB_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 740 230 0 0 {name=l_MNB_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 200 0 0 {name=l_MNB_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MNB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l_MNB2_D sig_type=std_logic lab=PB}
C {lab_pin.sym} 940 200 0 1 {name=l_MNB2_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 980 230 0 0 {name=l_MNB2_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 980 200 0 0 {name=l_MNB2_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPB l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l_MPB_D sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 200 0 1 {name=l_MPB_G sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 170 0 0 {name=l_MPB_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 200 0 0 {name=l_MPB_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MK l=3u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l_MK_D sig_type=std_logic lab=NK}
C {lab_pin.sym} 1420 200 0 1 {name=l_MK_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1460 170 0 0 {name=l_MK_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1460 200 0 0 {name=l_MK_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MKN l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l_MKN_D sig_type=std_logic lab=NK}
C {lab_pin.sym} 1660 200 0 1 {name=l_MKN_G sig_type=std_logic lab=NK}
C {lab_pin.sym} 1700 230 0 0 {name=l_MKN_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1700 200 0 0 {name=l_MKN_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MSC l=3u w=7.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l_MSC_D sig_type=std_logic lab=SC}
C {lab_pin.sym} -20 400 0 1 {name=l_MSC_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 370 0 0 {name=l_MSC_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 400 0 0 {name=l_MSC_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=MQ l=3u w=72u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 430 0 0 {name=l_MQ_D sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 400 0 1 {name=l_MQ_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 260 370 0 0 {name=l_MQ_S sig_type=std_logic lab=SC}
C {lab_pin.sym} 260 400 0 0 {name=l_MQ_B sig_type=std_logic lab=SC}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=MCC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 430 0 0 {name=l_MCC_D sig_type=std_logic lab=VBC}
C {lab_pin.sym} 460 400 0 1 {name=l_MCC_G sig_type=std_logic lab=VBC}
C {lab_pin.sym} 500 370 0 0 {name=l_MCC_S sig_type=std_logic lab=SC}
C {lab_pin.sym} 500 400 0 0 {name=l_MCC_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MCN l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l_MCN_D sig_type=std_logic lab=VBC}
C {lab_pin.sym} 700 400 0 1 {name=l_MCN_G sig_type=std_logic lab=NK}
C {lab_pin.sym} 740 430 0 0 {name=l_MCN_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 740 400 0 0 {name=l_MCN_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=MA l=3u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 0 {name=l_MA_D sig_type=std_logic lab=VKA}
C {lab_pin.sym} 940 400 0 1 {name=l_MA_G sig_type=std_logic lab=VKA}
C {lab_pin.sym} 980 370 0 0 {name=l_MA_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 400 0 0 {name=l_MA_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MAN l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l_MAN_D sig_type=std_logic lab=VKA}
C {lab_pin.sym} 1180 400 0 1 {name=l_MAN_G sig_type=std_logic lab=NK}
C {lab_pin.sym} 1220 430 0 0 {name=l_MAN_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 400 0 0 {name=l_MAN_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 400 0 0 {name=MV l=3u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 430 0 0 {name=l_MV_D sig_type=std_logic lab=GV}
C {lab_pin.sym} 1420 400 0 1 {name=l_MV_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1460 370 0 0 {name=l_MV_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1460 400 0 0 {name=l_MV_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=MVD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l_MVD_D sig_type=std_logic lab=GV}
C {lab_pin.sym} 1660 400 0 1 {name=l_MVD_G sig_type=std_logic lab=GV}
C {lab_pin.sym} 1700 430 0 0 {name=l_MVD_S sig_type=std_logic lab=RV}
C {lab_pin.sym} 1700 400 0 0 {name=l_MVD_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RV w=0.5u l=144u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l_RV_P sig_type=std_logic lab=RV}
C {lab_pin.sym} 0 630 0 1 {name=l_RV_M sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=MVF l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l_MVF_D sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 600 0 1 {name=l_MVF_G sig_type=std_logic lab=GV}
C {lab_pin.sym} 260 630 0 0 {name=l_MVF_S sig_type=std_logic lab=VBUF}
C {lab_pin.sym} 260 600 0 0 {name=l_MVF_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=MVS l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l_MVS_D sig_type=std_logic lab=VBUF}
C {lab_pin.sym} 460 600 0 1 {name=l_MVS_G sig_type=std_logic lab=NK}
C {lab_pin.sym} 500 630 0 0 {name=l_MVS_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 500 600 0 0 {name=l_MVS_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=MT l=3u w=30u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l_MT_D sig_type=std_logic lab=TX}
C {lab_pin.sym} 700 600 0 1 {name=l_MT_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 570 0 0 {name=l_MT_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 600 0 0 {name=l_MT_B sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=MX l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 0 {name=l_MX_D sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 940 600 0 1 {name=l_MX_G sig_type=std_logic lab=VBC}
C {lab_pin.sym} 980 570 0 0 {name=l_MX_S sig_type=std_logic lab=TX}
C {lab_pin.sym} 980 600 0 0 {name=l_MX_B sig_type=std_logic lab=TX}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RT w=1u l=49u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l_RT_P sig_type=std_logic lab=TX}
C {lab_pin.sym} 1200 630 0 1 {name=l_RT_M sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 600 0 0 {name=MSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 0 {name=l_MSW_D sig_type=std_logic lab=VLOR}
C {lab_pin.sym} 1420 600 0 1 {name=l_MSW_G sig_type=std_logic lab=VLOR}
C {lab_pin.sym} 1460 570 0 0 {name=l_MSW_S sig_type=std_logic lab=T}
C {lab_pin.sym} 1460 600 0 0 {name=l_MSW_B sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MFR l=0.15u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 0 {name=l_MFR_D sig_type=std_logic lab=VLOB}
C {lab_pin.sym} 1660 600 0 1 {name=l_MFR_G sig_type=std_logic lab=VLOB}
C {lab_pin.sym} 1700 570 0 0 {name=l_MFR_S sig_type=std_logic lab=VLOR}
C {lab_pin.sym} 1700 600 0 0 {name=l_MFR_B sig_type=std_logic lab=VLOR}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MLN l=2u w=128u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l_MLN_D sig_type=std_logic lab=VLOB}
C {lab_pin.sym} -20 800 0 1 {name=l_MLN_G sig_type=std_logic lab=NK}
C {lab_pin.sym} 20 830 0 0 {name=l_MLN_S sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 800 0 0 {name=l_MLN_B sig_type=std_logic lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 240 800 0 0 {name=CVBP model=cap_cmim w=30u l=30u m=15 spiceprefix=X}
C {lab_pin.sym} 240 770 0 1 {name=l_CVBP_P sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 830 0 1 {name=l_CVBP_M sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 480 800 0 0 {name=CVBC model=cap_cmim w=30u l=30u m=2 spiceprefix=X}
C {lab_pin.sym} 480 770 0 1 {name=l_CVBC_P sig_type=std_logic lab=VBC}
C {lab_pin.sym} 480 830 0 1 {name=l_CVBC_M sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 720 800 0 0 {name=CVKA model=cap_cmim w=30u l=30u m=2 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l_CVKA_P sig_type=std_logic lab=VKA}
C {lab_pin.sym} 720 830 0 1 {name=l_CVKA_M sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 960 800 0 0 {name=CVBUF model=cap_cmim w=30u l=30u m=4 spiceprefix=X}
C {lab_pin.sym} 960 770 0 1 {name=l_CVBUF_P sig_type=std_logic lab=VBUF}
C {lab_pin.sym} 960 830 0 1 {name=l_CVBUF_M sig_type=std_logic lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CVLOB model=cap_cmim w=30u l=30u m=2 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l_CVLOB_P sig_type=std_logic lab=VLOB}
C {lab_pin.sym} 1200 830 0 1 {name=l_CVLOB_M sig_type=std_logic lab=AVSS}
