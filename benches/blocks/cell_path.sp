Cell path transient bench

* supplies
vavdd avdd 0 {vdd}
vvdd vddl 0 {vdd_logic}

* bias and low rail as built, IREF from the bench
iref iref 0 20u
xcpin iref 0 cparasitic c=1p
xbias iref vbp vbc vbuf vka vlob avdd 0 bias_gen
vslow avdd avdd_low 0
xlow vlob vlo avdd_low 0 low_rail

* gate lines of the other 35 cells, 0.33 pF of gate and wire each
xgvbp vbp avdd cap_cmim w=88u l=88u
xgvbc vbc avdd cap_cmim w=20u l=20u

* clock, 100 MHz, through the clock buffer and tree of idac_core
* The tree returns to AVSS as built, so CLKA, CLKAB, T and TB swing from 0 to AVDD.
vclk clk_src 0 pulse(0 {vdd_logic} 0.5n 100p 100p 4.9n 10n)
rclk clk_src clk_drv 200
xclkbuf clk clk_drv vddl 0 sg13g2_buf_4
xcs clk vddl 0 clk_ls clk_lsb avdd 0 clock_shifter
xtree clk_ls clk_lsb clka clkab t tb avdd 0 0 clock_tree

* clock and toggle wire, 10 fF for each of the 36 cells
xwa clka 0 cap_cmim w=15.4u l=15.4u
xwab clkab 0 cap_cmim w=15.4u l=15.4u
xwt t 0 cap_cmim w=15.4u l=15.4u
xwtb tb 0 cap_cmim w=15.4u l=15.4u

* enable, launched 1 ns after the rising clock edge
* The cell switches at the first two updates and holds at the next two, so each
* polarity of the toggle pair meets a switch and a hold.
ven en_src 0 pwl(0 0 11.5n 0 11.6n {vdd_logic} 21.5n {vdd_logic} 21.6n 0)
ren en_src en_drv 200
xenbuf en en_drv vddl 0 sg13g2_buf_1

* cell under test, VLO sensed at the latch and the driver
xls en vddl 0 d db avdd 0 level_shifter
vslat vlo vlo_lat 0
xlat d db clka clkab q qb avdd vlo_lat cell_latch
vsdrv vlo vlo_drv 0
xdrv q qb t tb gp gn avdd vlo_drv cell_driver
xwgp gp 0 cap_cmim w=2.5u l=2.5u
xwgn gn 0 cap_cmim w=2.5u l=2.5u
xsw src gp gn outp_cell outn_cell vbuf vka avdd cell_switch

* unary source, four quarters and the cascode
xq1 sd vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq2 sd vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq3 sd vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xq4 sd vbp avdd avdd sg13_hv_pmos w=12u l=3u ng=8
xcas src vbc sd avdd sg13_hv_pmos w=16u l=0.5u ng=4
xwsrc src 0 cap_cmim w=2.5u l=2.5u

* outputs, rppd 250 ohm and 1 pF each; the other 35 cells sit at full scale
vsp outp_cell outp 0
vsn outn_cell outn 0
xrp outp 0 0 rppd w=4u l=3.58u
xrn outn 0 0 rppd w=4u l=3.58u
xcp outp 0 cap_cmim w=25.7u l=25.7u
xcn outn 0 cap_cmim w=25.7u l=25.7u
irest avdd outp 1.982m
ikeep avdd outn 70u

* toggle inputs of the other 35 drivers, lumped by channel level
xltp1 avdd t avdd avdd sg13_hv_pmos w=17.5u l=0.4u ng=7
xltp2 vlo t vlo avdd sg13_hv_pmos w=17.5u l=0.4u ng=7
xltn1 vlo t vlo vlo sg13_hv_nmos w=17.5u l=0.45u ng=7
xltn2 avdd t avdd vlo sg13_hv_nmos w=17.5u l=0.45u ng=7
xltbp1 avdd tb avdd avdd sg13_hv_pmos w=17.5u l=0.4u ng=7
xltbp2 vlo tb vlo avdd sg13_hv_pmos w=17.5u l=0.4u ng=7
xltbn1 vlo tb vlo vlo sg13_hv_nmos w=17.5u l=0.45u ng=7
xltbn2 avdd tb avdd vlo sg13_hv_nmos w=17.5u l=0.45u ng=7

