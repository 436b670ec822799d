* function: settled codes, major carries and walking ones at 100 MS/s, whole DAC

.include $ROOT/spice/idac_top.sp
.include $ROOT/build/benches/stim_function.sp
.include $ROOT/benches/include/whole.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ioutp) v(ioutn) v(xdut.xcore.clka) v(xdut.xcore.vlo) v(xdut.xcore.xanalog.xarray.vbp) v(avdds) v(avdd) v(vdds) i(vsensep) i(vsensen) i(vavdd) i(vvdd) v(xdut.xcore.xslice0.sp) v(xdut.xcore.xslice15.sp) v(xdut.xcore.xslice31.sp)
save v(xdut.xcore.xslice0.sn) v(xdut.xcore.xslice15.sn) v(xdut.xcore.xslice31.sn) v(xdut.xcore.clkab) v(clk) v(xdut.clkd)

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
let psupply = -v(avdds) * i(vavdd) - v(vdds) * i(vvdd)
let sp0 = v(xdut.xcore.xslice0.sp)
let sp15 = v(xdut.xcore.xslice15.sp)
let sp31 = v(xdut.xcore.xslice31.sp)
let sn0 = v(xdut.xcore.xslice0.sn)
let sn15 = v(xdut.xcore.xslice15.sn)
let sn31 = v(xdut.xcore.xslice31.sn)
let clkd = v(xdut.clkd)
let clkab = v(xdut.xcore.clkab)
wrdata function.txt vdiff clka clkab vlo vbp itot psupply sp0 sp15 sp31 sn0 sn15 sn31 avdd clk clkd
.endc
.end
