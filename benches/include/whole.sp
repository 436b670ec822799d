* Transient tolerance and solver
* A relative tolerance of 1e-3 keeps a whole-DAC record under 4 s of CPU a
* nanosecond. The settled levels are read as 1.5 ns means, and the repeated
* codes of the function bench show any spread that this tolerance leaves.
* KLU factors the 24,000 equations about three times faster than SPARSE,
* and SPARSE's first Newton pass of the operating point at slow_cold does
* not end (doc/notes/whole_dac_run_time.md).
.option reltol=1e-3 klu

* Whole DAC on its supplies
* Supplies through their package and wiring resistance, reference sink with
* 100 Meg of output resistance, and the output load.
vavdd AVDDS 0 {vdd}
ravdd AVDDS AVDD 0.2
vavss AVSS 0 0
vvdd VDDS 0 {vdd_logic}
rvdd VDDS VDD 0.2
vvss VSS 0 0
iref IREF AVSS 20u
rref IREF AVSS 100meg

xdut CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 TEST_EN TEST_CLK TEST_BUSY
+ IREF IOUTP IOUTN VDD VSS AVDD AVSS idac_top

.include $ROOT/benches/include/load.sp
.include $ROOT/benches/include/start.sp
