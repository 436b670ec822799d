* Transient tolerance and solver
* A relative tolerance of 1e-3 keeps a whole-DAC record under 4 s of CPU a
* nanosecond. The settled levels are read as 1.5 ns means, and the repeated
* codes of the function bench show any spread that this tolerance leaves.
* KLU factors the 24,000 equations about three times faster than SPARSE,
* and SPARSE's first Newton pass of the operating point at slow_cold does
* not end (doc/notes/whole_dac_run_time.md).
* A 1e12 ohm shunt on every node gives the stack nodes between two off
* devices a DC path, without which the reset operating point does not
* converge (doc/notes/reset_operating_point.md). It draws 4 pA at AVDD.
.option reltol=1e-3 klu rshunt=1e12

* Whole DAC on its supplies
* Supplies and returns through their package and wiring resistance, reference sink with
* 100 Meg of output resistance, and the output load.
vavdd AVDDS 0 {vdd}
ravdd AVDDS AVDD 0.2
vavss AVSSS 0 0
ravss AVSSS AVSS 0.2
vvdd VDDS 0 {vdd_logic}
rvdd VDDS VDD 0.2
vvss VSSS 0 0
rvss VSSS VSS 0.2
iref IREF AVSS 20u
rref IREF AVSS 100meg

xdut CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 TEST_EN TEST_CLK TEST_BUSY
+ IREF IOUTP IOUTN VDD VSS AVDD AVSS idac_top

.include $ROOT/benches/include/load.sp
.include $ROOT/benches/include/start.sp
