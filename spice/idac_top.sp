* idac_top

.include $ROOT/spice/idac_digital_cosim.sp
.include $ROOT/spice/idac_slice.sp
.include $ROOT/spice/idac_analog.sp
.include $ROOT/spice/idac_core.sp

.subckt idac_top CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 TEST_EN TEST_CLK TEST_BUSY
+ IREF IOUTP IOUTN VDD VSS AVDD AVSS

* Update clock for the logic
* CLKD must rise after CLKA has closed the latches, by 0.5 ns at fast_hot with
* no logic delay, so it is delayed by kit delay cells in transistors.
xdly1 CLKD1 CLK VDD VSS sg13g2_dlygate4sd3_1
xdly2 CLKD CLKD1 VDD VSS sg13g2_dlygate4sd3_1

* Logic through d_cosim
* The corner's logic supply is passed down, because the subcircuit's own
* default of 1.2 V would win over the global parameter.
xlogic VDD VSS CLKD RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 TEST_EN TEST_CLK
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32 EN33 EN34 EN35 TEST_BUSY idac_digital_cosim vdd_logic={vdd_logic}

xcore EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32 EN33 EN34 EN35 
+ CLK IREF IOUTP IOUTN VDD VSS AVDD AVSS idac_core

.ends idac_top
