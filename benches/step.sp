* step: full-scale step from code 0 to 1023, whole DAC

.include $ROOT/spice/idac_top.sp
.include $ROOT/build/benches/stim_step.sp
.include $ROOT/benches/include/whole.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ioutp) v(ioutn) v(xdut.xcore.clka) v(xdut.xcore.vlo) v(xdut.xcore.xanalog.xarray.vbp) v(avdds) v(avdd) v(vdds) i(vsensep) i(vsensen) i(vavdd) i(vvdd)

* Run and keep what the measurement reads
tran 20p $&tstop 0 100p
let vdiff = v(ioutp) - v(ioutn)
let clka = v(xdut.xcore.clka)
let vlo = v(xdut.xcore.vlo)
let vbp = v(xdut.xcore.xanalog.xarray.vbp)
let itot = i(vsensep) + i(vsensen)
let psupply = -v(avdds) * i(vavdd) - v(vdds) * i(vvdd)
wrdata step.txt vdiff clka vlo vbp itot psupply avdd
.endc
.end
