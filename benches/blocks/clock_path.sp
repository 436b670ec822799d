Clock path transient bench

* KLU factors this deck six times faster than SPARSE, with the same edges
.option klu

* supplies and VLO
vavdd avdd 0 {vdd}
vvdd vddl 0 {vdd_logic}

* bias and low rail as built, IREF from the bench
iref iref 0 20u
xcpin iref 0 cparasitic c=1p
xbias iref vbp vbc vbuf vka vlob avdd 0 bias_gen
xlow vlob vlo avdd 0 low_rail

* gate lines of the 36 cells, 0.33 pF of gate and wire each
xgvbp vbp avdd cap_cmim w=89u l=89u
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

* one cell whose enable toggles on every update
ven en_src 0 pulse(0 {vdd_logic} 11.5n 100p 100p 9.9n 20n)
ren en_src en_drv 200
xenbuf en en_drv vddl 0 sg13g2_buf_1
xls en vddl 0 d db avdd 0 level_shifter
xlat d db clka clkab q qb avdd vlo cell_latch
xdrv q qb t tb gp gn avdd vlo cell_driver
xwgp gp 0 cap_cmim w=2.5u l=2.5u
xwgn gn 0 cap_cmim w=2.5u l=2.5u
xgp avdd gp avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1
xgn avdd gn avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1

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
save v(avdd) v(vddl) v(vlo) v(clk) v(clk_ls) v(clk_lsb) v(clka) v(clkab) v(t) v(tb) v(q) v(qb)
tran 20p 42n

* a missed measure keeps the sentinel, and the run stops
define missed(x) (x < -1e20)
define larger(a, b) ((a > b) * a + (a <= b) * b)

let half_logic = v(vddl)[0] / 2
let half_avdd = v(avdd)[0] / 2
let half_latch = (v(avdd)[0] + v(vlo)[0]) / 2

* CLK to CLKA and the skew of CLKAB, both edges of three cycles
let clk_delay = 0
let shifter_delay = 0
let pair_skew = 0
let edge = 2
while edge <= 4
  let t_clk_r = -1e30
  let t_clk_f = -1e30
  let t_a_r = -1e30
  let t_a_f = -1e30
  let t_ab_r = -1e30
  let t_ab_f = -1e30
  let t_ls_r = -1e30
  let t_ls_f = -1e30
  meas tran t_clk_r when v(clk)=half_logic rise=edge > /dev/null
  meas tran t_clk_f when v(clk)=half_logic fall=edge > /dev/null
  meas tran t_a_r when v(clka)=half_avdd rise=edge > /dev/null
  meas tran t_a_f when v(clka)=half_avdd fall=edge > /dev/null
  meas tran t_ab_f when v(clkab)=half_avdd fall=edge > /dev/null
  meas tran t_ab_r when v(clkab)=half_avdd rise=edge > /dev/null
  meas tran t_ls_r when v(clk_ls)=half_avdd rise=edge > /dev/null
  meas tran t_ls_f when v(clk_ls)=half_avdd fall=edge > /dev/null
  if missed(t_clk_r) | missed(t_clk_f) | missed(t_a_r) | missed(t_a_f) | missed(t_ab_r) | missed(t_ab_f) | missed(t_ls_r) | missed(t_ls_f)
    echo "ERROR: clock edge missing"
    quit 1
  end
  let clk_delay = larger(clk_delay, larger(t_a_r - t_clk_r, t_a_f - t_clk_f))
  let shifter_delay = larger(shifter_delay, larger(t_ls_r - t_clk_r, t_ls_f - t_clk_f))
  let pair_skew = larger(pair_skew, larger(abs(t_ab_f - t_a_r), abs(t_ab_r - t_a_f)))
  let edge = edge + 1
end
let clk_to_clka_ns = clk_delay * 1e9
let clock_shifter_delay_ns = shifter_delay * 1e9
let clka_pair_skew_ps = pair_skew * 1e12
echo "clk_to_clka_ns = $&clk_to_clka_ns"
echo "clock_shifter_delay_ns = $&clock_shifter_delay_ns"
echo "clka_pair_skew_ps = $&clka_pair_skew_ps"

* toggle pair against the output of a switching latch
let toggle_skew = 0
let update = 1
while update <= 2
  let t_q = -1e30
  let t_t = -1e30
  meas tran t_q when v(q)=half_latch cross=update > /dev/null
  let from_t = t_q - 1n
  meas tran t_t when v(t)=half_avdd cross=1 from=from_t > /dev/null
  if missed(t_q) | missed(t_t)
    echo "ERROR: toggle or latch edge missing"
    quit 1
  end
  let toggle_skew = larger(toggle_skew, abs(t_t - t_q))
  let update = update + 1
end
let toggle_skew_ps = toggle_skew * 1e12
echo "toggle_skew_ps = $&toggle_skew_ps"
.endc
.end