* clock inputs of the other 35 latches, held
xlat0 avdd 0 clka clkab lq0 lqb0 avdd vlo cell_latch
xlat1 avdd 0 clka clkab lq1 lqb1 avdd vlo cell_latch
xlat2 avdd 0 clka clkab lq2 lqb2 avdd vlo cell_latch
xlat3 avdd 0 clka clkab lq3 lqb3 avdd vlo cell_latch
xlat4 avdd 0 clka clkab lq4 lqb4 avdd vlo cell_latch
xlat5 avdd 0 clka clkab lq5 lqb5 avdd vlo cell_latch
xlat6 avdd 0 clka clkab lq6 lqb6 avdd vlo cell_latch
xlat7 avdd 0 clka clkab lq7 lqb7 avdd vlo cell_latch
xlat8 avdd 0 clka clkab lq8 lqb8 avdd vlo cell_latch
xlat9 avdd 0 clka clkab lq9 lqb9 avdd vlo cell_latch
xlat10 avdd 0 clka clkab lq10 lqb10 avdd vlo cell_latch
xlat11 avdd 0 clka clkab lq11 lqb11 avdd vlo cell_latch
xlat12 avdd 0 clka clkab lq12 lqb12 avdd vlo cell_latch
xlat13 avdd 0 clka clkab lq13 lqb13 avdd vlo cell_latch
xlat14 avdd 0 clka clkab lq14 lqb14 avdd vlo cell_latch
xlat15 avdd 0 clka clkab lq15 lqb15 avdd vlo cell_latch
xlat16 avdd 0 clka clkab lq16 lqb16 avdd vlo cell_latch
xlat17 avdd 0 clka clkab lq17 lqb17 avdd vlo cell_latch
xlat18 avdd 0 clka clkab lq18 lqb18 avdd vlo cell_latch
xlat19 avdd 0 clka clkab lq19 lqb19 avdd vlo cell_latch
xlat20 avdd 0 clka clkab lq20 lqb20 avdd vlo cell_latch
xlat21 avdd 0 clka clkab lq21 lqb21 avdd vlo cell_latch
xlat22 avdd 0 clka clkab lq22 lqb22 avdd vlo cell_latch
xlat23 avdd 0 clka clkab lq23 lqb23 avdd vlo cell_latch
xlat24 avdd 0 clka clkab lq24 lqb24 avdd vlo cell_latch
xlat25 avdd 0 clka clkab lq25 lqb25 avdd vlo cell_latch
xlat26 avdd 0 clka clkab lq26 lqb26 avdd vlo cell_latch
xlat27 avdd 0 clka clkab lq27 lqb27 avdd vlo cell_latch
xlat28 avdd 0 clka clkab lq28 lqb28 avdd vlo cell_latch
xlat29 avdd 0 clka clkab lq29 lqb29 avdd vlo cell_latch
xlat30 avdd 0 clka clkab lq30 lqb30 avdd vlo cell_latch
xlat31 avdd 0 clka clkab lq31 lqb31 avdd vlo cell_latch
xlat32 avdd 0 clka clkab lq32 lqb32 avdd vlo cell_latch
xlat33 avdd 0 clka clkab lq33 lqb33 avdd vlo cell_latch
xlat34 avdd 0 clka clkab lq34 lqb34 avdd vlo cell_latch

