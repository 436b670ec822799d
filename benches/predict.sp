* predict: INL from the 37 single-cell readings against the ramp, analog core at DC

.include $ROOT/spice/idac_array.sp
.include $ROOT/benches/include/decode.sp
.include $ROOT/benches/include/load.sp

* Supplies and reference
vavdd AVDD 0 {vdd}
vavss AVSS 0 0
* Reference sink with 100 Meg of output resistance
iref IREF AVSS 20u
rref IREF AVSS 100meg

vcode CODE 0 0
vlow LOW CODE 0
vmode MODE 0 0
vstate STATE 0 0

* Raise the Newton limits for the first point, which starts from the nodesets
.option itl1=400 itl2=200

* Analog core with each switch gate at its driver's static level
* The drivers stay out of the operating point: each holds its gates at AVDD
* or VLO and draws no DC current, and 36 of them make every code change a
* long Newton search. GP takes DB's level and GN takes D's.
xdut DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 DB16 DB17 DB18 DB19 DB20 DB21 DB22 DB23 DB24 DB25 DB26 DB27 DB28 DB29 DB30 DB31 DB32 DB33 DB34 DB35
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35
+ IREF IOUTP IOUTN VLO VLOL AVDD AVSS idac_array

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Read the 37 test-mode states
* Both sweeps run in eighths so that each gate moves gently, and keep only the
* whole-number points.
save v(state) v(code) v(ioutp) v(ioutn)
alter vmode dc=1
dc vstate 0 36 0.125
if length(v(state)) <> 289
  echo "predict: the state sweep stopped early"
  quit 1
end
let vdiff = v(ioutp) - v(ioutn)
let state = v(state)
set sweep = $curplot
setplot new
let state = vector(37)
let vdiff = vector(37)
let index = 0
while index < 37
  let state[index] = {$sweep}.state[8 * index]
  let vdiff[index] = {$sweep}.vdiff[8 * index]
  let index = index + 1
end
wrdata states.txt state vdiff

* Sweep the ramp over every code
alter vmode dc=0
alter vstate dc=0
dc vcode 0 1023 0.125
if length(v(code)) <> 8185
  echo "predict: the ramp stopped early"
  quit 1
end
let vdiff = v(ioutp) - v(ioutn)
let code = v(code)
set sweep = $curplot
setplot new
let code = vector(1024)
let vdiff = vector(1024)
let index = 0
while index < 1024
  let code[index] = {$sweep}.code[8 * index]
  let vdiff[index] = {$sweep}.vdiff[8 * index]
  let index = index + 1
end
wrdata ramp.txt code vdiff
.endc
.end
