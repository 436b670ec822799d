Level shifter delay and idle current

* supplies
vavdd avdd 0 {vdd}
vvdd vddl 0 {vdd_logic}
vvlo vlo 0 {vdd-2.3}

* enable from the logic, real edges through the source impedance
ven en_src 0 pulse(0 {vdd_logic} 2n 100p 100p 9.9n 20n)
ren en_src en 200
xbuf in en vddl 0 sg13g2_buf_1

* shifter, current sensed on AVDD
vsense avdd avdd_ls 0
xls in vddl 0 d db avdd_ls 0 level_shifter

* next stage, one cell latch held closed
vclka clka 0 {vdd}
vclkab clkab 0 {vdd-2.3}
xlat d db clka clkab q qb avdd vlo cell_latch
.ic v(q)={vdd-2.3} v(qb)={vdd} v(xls.a)={vdd} v(xls.b)=0 v(d)=0 v(db)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(in) v(d) v(db) i(vsense) v(vddl) v(avdd)
tran 5p 24n

* check one measure, stop the run when it is missing
define missed(x) (x < -1e20)
define larger(a, b) ((a > b) * a + (a <= b) * b)

* delay from IN at half VDD to each output at half AVDD
let half_in = v(vddl)[0] / 2
let half_out = v(avdd)[0] / 2
let out_rise = -1e30
let out_fall = -1e30
let outb_rise = -1e30
let outb_fall = -1e30
meas tran t_in_rise when v(in)=half_in rise=1 > /dev/null
meas tran t_in_fall when v(in)=half_in fall=1 > /dev/null
meas tran out_rise when v(d)=half_out rise=1 > /dev/null
meas tran out_fall when v(d)=half_out fall=1 > /dev/null
meas tran outb_fall when v(db)=half_out fall=1 > /dev/null
meas tran outb_rise when v(db)=half_out rise=1 > /dev/null
if missed(out_rise) | missed(out_fall) | missed(outb_rise) | missed(outb_fall)
  echo "ERROR: shifter output edge missing"
  quit 1
end
let delay_rise = larger(out_rise - t_in_rise, outb_fall - t_in_rise)
let delay_fall = larger(out_fall - t_in_fall, outb_rise - t_in_fall)
let delay = larger(delay_rise, delay_fall)
let delay_ns = delay * 1e9
echo "shifter_delay_ns = $&delay_ns"

* idle current from AVDD once both outputs have settled
let idle = -1e30
meas tran idle avg i(vsense) from=9n to=11n > /dev/null
if missed(idle)
  echo "ERROR: idle current missing"
  quit 1
end
let idle_na = abs(idle) * 1e9
echo "shifter_idle_na = $&idle_na"
.endc
.end
