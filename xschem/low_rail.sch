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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MF l=0.15u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MF_D sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -20 0 0 1 {name=l_MF_G sig_type=std_logic lab=VLOB}
C {lab_pin.sym} 20 -30 0 0 {name=l_MF_S sig_type=std_logic lab=VLO}
C {lab_pin.sym} 20 0 0 0 {name=l_MF_B sig_type=std_logic lab=VLO}
T {lv follower, MFR density at idle: an hv follower would need VLOB below AVSS at slow_cold} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=RBIAS w=2u l=82u model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 1 {name=l_RBIAS_P sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 240 30 0 1 {name=l_RBIAS_M sig_type=std_logic lab=VLO}
T {follower bias: 205 uA, 0.68 mW at tt} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CDEC model=cap_cmim w=30u l=30u m=30 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l_CDEC_P sig_type=std_logic lab=VLO}
C {lab_pin.sym} 480 30 0 1 {name=l_CDEC_M sig_type=std_logic lab=AVSS}
T {MIM, 40.6 pF} 520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MCAP l=5u w=2000u ng=400 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l_MCAP_D sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 700 0 0 1 {name=l_MCAP_G sig_type=std_logic lab=VLO}
C {lab_pin.sym} 740 -30 0 0 {name=l_MCAP_S sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 0 0 0 {name=l_MCAP_B sig_type=std_logic lab=AVDD}
T {gate cap to AVDD under the MIM, inverted at 2.2 V; 5u fingers keep the channel fast} 760 50 0 0 0.2 0.2 {}
