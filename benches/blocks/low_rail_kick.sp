low_rail kick from the switch drivers and latches

* supplies and reference
vavdd avdd 0 {vdd}
vavss avss 0 0
iref iref avss 20u
xcpin iref avss cparasitic c=1p
xbias iref vbp vbc vbuf vka vlob avdd avss bias_gen
vslow avdd avdd_low 0
xlow vlob vlo avdd_low avss low_rail

* DC probe of the rail conductance, zero in the transient
itest avss vlo 0

* one unary cell steered to OUTP, its switch gate on VLO
xq0 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq1 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq2 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq3 ns vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xc0 src vbc ns avdd sg13_hv_pmos w=16u l=0.5u ng=4
xwsrc src avss cap_cmim w=2.5u l=2.5u
xsw src vlo avdd outpc outn vbuf vka avdd cell_switch
vmp outpc outp 0
xrp outp avss avss rppd w=10u l=9.6u
xrn outn avss avss rppd w=10u l=9.6u
xcp outp avss cap_cmim w=25.7u l=25.7u
xcn outn avss cap_cmim w=25.7u l=25.7u

* load of one update, from 100 ns on: 36 latches and drivers fall at the update
* edge (about 5.6 pC at tt); the clock tree returns to AVSS and adds nothing here
vina ina 0 pulse(0 {vdd} 100n 0.2n 0.2n 9.8n 20n)
vinb inb 0 pulse({vdd} 0 100n 0.2n 0.2n 9.8n 20n)
vql vlo vlo_load 0
xpa ga ina avdd avdd sg13_hv_pmos w=100u l=0.45u ng=10
xna ga ina vlo_load avss sg13_hv_nmos w=100u l=0.45u ng=10
xpb gb inb avdd avdd sg13_hv_pmos w=100u l=0.45u ng=10
xnb gb inb vlo_load avss sg13_hv_nmos w=100u l=0.45u ng=10
xca ga avss cap_cmim w=38.7u l=38.7u
xcb gb avss cap_cmim w=38.7u l=38.7u

.control
set num_threads=1
save v(vlo) v(avdd) v(avss) v(src) v(ga) v(gb) v(vlob) v(xlow.fd) v(xlow.cg) v(xbias.vlor) i(vmp) i(vslow) i(vql)
* The cell error is read at one instant, and a 20 ps step moved it by 7 %.
tran 20p 420n 0 10p

* a missed measure keeps the sentinel, and the run stops
define missed(x) (x < -1e20)

* idle rail before the first update, active rail over the last period
let vlo_idle = -1e30
let vlo_active = -1e30
let vlo_max = -1e30
let vlo_min = -1e30
let i_low = -1e30
meas tran vlo_idle avg v(vlo) from=60n to=90n > /dev/null
meas tran vlo_active avg v(vlo) from=400n to=410n > /dev/null
meas tran vlo_max max v(vlo) from=400n to=410n > /dev/null
meas tran vlo_min min v(vlo) from=400n to=410n > /dev/null
meas tran i_low avg i(vslow) from=60n to=90n > /dev/null
if missed(vlo_idle) | missed(vlo_active) | missed(vlo_max) | missed(vlo_min) | missed(i_low)
  echo "ERROR: rail level missing"
  quit 1
end

* update edge, the falling load gate
let half = (v(avdd)[0] + vlo_active) / 2
let t_update = -1e30
meas tran t_update when v(ga)=half fall=1 from=399n > /dev/null
if missed(t_update)
  echo "ERROR: update edge missing"
  quit 1
end
let t_4ns = t_update + 4n
let t_end = t_update + 10n

* cell current 4 ns after the update against its mean over the period
let cell = i(vmp)
let cell_4ns = -1e30
let cell_mean = -1e30
let cell_idle = -1e30
meas tran cell_4ns find cell at=t_4ns > /dev/null
meas tran cell_mean avg cell from=t_update to=t_end > /dev/null
meas tran cell_idle avg cell from=60n to=90n > /dev/null
if missed(cell_4ns) | missed(cell_mean) | missed(cell_idle)
  echo "ERROR: cell current missing"
  quit 1
end

