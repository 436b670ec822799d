bias_gen operating point with one unary cell
.option gmin=1e-15

* supplies and reference
vavdd avdd 0 {vdd}
vavss avss 0 0
vsbias avdd avddb 0
iref iref avss 20u
xcpin iref avss cparasitic c=1p
xbias iref vbp vbc vbuf vka vlob avddb avss bias_gen

* one unary cell, cascode drain held at the switches' common node
xq0 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq1 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq2 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq3 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xc0 out vbc ns avdd sg13_hv_pmos w=16u l=0.5u ng=4
vout out avss {vdd-1.0}

.control
op

* replica current against IREF
let replica_ua = @n.xbias.xmr1.nsg13_hv_pmos[ids]*1e6
let replica_error_pct = abs(replica_ua/20 - 1)*100

* unit cell at full current
let cell_ua = i(vout)*1e6
let cell_error_pct = abs(cell_ua/64 - 1)*100
let src_vds_v = @n.xq0.nsg13_hv_pmos[vds]
let src_margin_v = src_vds_v - @n.xq0.nsg13_hv_pmos[vdss]
let cas_vds_v = @n.xc0.nsg13_hv_pmos[vds]
let cas_margin_v = cas_vds_v - @n.xc0.nsg13_hv_pmos[vdss]

* VLOB replica node T against the cell's source drain
let t_margin_v = v(ns) - v(xbias.t) - @n.xc0.nsg13_hv_pmos[vdss]
let t_below_v = v(avdd) - v(xbias.t)

* power drawn from AVDD, replica included
let bias_power_mw = i(vsbias)*v(avdd)*1e3

echo "replica_error_pct = $&replica_error_pct"
echo "replica_ua = $&replica_ua"
echo "cell_ua = $&cell_ua"
echo "cell_error_pct = $&cell_error_pct"
echo "src_vds_v = $&src_vds_v"
echo "src_margin_v = $&src_margin_v"
echo "cas_vds_v = $&cas_vds_v"
echo "cas_margin_v = $&cas_margin_v"
echo "t_margin_v = $&t_margin_v"
echo "t_below_v = $&t_below_v"
echo "bias_power_mw = $&bias_power_mw"
echo "vbp_v = $&v(vbp)"
echo "vbc_v = $&v(vbc)"
echo "vbuf_v = $&v(vbuf)"
echo "vka_v = $&v(vka)"
echo "vlob_v = $&v(vlob)"
echo "iref_node_v = $&v(iref)"
.endc
.end
