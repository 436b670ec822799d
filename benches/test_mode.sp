* test_mode: the 37 steps of the test-mode sequencer, whole DAC

.include $ROOT/spice/idac_top.sp
.include $ROOT/build/benches/stim_test_mode.sp
.include $ROOT/benches/include/whole.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ioutp) v(ioutn) v(xdut.xcore.clka) v(xdut.xcore.vlo) v(xdut.xcore.xanalog.xarray.vbp) v(avdds) v(avdd) v(vdds) i(vsensep) i(vsensen) i(vavdd) i(vvdd)
save v(test_busy) v(test_en) v(test_clk)

* Run and keep what the measurement reads
* XSPICE cuts trtol from 7 to 1 once d_cosim is in the circuit, so the analog
* default is put back, as in the other whole-DAC decks.
set xtrtol=7
tran 20p $&tstop 0 100p
rusage all
let vdiff = v(ioutp) - v(ioutn)
let clka = v(xdut.xcore.clka)
let vlo = v(xdut.xcore.vlo)
let vbp = v(xdut.xcore.xanalog.xarray.vbp)
let itot = i(vsensep) + i(vsensen)
let psupply = -v(avdds) * i(vavdd) - v(vdds) * i(vvdd)
let busy = v(test_busy)
let test_en = v(test_en)
let test_clk = v(test_clk)
wrdata test_mode.txt vdiff clka vlo vbp itot psupply avdd busy test_en test_clk
.endc
.end
