* dnl: differential DNL at the major carries, analog core at DC

.include $ROOT/spice/idac_analog.sp
.include $ROOT/benches/include/decode.sp
.include $ROOT/benches/include/load.sp

* Supplies and reference
vavdd AVDD 0 {vdd}
vavss AVSS 0 0
* Reference sink with 100 Meg of output resistance
iref IREF AVSS 20u
rref IREF AVSS 100meg

* Step through codes 0, 31, 32, 63, 64, ... 991, 992, 1023
vstep STEP 0 0
bcode CODE 0 V = 32 * floor((v(STEP) + 1.5) / 2) - (v(STEP) - 2 * floor(v(STEP) / 2 + 0.25))
vmode MODE 0 0
vstate STATE 0 0

xdut D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 DB16 DB17 DB18 DB19 DB20 DB21 DB22 DB23 DB24 DB25 DB26 DB27 DB28 DB29 DB30 DB31 DB32 DB33 DB34 DB35
+ T TB IREF IOUTP IOUTN VLO AVDD AVSS idac_analog

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Sweep the carry pairs and the end points
dc vstep 0 63 1
let code = v(code)
let vdiff = v(ioutp) - v(ioutn)
let ip = i(vsensep)
wrdata dnl.txt code vdiff

* Report the full-scale current and the stack at code 1023
let full_scale_ma = (ip[63] - ip[0]) * 1e3
echo "full_scale_ma = $&full_scale_ma"
let vlo_v = v(vlo)[63]
echo "vlo_v = $&vlo_v"
let src_headroom_v = v(avdd)[63] - v(xdut.src0)[63]
echo "src_headroom_v = $&src_headroom_v"
.endc
.end
