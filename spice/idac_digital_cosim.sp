* idac_digital co-simulation

.subckt idac_digital_cosim VDD VSS CLKD RST_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ TEST_EN TEST_CLK
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11
+ EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23
+ EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32 EN33 EN34 EN35
+ TEST_BUSY vdd_logic=1.2

* Sample the inputs at half the logic supply
ainputs [
+ %vd(CLKD VSS) %vd(RST_N VSS) %vd(CODE0 VSS) %vd(CODE1 VSS) %vd(CODE2 VSS)
+ %vd(CODE3 VSS) %vd(CODE4 VSS) %vd(CODE5 VSS) %vd(CODE6 VSS) %vd(CODE7 VSS)
+ %vd(CODE8 VSS) %vd(CODE9 VSS) %vd(TEST_EN VSS) %vd(TEST_CLK VSS)
+ ] [
+ d_clkd d_rst_n d_code0 d_code1 d_code2 d_code3 d_code4
+ d_code5 d_code6 d_code7 d_code8 d_code9 d_test_en d_test_clk
+ ] logic_in
.model logic_in adc_bridge (in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p)

* Run the synthesised netlist in Icarus
acore [
+ d_clkd d_rst_n d_code0 d_code1 d_code2 d_code3 d_code4
+ d_code5 d_code6 d_code7 d_code8 d_code9 d_test_en d_test_clk
+ ] [
+ q_en0 q_en1 q_en2 q_en3 q_en4 q_en5 q_en6 q_en7 q_en8
+ q_en9 q_en10 q_en11 q_en12 q_en13 q_en14 q_en15 q_en16 q_en17
+ q_en18 q_en19 q_en20 q_en21 q_en22 q_en23 q_en24 q_en25 q_en26
+ q_en27 q_en28 q_en29 q_en30 q_en31 q_en32 q_en33 q_en34 q_en35
+ d_test_busy
+ ] logic_core
.model logic_core d_cosim (simulation="/usr/local/lib/ngspice/ivlng.so" sim_args=["$ROOT/build/logic/idac_digital.vvp"] delay=1p)

* Add the enable register's clock-to-output delay
* The kit's stdcell Verilog has zero delays. Each enable comes from an
* sg13g2_dfrbpq_1 Q, so its CLK to Q arc is taken from the typical Liberty
* (sg13g2_stdcell_typ_1p20V_25C) at the grid point of 0.0966 ns clock
* transition and 0.0234 pF load, the first load point above one
* sg13g2_buf_1 input with its wire: cell_rise 0.259633 ns, cell_fall
* 0.24679 ns. The edges are that point's rise_transition 0.103076 ns and
* fall_transition 0.0787181 ns, measured 20 to 80 %, stretched to the
* bridge's full swing (divided by 0.6).
adelay0 q_en0 d_en0 enable_delay
adelay1 q_en1 d_en1 enable_delay
adelay2 q_en2 d_en2 enable_delay
adelay3 q_en3 d_en3 enable_delay
adelay4 q_en4 d_en4 enable_delay
adelay5 q_en5 d_en5 enable_delay
adelay6 q_en6 d_en6 enable_delay
adelay7 q_en7 d_en7 enable_delay
adelay8 q_en8 d_en8 enable_delay
adelay9 q_en9 d_en9 enable_delay
adelay10 q_en10 d_en10 enable_delay
adelay11 q_en11 d_en11 enable_delay
adelay12 q_en12 d_en12 enable_delay
adelay13 q_en13 d_en13 enable_delay
adelay14 q_en14 d_en14 enable_delay
adelay15 q_en15 d_en15 enable_delay
adelay16 q_en16 d_en16 enable_delay
adelay17 q_en17 d_en17 enable_delay
adelay18 q_en18 d_en18 enable_delay
adelay19 q_en19 d_en19 enable_delay
adelay20 q_en20 d_en20 enable_delay
adelay21 q_en21 d_en21 enable_delay
adelay22 q_en22 d_en22 enable_delay
adelay23 q_en23 d_en23 enable_delay
adelay24 q_en24 d_en24 enable_delay
adelay25 q_en25 d_en25 enable_delay
adelay26 q_en26 d_en26 enable_delay
adelay27 q_en27 d_en27 enable_delay
adelay28 q_en28 d_en28 enable_delay
adelay29 q_en29 d_en29 enable_delay
adelay30 q_en30 d_en30 enable_delay
adelay31 q_en31 d_en31 enable_delay
adelay32 q_en32 d_en32 enable_delay
adelay33 q_en33 d_en33 enable_delay
adelay34 q_en34 d_en34 enable_delay
adelay35 q_en35 d_en35 enable_delay
.model enable_delay d_buffer (rise_delay=0.259633n fall_delay=0.24679n input_load=0)

* Drive the outputs between VSS and the logic supply
* An unknown output drives 0 V, so the operating point is the reset state
* with every enable low, not 36 slices held at half the logic supply.
aoutputs [
+ d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8
+ d_en9 d_en10 d_en11 d_en12 d_en13 d_en14 d_en15 d_en16 d_en17
+ d_en18 d_en19 d_en20 d_en21 d_en22 d_en23 d_en24 d_en25 d_en26
+ d_en27 d_en28 d_en29 d_en30 d_en31 d_en32 d_en33 d_en34 d_en35
+ d_test_busy
+ ] [
+ %vd(EN0 VSS) %vd(EN1 VSS) %vd(EN2 VSS) %vd(EN3 VSS) %vd(EN4 VSS) %vd(EN5 VSS)
+ %vd(EN6 VSS) %vd(EN7 VSS) %vd(EN8 VSS) %vd(EN9 VSS) %vd(EN10 VSS) %vd(EN11 VSS)
+ %vd(EN12 VSS) %vd(EN13 VSS) %vd(EN14 VSS) %vd(EN15 VSS) %vd(EN16 VSS) %vd(EN17 VSS)
+ %vd(EN18 VSS) %vd(EN19 VSS) %vd(EN20 VSS) %vd(EN21 VSS) %vd(EN22 VSS) %vd(EN23 VSS)
+ %vd(EN24 VSS) %vd(EN25 VSS) %vd(EN26 VSS) %vd(EN27 VSS) %vd(EN28 VSS) %vd(EN29 VSS)
+ %vd(EN30 VSS) %vd(EN31 VSS) %vd(EN32 VSS) %vd(EN33 VSS) %vd(EN34 VSS) %vd(EN35 VSS)
+ %vd(TEST_BUSY VSS)
+ ] logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd_logic} out_undef=0 input_load=0 t_rise=0.171793n t_fall=0.131197n)

.ends idac_digital_cosim
