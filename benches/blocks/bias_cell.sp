bias_gen unary cell current
.option gmin=1e-15

* supplies and reference
vavdd avdd 0 {vdd}
vavss avss 0 0
iref iref avss 20u
xbias iref vbp vbc vbuf vka vlob avdd avss bias_gen

* one unary cell, drain held at the switches' common node
xq0 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq1 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq2 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq3 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xc0 out vbc ns avdd sg13_hv_pmos w=8u l=0.5u ng=2
vout out avss {vdd-1.0}

.control
op
let cell_ua = i(vout)*1e6
let err = abs(cell_ua/64 - 1)*100
let avdd_v = v(avdd)
let src_margin = @n.xq0.nsg13_hv_pmos[vds] - @n.xq0.nsg13_hv_pmos[vdss]
let cas_vdss = @n.xc0.nsg13_hv_pmos[vdss]
let cas_margin = @n.xc0.nsg13_hv_pmos[vds] - cas_vdss
let t_margin = v(ns) - v(xbias.t) - cas_vdss
let t_below = avdd_v - v(xbias.t)
let power_uw = (-i(vavdd)*1e6 - cell_ua)*avdd_v
print cell_ua err src_margin cas_margin t_margin t_below power_uw
print v(vbp) v(vbc) v(vbuf) v(vka) v(vlob) v(iref) v(ns) v(xbias.t) v(xbias.tx) v(xbias.vlor)
let imd = @n.xbias.xmd.nsg13_hv_nmos[ids]*1e6
let impc = @n.xbias.xmpc.nsg13_hv_pmos[ids]*1e6
let imr = @n.xbias.xmr1.nsg13_hv_pmos[ids]*1e6
let im2 = @n.xbias.xm2.nsg13_hv_nmos[ids]*1e6
let imx = @n.xbias.xmx.nsg13_hv_pmos[ids]*1e6
let imsw = @n.xbias.xmsw.nsg13_hv_pmos[ids]*1e6
let imq = @n.xbias.xmq.nsg13_hv_pmos[ids]*1e6
print imd impc imr im2 imx imsw imq
.endc
.end
