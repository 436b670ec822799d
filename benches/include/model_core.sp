* Body of the model benches: the analog core read for the model's parameters
* Included by the decks that tools/idac_model.py writes for model_inl and
* agree, after the corner's header and the cells that signoff/idac.toml lists.

.include $ROOT/spice/idac_array.sp
.include $ROOT/benches/include/decode.sp
.include $ROOT/benches/include/load.sp

* Supplies and reference
vavdd AVDD 0 {vdd}
vavss AVSS 0 0
* Reference sink with 100 Meg of output resistance
iref IREF AVSS 20u
rref IREF AVSS 100meg

* Reading path
* One DC sweep of SWEEP reads everything, so the operating point is solved
* once. SWEEP 0 to 36 reads the 37 test-mode states, 37 to 73 reads them
* again in reverse with 0.8 mA drawn from each output, which moves every
* drain by about 0.2 V for the output conductance, and 74 to 78 steers all
* cells to IOUTP for full scale. The agreement bench starts at -67 and first
* takes the dnl bench's steps from code 0 to code 1023, where step 2k is code
* 32k and step 2k + 1 is code 32k + 31, then returns to state 0 from -4 to 0.
* Each whole value of SWEEP is one reading, and the sweep runs in eighths so
* that each gate moves gently.
vsweep SWEEP 0 0
bstate STATE 0 V = v(SWEEP) <= 36 ? max(v(SWEEP), 0) : v(SWEEP) <= 37 ? 36 : v(SWEEP) <= 73 ? 73 - v(SWEEP) : 0
bshift SHIFT 0 V = v(SWEEP) <= 36 ? 0 : v(SWEEP) <= 37 ? v(SWEEP) - 36 : v(SWEEP) <= 73 ? 1 : v(SWEEP) <= 74 ? 74 - v(SWEEP) : 0
bmodeset MODESET 0 V = v(SWEEP) <= -4 ? 0 : v(SWEEP) <= 0 ? (v(SWEEP) + 4) / 4 : v(SWEEP) <= 74 ? 1 : v(SWEEP) <= 78 ? 1 - (v(SWEEP) - 74) / 4 : 0
bstep STEP 0 V = v(SWEEP) <= -4 ? v(SWEEP) + 67 : 63
bcode CODE 0 V = v(STEP) < 63 ? 32 * floor(v(STEP) / 2) + 31 * min(v(STEP) - 2 * floor(v(STEP) / 2), 1) + max(v(STEP) - 2 * floor(v(STEP) / 2) - 1, 0) : 1023
blow LOW 0 V = v(STEP) < 63 ? 32 - min(v(STEP) - 2 * floor(v(STEP) / 2), 1) + max(v(STEP) - 2 * floor(v(STEP) / 2) - 1, 0) : 31

* Full-scale step of the transient
* MODESTEP is zero at t = 0, so it leaves the DC sweep alone. In the
* transient it takes MODE from 1 to 0 in 20 ps at 1 ns, which steers all 36
* cells from IOUTN to IOUTP at once.
vmodestep MODE MODESET dc 0 pwl(0 0 1n 0 1.02n -1)

* Output shift, read by its own ammeters
bshiftp IOUTP SHIFTP I = 0.8m * v(SHIFT)
vshiftp SHIFTP 0 0
bshiftn IOUTN SHIFTN I = 0.8m * v(SHIFT)
vshiftn SHIFTN 0 0

* Raise the Newton limits for the first point, which starts from the nodesets
.option itl1=400 itl2=200

* Analog core with each switch gate at its driver's static level
* The drivers stay out of the operating point, as in the dnl and predict
* benches. GP takes DB's level and GN takes D's.
xdut DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 DB16 DB17 DB18 DB19 DB20 DB21 DB22 DB23 DB24 DB25 DB26 DB27 DB28 DB29 DB30 DB31 DB32 DB33 DB34 DB35
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35
+ IREF IOUTP IOUTN VLO VLOL AVDD AVSS idac_array

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Go straight to gmin stepping for the operating point
* Newton from the nodesets fails on this core after every one of the 400
* iterations of itl1, so the direct attempt only costs time.
option noopiter

* Read the states, the shifted states, full scale and the carries
save v(sweep) v(ioutp) v(ioutn) i(vsensep) i(vsensen) i(vshiftp) i(vshiftn)
let first = -67 * agree
dc vsweep $&first 78 0.125
if length(v(sweep)) <> 8 * (78 - first) + 1
  echo "model: the reading sweep stopped early"
  quit 1
end
let vp = v(ioutp)
let vn = v(ioutn)
let ip = i(vsensep) + i(vshiftp)
let in = i(vsensen) + i(vshiftn)
let sweep = v(sweep)
let count = 78 - first + 1
set sweep = $curplot
setplot new
let sweep = vector({$sweep}.count)
let count = {$sweep}.count
let vp = vector(count)
let vn = vector(count)
let ip = vector(count)
let in = vector(count)
let index = 0
while index < count
  let sweep[index] = {$sweep}.sweep[8 * index]
  let vp[index] = {$sweep}.vp[8 * index]
  let vn[index] = {$sweep}.vn[8 * index]
  let ip[index] = {$sweep}.ip[8 * index]
  let in[index] = {$sweep}.in[8 * index]
  let index = index + 1
end
wrdata readings.txt sweep vp vn ip in

* Step from code 0 to 1023 for the settling constant
save v(ioutp) v(ioutn)
tran 20p 5n 0 20p
let vdiff = v(ioutp) - v(ioutn)
wrdata step.txt vdiff
rusage totcputime
.endc
