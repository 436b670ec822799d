bias_gen start-up in both supply orders

* KLU factors the two arrays' extracted capacitance about twice as fast as SPARSE
.option klu

* analog supply, ramped from 0 in 1 us
vramp avddsrc 0 pwl(0 0 100n 0 1.1u {vdd})
rsupply avddsrc avdd 0.5
vavss avss 0 0

* reference sinks, an hv NMOS mirror on a supply of its own
* Copy a (early) sinks IREF before AVDD moves, copy b (late) from 1 us after AVDD is up.
vrefsup refsup 0 3.3
irefa refsup dga dc 0 pwl(0 20u)
irefb refsup dgb dc 0 pwl(0 0 2.1u 0 2.11u 20u)
xmga dga dga avss avss sg13_hv_nmos w=10u l=4u ng=2
xmgb dgb dgb avss avss sg13_hv_nmos w=10u l=4u ng=2
xmsa irefa_m dga avss avss sg13_hv_nmos w=10u l=4u ng=2
xmsb irefb_m dgb avss avss sg13_hv_nmos w=10u l=4u ng=2
vsira irefa irefa_m 0
vsirb irefb irefb_m 0
xcpina irefa avss cparasitic c=1p
xcpinb irefb avss cparasitic c=1p

* early copy
xbiasa irefa vbpa vbca vbufa vkaa vloba avdd avss bias_gen
xlowa vloba raila avdd avss low_rail
xunarya avdd vbpa vbca outa outa outa outa outa outa outa outa outa outa outa outa outa outa outa outa outa
+ outa outa outa outa outa outa outa outa outa outa outa outa outa outa unary_array
xbinarya avdd vbpa vbca outa outa outa outa outa binary_array
vsensea outa loada 0
xloada loada avss avss rppd w=10u l=5.5u

* late copy
xbiasb irefb vbpb vbcb vbufb vkab vlobb avdd avss bias_gen
xlowb vlobb railb avdd avss low_rail
xunaryb avdd vbpb vbcb outb outb outb outb outb outb outb outb outb outb outb outb outb outb outb outb outb
+ outb outb outb outb outb outb outb outb outb outb outb outb outb outb unary_array
xbinaryb avdd vbpb vbcb outb outb outb outb outb binary_array
vsenseb outb loadb 0
xloadb loadb avss avss rppd w=10u l=5.5u

.control
save v(vbpa) v(vbpb) v(avdd) i(vsensea) i(vsenseb) v(outa) v(outb) i(vsira) i(vsirb)
tran 10n 40u 0 20n
* CPU of the run, for the run-time budget (doc/notes/run_time.md)
rusage all

* final values, averaged over the last microsecond
let ia = i(vsensea)*1e6
let ib = i(vsenseb)*1e6
meas tran ia_end avg ia from=39u to=40u
meas tran ib_end avg ib from=39u to=40u
meas tran vbpa_end avg v(vbpa) from=39u to=40u
meas tran vbpb_end avg v(vbpb) from=39u to=40u
meas tran out_v avg v(outa) from=39u to=40u
let iref_sink = i(vsira)*1e6
meas tran iref_ua avg iref_sink from=39u to=40u

* refuse a bias that never started
let dead = 0
if ia_end lt 1800 | ia_end gt 2300
  echo "startup: early order ends at $&ia_end uA, the bias did not start"
  let dead = 1
end
if ib_end lt 1800 | ib_end gt 2300
  echo "startup: late order ends at $&ib_end uA, the bias did not start"
  let dead = 1
end
if dead gt 0
  quit 1
end

* last sample outside each band
* Both currents start at 0, so each flag vector holds at least one 1.
let outa = (abs(ia - ia_end) gt 1e-3*ia_end) | (abs(v(vbpa) - vbpa_end) gt 1m)
let outb = (abs(ib - ib_end) gt 1e-3*ib_end) | (abs(v(vbpb) - vbpb_end) gt 1m)
let last_a = vecmax(time*outa)
let last_b = vecmax(time*outb)
if vecmax(outa) lt 1 | vecmax(outb) lt 1
  echo "startup: a record starts inside its band"
  quit 1
end

* settling from the start of the ramp
let settle_a = last_a - 100n
let settle_b = last_b - 100n
* take the later order
let settle_us = (settle_a + settle_b + abs(settle_a - settle_b))/2*1e6
let early_us = settle_a*1e6
let late_us = settle_b*1e6
echo "settle_us = $&settle_us"
echo "early_us = $&early_us"
echo "late_us = $&late_us"
echo "array_ua = $&ia_end"
echo "vbp_v = $&vbpa_end"
echo "out_v = $&out_v"
.endc
.end