* start states
.ic v(q)={vdd-2.3} v(qb)={vdd} v(d)=0 v(db)={vdd} v(xls.a)={vdd} v(xls.b)=0
.ic v(t)=0 v(tb)={vdd} v(xtree.s)={vdd} v(xtree.sb)=0
.ic v(xtree.m)={vdd} v(xtree.mb)=0
.ic v(gp)={vdd} v(gn)={vdd-2.3}
.ic v(lq0)={vdd} v(lqb0)={vdd-2.3}
.ic v(lq1)={vdd} v(lqb1)={vdd-2.3}
.ic v(lq2)={vdd} v(lqb2)={vdd-2.3}
.ic v(lq3)={vdd} v(lqb3)={vdd-2.3}
.ic v(lq4)={vdd} v(lqb4)={vdd-2.3}
.ic v(lq5)={vdd} v(lqb5)={vdd-2.3}
.ic v(lq6)={vdd} v(lqb6)={vdd-2.3}
.ic v(lq7)={vdd} v(lqb7)={vdd-2.3}
.ic v(lq8)={vdd} v(lqb8)={vdd-2.3}
.ic v(lq9)={vdd} v(lqb9)={vdd-2.3}
.ic v(lq10)={vdd} v(lqb10)={vdd-2.3}
.ic v(lq11)={vdd} v(lqb11)={vdd-2.3}
.ic v(lq12)={vdd} v(lqb12)={vdd-2.3}
.ic v(lq13)={vdd} v(lqb13)={vdd-2.3}
.ic v(lq14)={vdd} v(lqb14)={vdd-2.3}
.ic v(lq15)={vdd} v(lqb15)={vdd-2.3}
.ic v(lq16)={vdd} v(lqb16)={vdd-2.3}
.ic v(lq17)={vdd} v(lqb17)={vdd-2.3}
.ic v(lq18)={vdd} v(lqb18)={vdd-2.3}
.ic v(lq19)={vdd} v(lqb19)={vdd-2.3}
.ic v(lq20)={vdd} v(lqb20)={vdd-2.3}
.ic v(lq21)={vdd} v(lqb21)={vdd-2.3}
.ic v(lq22)={vdd} v(lqb22)={vdd-2.3}
.ic v(lq23)={vdd} v(lqb23)={vdd-2.3}
.ic v(lq24)={vdd} v(lqb24)={vdd-2.3}
.ic v(lq25)={vdd} v(lqb25)={vdd-2.3}
.ic v(lq26)={vdd} v(lqb26)={vdd-2.3}
.ic v(lq27)={vdd} v(lqb27)={vdd-2.3}
.ic v(lq28)={vdd} v(lqb28)={vdd-2.3}
.ic v(lq29)={vdd} v(lqb29)={vdd-2.3}
.ic v(lq30)={vdd} v(lqb30)={vdd-2.3}
.ic v(lq31)={vdd} v(lqb31)={vdd-2.3}
.ic v(lq32)={vdd} v(lqb32)={vdd-2.3}
.ic v(lq33)={vdd} v(lqb33)={vdd-2.3}
.ic v(lq34)={vdd} v(lqb34)={vdd-2.3}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(avdd) v(vddl) v(vlo) v(vlo_drv) v(en) v(d) v(db) v(clk) v(clka) v(clkab) v(t) v(q)
save v(gp) v(gn) v(src) v(sd) v(xsw.np) v(xsw.nn) v(outp) v(qb)
save i(vsp) i(vsn) i(vslat) i(vsdrv) i(vslow)
save @n.xsw.xmsp.nsg13_hv_pmos[vdss] @n.xcas.nsg13_hv_pmos[vdss] @n.xq1.nsg13_hv_pmos[vdss]
save @n.xq1.nsg13_hv_pmos[vds]
tran 20p 52n

* a missed measure keeps the sentinel, and the run stops
define missed(x) (x < -1e20)
define larger(a, b) ((a > b) * a + (a <= b) * b)
define smaller(a, b) ((a < b) * a + (a >= b) * b)

let half_logic = v(vddl)[0] / 2
let half_avdd = v(avdd)[0] / 2
let half_latch = (v(avdd)[0] + v(vlo)[0]) / 2

* shifter, IN to OUT and OUTB at both edges
let in_rise = -1e30
let in_fall = -1e30
let d_rise = -1e30
let d_fall = -1e30
let db_rise = -1e30
let db_fall = -1e30
meas tran in_rise when v(en)=half_logic rise=1 > /dev/null
meas tran in_fall when v(en)=half_logic fall=1 > /dev/null
meas tran d_rise when v(d)=half_avdd rise=1 > /dev/null
meas tran d_fall when v(d)=half_avdd fall=1 > /dev/null
meas tran db_rise when v(db)=half_avdd rise=1 > /dev/null
meas tran db_fall when v(db)=half_avdd fall=1 > /dev/null
if missed(in_rise) | missed(in_fall) | missed(d_rise) | missed(d_fall) | missed(db_rise) | missed(db_fall)
  echo "ERROR: shifter edge missing"
  quit 1
end
let shifter_delay = larger(larger(d_rise - in_rise, db_fall - in_rise), larger(d_fall - in_fall, db_rise - in_fall))
let shifter_delay_ns = shifter_delay * 1e9
echo "shifter_delay_ns = $&shifter_delay_ns"

