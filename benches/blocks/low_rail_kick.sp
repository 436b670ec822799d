low_rail kick from the switch drivers
.option method=gear reltol=1e-4

* supplies and reference
vavdd avdd 0 {vdd}
vavss avss 0 0
iref iref avss 20u
xbias iref vbp vbc vbuf vka vlob avdd avss bias_gen
xlow vlob vlo avdd avss low_rail

* one unary cell with its switch pair into the loads
xq0 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq1 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq2 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq3 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xc0 src vbc ns avdd sg13_hv_pmos w=8u l=0.5u ng=2
csrc src avss 20f
xsp outp vlo src src sg13_hv_pmos w=4u l=0.45u ng=1
xsn outn avdd src src sg13_hv_pmos w=4u l=0.45u ng=1
vmp outp outpm 0
xrp outpm avss avss rppd w=10u l=9.6u
xrn outn avss avss rppd w=10u l=9.6u

* the 36 falling gates of one update, dumped into VLO on every update
vina ina 0 pulse(0 {vdd} 100n 0.2n 0.2n 9.8n 20n)
vinb inb 0 pulse({vdd} 0 100n 0.2n 0.2n 9.8n 20n)
xra ina inad avss rppd w=2u l=1.5u
xrb inb inbd avss rppd w=2u l=1.5u
xpa ga inad avdd avdd sg13_hv_pmos w=20u l=0.45u ng=4
xna ga inad vlo avss sg13_hv_nmos w=10u l=0.45u ng=2
xpb gb inbd avdd avdd sg13_hv_pmos w=20u l=0.45u ng=4
xnb gb inbd vlo avss sg13_hv_nmos w=10u l=0.45u ng=2
xca ga avss cap_cmim w=19u l=19u
xcb gb avss cap_cmim w=19u l=19u

.control
tran 20p 420n
let srcb = v(avdd) - v(src)
let cellua = i(vmp)*1e6
meas tran vlo_idle avg v(vlo) from=60n to=90n
meas tran src_below_idle avg srcb from=60n to=90n
meas tran cell_idle avg cellua from=60n to=90n
meas tran vlo_active avg v(vlo) from=380n to=400n
meas tran src_below_active avg srcb from=380n to=400n
meas tran vlo_max max v(vlo) from=380n to=400n
meas tran vlo_min min v(vlo) from=380n to=400n
let dvlo = deriv(v(vlo))*1e-6
meas tran slope_4ns find dvlo at=384.3n
meas tran cell_4ns find cellua at=384.3n
meas tran cell_4ns_odd find cellua at=394.3n
let vlo_kick_mv = (vlo_max - vlo_min)*1000
let vlo_shift_mv = (vlo_active - vlo_idle)*1000
let vlo_slope_mv_per_ns = slope_4ns
let cell_error_lsb = (cell_4ns - cell_idle)/2
let fullscale_error_lsb = cell_error_lsb*1023/32
print vlo_idle vlo_active vlo_shift_mv vlo_kick_mv vlo_slope_mv_per_ns src_below_idle src_below_active cell_idle cell_4ns cell_4ns_odd cell_error_lsb fullscale_error_lsb
.endc
.end
