* sine_period: run time of one period of the full-scale sine, whole DAC
* The sine bench's circuit and stimulus, stopped after its eight lead-in
* samples (the first sample's code leaves the user's register at 105.6 ns)
* and run on for one period of the 13-cycle sine in 128 samples (98.46 ns).
* The deck writes the wall clock at both points; the post prints the
* difference as period_wall_s.

.include $ROOT/spice/idac_top.sp
.include $ROOT/build/benches/stim_sine.sp
.include $ROOT/benches/include/whole.sp

.control
save v(ioutp) v(ioutn)
shell 'date +%s.%N > period_clock.txt'
stop when time > 105.6n
tran 20p 204.1n 0 100p
shell 'date +%s.%N >> period_clock.txt'
delete all
resume
shell 'date +%s.%N >> period_clock.txt'
.endc
.end