* clock path, CLK to CLKA at both edges of the two switching cycles
let clk_rise = -1e30
let clk_fall1 = -1e30
let clk_fall2 = -1e30
let clka_rise = -1e30
let clka_fall1 = -1e30
let clka_fall2 = -1e30
meas tran clk_rise when v(clk)=half_logic rise=2 > /dev/null
meas tran clk_fall1 when v(clk)=half_logic fall=2 > /dev/null
meas tran clk_fall2 when v(clk)=half_logic fall=3 > /dev/null
meas tran clka_rise when v(clka)=half_avdd rise=2 > /dev/null
meas tran clka_fall1 when v(clka)=half_avdd fall=2 > /dev/null
meas tran clka_fall2 when v(clka)=half_avdd fall=3 > /dev/null
if missed(clk_rise) | missed(clk_fall1) | missed(clk_fall2) | missed(clka_rise) | missed(clka_fall1) | missed(clka_fall2)
  echo "ERROR: clock edge missing"
  quit 1
end
let clk_delay = larger(clka_rise - clk_rise, larger(clka_fall1 - clk_fall1, clka_fall2 - clk_fall2))
let clk_to_clka_ns = clk_delay * 1e9
echo "clk_to_clka_ns = $&clk_to_clka_ns"

* latch and driver, CLKA falling to the crossing of GP and GN
let cross1 = -1e30
let cross2 = -1e30
let t1 = clka_fall1
let t2 = clka_fall2
let t1_end = t1 + 4n
let t2_end = t2 + 4n
meas tran cross1 when v(gp)=v(gn) from=t1 to=t1_end > /dev/null
meas tran cross2 when v(gp)=v(gn) from=t2 to=t2_end > /dev/null
if missed(cross1) | missed(cross2)
  echo "ERROR: gate crossing missing"
  quit 1
end
let latch_driver_delay_ns = larger(cross1 - t1, cross2 - t2) * 1e9
echo "latch_driver_delay_ns = $&latch_driver_delay_ns"

* crossing level above the local VLO
let gate1 = -1e30
let gate2 = -1e30
let lo1 = -1e30
let lo2 = -1e30
meas tran gate1 find v(gp) at=cross1 > /dev/null
meas tran gate2 find v(gp) at=cross2 > /dev/null
meas tran lo1 find v(vlo_drv) at=cross1 > /dev/null
meas tran lo2 find v(vlo_drv) at=cross2 > /dev/null
if missed(gate1) | missed(gate2) | missed(lo1) | missed(lo2)
  echo "ERROR: crossing level missing"
  quit 1
end
let crossing_above_vlo_v = larger(gate1 - lo1, gate2 - lo2)
echo "crossing_above_vlo_v = $&crossing_above_vlo_v"

* toggle pair against the latch output at both switching updates
let t_q1 = -1e30
let t_t1 = -1e30
let t_q2 = -1e30
let t_t2 = -1e30
let t1_from = t1 - 1n
let t2_from = t2 - 1n
meas tran t_q1 when v(q)=half_latch rise=1 from=t1_from > /dev/null
meas tran t_t1 when v(t)=half_avdd cross=1 from=t1_from > /dev/null
meas tran t_q2 when v(q)=half_latch fall=1 from=t2_from > /dev/null
meas tran t_t2 when v(t)=half_avdd cross=1 from=t2_from > /dev/null
if missed(t_q1) | missed(t_t1) | missed(t_q2) | missed(t_t2)
  echo "ERROR: toggle or latch edge missing"
  quit 1
end
let toggle_skew_ps = larger(abs(t_t1 - t_q1), abs(t_t2 - t_q2)) * 1e12
echo "toggle_skew_ps = $&toggle_skew_ps"

