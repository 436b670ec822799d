* sine: full-scale sine, 13 cycles in 128 samples at 100 MS/s, whole DAC

.include $ROOT/spice/idac_top.sp
.include $ROOT/build/benches/stim_sine.sp
.include $ROOT/benches/include/whole.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ioutp) v(ioutn) v(xdut.xcore.clka) v(xdut.xcore.vlo) v(xdut.xcore.xanalog.xarray.vbp) v(avdds) v(avdd) v(vdds) i(vsensep) i(vsensen) i(vavdd) i(vvdd)

* Run and keep what the measurement reads
* XSPICE cuts trtol from 7 to 1 for the whole circuit once d_cosim is in it,
* which doubles the Newton iterations and moves no figure of the step bench
* (doc/notes/whole_dac_run_time.md), so the analog default is put back.
set xtrtol=7
tran 20p $&tstop 0 100p
rusage all
let vdiff = v(ioutp) - v(ioutn)
let clka = v(xdut.xcore.clka)
let vlo = v(xdut.xcore.vlo)
let vbp = v(xdut.xcore.xanalog.xarray.vbp)
let itot = i(vsensep) + i(vsensen)
let pavdd = -v(avdds) * i(vavdd)
let pvdd = -v(vdds) * i(vvdd)
let psupply = pavdd + pvdd
wrdata sine.txt vdiff clka vlo vbp itot psupply pavdd pvdd avdd
.endc
.end
