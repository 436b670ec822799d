v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {low_rail} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VLOB}
C {iopin.sym} -400 40 0 1 {name=p2 lab=VLO}
C {iopin.sym} -400 80 0 1 {name=p3 lab=AVDD}
C {iopin.sym} -400 120 0 1 {name=p4 lab=AVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MF l=0.15u w=1360u ng=136 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MF_D sig_type=std_logic lab=FD}
C {lab_pin.sym} -20 0 0 1 {name=l_MF_G sig_type=std_logic lab=VLOB}
C {lab_pin.sym} 20 -30 0 0 {name=l_MF_S sig_type=std_logic lab=VLO}
C {lab_pin.sym} 20 0 0 0 {name=l_MF_B sig_type=std_logic lab=VLO}
T {lv follower: an hv follower would need VLOB below AVSS at slow_cold; 1360u runs below the replica density, so VLO sits about 30 mV under VLOR for the cascode at peak VLO} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MC l=0.15u w=1600u ng=160 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l_MC_D sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -20 250 0 1 {name=l_MC_G sig_type=std_logic lab=CG}
C {lab_pin.sym} 20 220 0 0 {name=l_MC_S sig_type=std_logic lab=FD}
C {lab_pin.sym} 20 250 0 0 {name=l_MC_B sig_type=std_logic lab=FD}
T {lv cascode, own n-well: shares VLO with MF so each stays within 1.2 V; an hv cascode would hold FD 0.75 V up, above VLO at slow_cold} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 250 0 0 {name=MS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 220 0 0 {name=l_MS_D sig_type=std_logic lab=VLO}
C {lab_pin.sym} 220 250 0 1 {name=l_MS_G sig_type=std_logic lab=VLOB}
C {lab_pin.sym} 260 280 0 0 {name=l_MS_S sig_type=std_logic lab=CG}
C {lab_pin.sym} 260 250 0 0 {name=l_MS_B sig_type=std_logic lab=AVSS}
T {CG one hv VGS below VLOB, off at slow_cold} 280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 480 250 0 0 {name=RS w=0.5u l=150u model=rhigh body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 220 0 1 {name=l_RS_P sig_type=std_logic lab=CG}
C {lab_pin.sym} 480 280 0 1 {name=l_RS_M sig_type=std_logic lab=AVSS}
T {1.0 uA at fast_hot} 520 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=RBIAS w=2u l=82.5u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 1 {name=l_RBIAS_P sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 240 30 0 1 {name=l_RBIAS_M sig_type=std_logic lab=VLO}
T {follower bias: 216 uA, 0.71 mW at tt} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CDEC model=cap_cmim w=30u l=30u m=30 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l_CDEC_P sig_type=std_logic lab=VLO}
C {lab_pin.sym} 480 30 0 1 {name=l_CDEC_M sig_type=std_logic lab=AVSS}
T {MIM, 40.6 pF} 520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MCAP l=5u w=4000u ng=800 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l_MCAP_D sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 700 0 0 1 {name=l_MCAP_G sig_type=std_logic lab=VLO}
C {lab_pin.sym} 740 -30 0 0 {name=l_MCAP_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 0 0 0 {name=l_MCAP_B sig_type=std_logic lab=AVDD}
T {gate cap to AVDD under the MIM, inverted at 2.2 V; 20000 um2 of gate fills the footprint of CDEC and CGB; 5u fingers keep the channel fast} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 250 0 0 {name=CGB model=cap_cmim w=30u l=30u m=4 spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l_CGB_P sig_type=std_logic lab=VLOB}
C {lab_pin.sym} 720 280 0 1 {name=l_CGB_M sig_type=std_logic lab=AVSS}
T {MIM, 5.4 pF at MF gate: holds VLOB against the FD swing through MF} 760 300 0 0 0.2 0.2 {}