* settling of the differential cell current, to 1 % of 64 uA
let idiff = i(vsp) - i(vsn)
let band = 0.64u
let settle = 0
let update = 1
while update <= 2
  if update = 1
    let tk = t1
  else
    let tk = t2
  end
  let before_from = tk - 1n
  let after_from = tk + 8.5n
  let after_to = tk + 9.5n
  let initial = -1e30
  let final = -1e30
  meas tran initial avg idiff from=before_from to=tk > /dev/null
  meas tran final avg idiff from=after_from to=after_to > /dev/null
  if missed(initial) | missed(final)
    echo "ERROR: settling levels missing"
    quit 1
  end
  let depart = abs(idiff - initial)
  let arrive = abs(idiff - final)
  let t_start = -1e30
  let t_settled = -1e30
  meas tran t_start when depart=band cross=1 from=tk > /dev/null
  meas tran t_settled when arrive=band cross=last from=tk to=after_to > /dev/null
  if missed(t_start) | missed(t_settled)
    echo "ERROR: settling edge missing"
    quit 1
  end
  let step_ua = abs(final - initial) * 1e6
  if step_ua < 100
    echo "ERROR: the cell did not switch, step $&step_ua uA"
    quit 1
  end
  let settle = larger(settle, t_settled - t_start)
  let update = update + 1
end
let settle_ns = settle * 1e9
echo "settle_ns = $&settle_ns"
echo "step_ua = $&step_ua"

* headroom at full-scale output, cell steered to OUTP
let t_fs = t1 + 9n
let v_src = -1e30
let v_np = -1e30
let v_sd = -1e30
let sat_sw = -1e30
let sat_cas = -1e30
let v_outp = -1e30
meas tran v_src find v(src) at=t_fs > /dev/null
meas tran v_np find v(xsw.np) at=t_fs > /dev/null
meas tran v_sd find v(sd) at=t_fs > /dev/null
meas tran v_outp find v(outp) at=t_fs > /dev/null
meas tran sat_sw find @n.xsw.xmsp.nsg13_hv_pmos[vdss] at=t_fs > /dev/null
meas tran sat_cas find @n.xcas.nsg13_hv_pmos[vdss] at=t_fs > /dev/null
if missed(v_src) | missed(v_np) | missed(v_sd) | missed(sat_sw) | missed(sat_cas) | missed(v_outp)
  echo "ERROR: headroom point missing"
  quit 1
end
let src_vds = -1e30
let sat_src = -1e30
meas tran src_vds find @n.xq1.nsg13_hv_pmos[vds] at=t_fs > /dev/null
meas tran sat_src find @n.xq1.nsg13_hv_pmos[vdss] at=t_fs > /dev/null
if missed(src_vds) | missed(sat_src)
  echo "ERROR: source operating point missing"
  quit 1
end
let src_vds_v = abs(src_vds)
let source_margin_v = src_vds_v - abs(sat_src)
echo "src_vds_v = $&src_vds_v"
echo "source_margin_v = $&source_margin_v"
let margin_sw = v_src - v_np - abs(sat_sw)
let margin_cas = v_sd - v_src - abs(sat_cas)
let src_margin_v = smaller(margin_sw, margin_cas)
let avdd_minus_src_v = v(avdd)[0] - v_src
echo "src_margin_v = $&src_margin_v"
echo "switch_margin_v = $&margin_sw"
echo "cascode_margin_v = $&margin_cas"
echo "avdd_minus_src_v = $&avdd_minus_src_v"
echo "outp_full_scale_v = $&v_outp"

* common node through both switching updates, against the cascode margin
let cas_margin = v(sd) - v(src) - abs(@n.xcas.nsg13_hv_pmos[vdss])
let rise = 0
let dip = 0
let cas_worst = 1e30
let update = 1
while update <= 2
  if update = 1
    let tk = t1
  else
    let tk = t2
  end
  let before_from = tk - 1n
  let after_to = tk + 3n
  let src_base = -1e30
  let src_peak = -1e30
  let src_dip = -1e30
  let cas_min = -1e30
  meas tran src_base avg v(src) from=before_from to=tk > /dev/null
  meas tran src_peak max v(src) from=tk to=after_to > /dev/null
  meas tran src_dip min v(src) from=tk to=after_to > /dev/null
  meas tran cas_min min cas_margin from=tk to=after_to > /dev/null
  if missed(src_base) | missed(src_peak) | missed(src_dip) | missed(cas_min)
    echo "ERROR: common node excursion missing"
    quit 1
  end
  let rise = larger(rise, src_peak - src_base)
  let dip = larger(dip, src_base - src_dip)
  let cas_worst = smaller(cas_worst, cas_min)
  let update = update + 1
end