* every cell sees the same SRC swing, so a full-scale output carries 36 times the cell error
let cell_error_na = (cell_4ns - cell_mean) * 1e9
let output_error_lsb = abs(cell_4ns - cell_mean) * 36 / 2u
let vlo_kick_mv = (vlo_max - vlo_min) * 1e3
let vlo_shift_mv = (vlo_active - vlo_idle) * 1e3
let low_rail_power_mw = i_low * v(avdd)[0] * 1e3
let cell_ua = cell_idle * 1e6

* charge that the load returns into VLO at one update
let t_charge_from = t_update - 1n
let t_charge_to = t_update + 9n
let load_charge = -1e30
meas tran load_charge integ i(vql) from=t_charge_from to=t_charge_to > /dev/null
if missed(load_charge)
  echo "ERROR: load charge missing"
  quit 1
end
let load_charge_pc = -load_charge * 1e12

* worst terminal voltages of the thin-oxide devices over the whole record
let mf_vds = abs(v(vlo) - v(xlow.fd))
let mf_vgs = abs(v(vlo) - v(vlob))
let mf_vgd = abs(v(vlob) - v(xlow.fd))
let mc_vds = abs(v(xlow.fd) - v(avss))
let mc_vgs = abs(v(xlow.fd) - v(xlow.cg))
let mc_vgd = abs(v(xlow.cg) - v(avss))
let mfr_vds = abs(v(xbias.vlor) - v(vlob))
let mf_vds_max_v = vecmax(mf_vds)
let mf_vgs_max_v = vecmax(mf_vgs)
let mf_vgd_max_v = vecmax(mf_vgd)
let mc_vds_max_v = vecmax(mc_vds)
let mc_vgs_max_v = vecmax(mc_vgs)
let mc_vgd_max_v = vecmax(mc_vgd)

* the replica MFR in bias_gen is a diode, so its VGS is its VDS and its VGD is zero
let mfr_vds_max_v = vecmax(mfr_vds)
let lv_vds_max_v = max(max(mf_vds_max_v, mc_vds_max_v), mfr_vds_max_v)
let lv_vgs_max_v = max(max(mf_vgs_max_v, mc_vgs_max_v), mfr_vds_max_v)
let lv_vgd_max_v = max(mf_vgd_max_v, mc_vgd_max_v)

* least MF drain voltage over the last period, for its saturation
let mf_vds_min = -1e30
meas tran mf_vds_min min mf_vds from=400n to=410n > /dev/null
if missed(mf_vds_min)
  echo "ERROR: follower drain voltage missing"
  quit 1
end
let mf_vds_min_v = mf_vds_min

echo "vlo_idle_v = $&vlo_idle"
echo "vlo_active_v = $&vlo_active"
echo "vlo_shift_mv = $&vlo_shift_mv"
echo "vlo_kick_mv = $&vlo_kick_mv"
echo "load_charge_pc = $&load_charge_pc"
echo "cell_ua = $&cell_ua"
echo "cell_error_na = $&cell_error_na"
echo "output_error_lsb = $&output_error_lsb"
echo "low_rail_power_mw = $&low_rail_power_mw"
echo "mf_vds_max_v = $&mf_vds_max_v"
echo "mf_vgs_max_v = $&mf_vgs_max_v"
echo "mf_vgd_max_v = $&mf_vgd_max_v"
echo "mc_vds_max_v = $&mc_vds_max_v"
echo "mc_vgs_max_v = $&mc_vgs_max_v"
echo "mc_vgd_max_v = $&mc_vgd_max_v"
echo "mf_vds_min_v = $&mf_vds_min_v"
echo "mfr_vds_max_v = $&mfr_vds_max_v"
echo "lv_vds_max_v = $&lv_vds_max_v"
echo "lv_vgs_max_v = $&lv_vgs_max_v"
echo "lv_vgd_max_v = $&lv_vgd_max_v"

* conductance of the rail at idle, 100 uA pushed into VLO at DC
* Take it last, because each op leaves the transient plot behind.
op
set vlo_op = "$&v(vlo)"
alter itest = 100u
op
let rail_conductance_ms = 100u / (v(vlo) - $vlo_op) * 1e3
echo "rail_conductance_ms = $&rail_conductance_ms"
.endc
.end