* A rise of SRC takes from the cascode margin, while the dip with both switches on does not.
let src_rise_mv = rise * 1e3
let src_dip_mv = dip * 1e3
let cascode_margin_switching_v = cas_worst
echo "src_rise_mv = $&src_rise_mv"
echo "src_dip_mv = $&src_dip_mv"
echo "cascode_margin_switching_v = $&cascode_margin_switching_v"

* latch outputs against AVDD and VLO
* A latch output left floating while CLKA and CLKAB change is pushed past
* AVDD or VLO by the clock edges, so both excursions are printed.
let latch_over_avdd_mv = max(vecmax(v(q) - v(avdd)), vecmax(v(qb) - v(avdd))) * 1e3
let latch_under_vlo_mv = max(vecmax(v(vlo) - v(q)), vecmax(v(vlo) - v(qb))) * 1e3
echo "latch_over_avdd_mv = $&latch_over_avdd_mv"
echo "latch_under_vlo_mv = $&latch_under_vlo_mv"

* charge drawn from VLO by latch and driver, transparent half period of each update
let q_switch = 0
let q_hold = 0
let q_latch_switch = 0
let q_latch_hold = 0
let update = 1
while update <= 4
  let fall_no = update + 1
  let tk = -1e30
  meas tran tk when v(clka)=half_avdd fall=fall_no > /dev/null
  if missed(tk)
    echo "ERROR: update edge missing"
    quit 1
  end
  let w_from = tk - 0.5n
  let w_to = tk + 4.5n
  let charge = -1e30
  let charge_latch = -1e30
  meas tran charge integ i(vsdrv) from=w_from to=w_to > /dev/null
  meas tran charge_latch integ i(vslat) from=w_from to=w_to > /dev/null
  if missed(charge) | missed(charge_latch)
    echo "ERROR: VLO charge missing"
    quit 1
  end
  if update = 1 | update = 2
    let q_switch = q_switch + charge / 2
    let q_latch_switch = q_latch_switch + charge_latch / 2
  else
    let q_hold = q_hold + charge / 2
    let q_latch_hold = q_latch_hold + charge_latch / 2
  end
  let update = update + 1
end
let driver_charge_switch_fc = q_switch * 1e15
let driver_charge_hold_fc = q_hold * 1e15
let latch_charge_switch_fc = q_latch_switch * 1e15
let latch_charge_hold_fc = q_latch_hold * 1e15
let vlo_charge_switch_fc = driver_charge_switch_fc + latch_charge_switch_fc
let vlo_charge_hold_fc = driver_charge_hold_fc + latch_charge_hold_fc
let driver_charge_mismatch_pct = abs(q_switch / q_hold - 1) * 100
let vlo_charge_mismatch_pct = abs((q_switch + q_latch_switch) / (q_hold + q_latch_hold) - 1) * 100
echo "driver_charge_switch_fc = $&driver_charge_switch_fc"
echo "driver_charge_hold_fc = $&driver_charge_hold_fc"
echo "driver_charge_mismatch_pct = $&driver_charge_mismatch_pct"
echo "latch_charge_switch_fc = $&latch_charge_switch_fc"
echo "latch_charge_hold_fc = $&latch_charge_hold_fc"
echo "vlo_charge_switch_fc = $&vlo_charge_switch_fc"
echo "vlo_charge_hold_fc = $&vlo_charge_hold_fc"
echo "vlo_charge_mismatch_pct = $&vlo_charge_mismatch_pct"

* window of the two switching periods
let t_from = -1e30
let t_to = -1e30
meas tran t_from when v(clka)=half_avdd fall=2 > /dev/null
meas tran t_to when v(clka)=half_avdd fall=4 > /dev/null
if missed(t_from) | missed(t_to)
  echo "ERROR: switching window missing"
  quit 1
end

* low rail level and power from AVDD
let vlo_v = -1e30
let i_low = -1e30
meas tran vlo_v avg v(vlo) from=t_from to=t_to > /dev/null
meas tran i_low avg i(vslow) from=t_from to=t_to > /dev/null
if missed(vlo_v) | missed(i_low)
  echo "ERROR: low rail point missing"
  quit 1
end
let low_rail_power_mw = i_low * v(avdd)[0] * 1e3
echo "vlo_v = $&vlo_v"
echo "low_rail_power_mw = $&low_rail_power_mw"
.endc
.end
