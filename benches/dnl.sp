* dnl: differential DNL at the major carries, analog core at DC

.include $ROOT/spice/idac_array.sp
.include $ROOT/benches/include/decode.sp
.include $ROOT/benches/include/load.sp

* Supplies and reference
vavdd AVDD 0 {vdd}
vavss AVSS 0 0
* Reference sink with 100 Meg of output resistance
iref IREF AVSS 20u
rref IREF AVSS 100meg

* Step through codes 0, 31, 32, 63, 64, ... 991, 992, 1023, then 0 again
* The last step returns to code 0, so the deck can check that the sweep ends
* where it began.
vstep STEP 0 0
bcode CODE 0 V = u(63.5 - v(STEP)) * (32 * floor(v(STEP) / 2 + 0.75) - v(STEP) + 2 * floor(v(STEP) / 2 + 0.25))
vmode MODE 0 0
* Allow 400 Newton iterations at the first point, which takes about 160 at tt
* from the nodesets, so that it does not fall back to gmin stepping.
.option itl1=400
vstate STATE 0 0

* Analog core with each switch gate at its driver's static level
* The drivers stay out of the operating point: each holds its gates at AVDD
* or VLO and draws no DC current, and 36 of them make every code change a
* long Newton search. GP takes DB's level and GN takes D's.
xdut DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 DB16 DB17 DB18 DB19 DB20 DB21 DB22 DB23 DB24 DB25 DB26 DB27 DB28 DB29 DB30 DB31 DB32 DB33 DB34 DB35
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35
+ IREF IOUTP IOUTN VLO AVDD AVSS idac_array

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Save the outputs and the stack of unary cell 0 and binary cell 0
save v(code) v(ioutp) v(ioutn) i(vsensep) v(vlo) v(avdd) v(xdut.src0) v(xdut.src31)
save @n.xdut.xunary.xmq0_0.nsg13_hv_pmos[vds] @n.xdut.xunary.xmq0_0.nsg13_hv_pmos[vdss]
save @n.xdut.xunary.xmc0.nsg13_hv_pmos[vds] @n.xdut.xunary.xmc0.nsg13_hv_pmos[vdss]
save @n.xdut.xbinary.xms0.nsg13_hv_pmos[vds] @n.xdut.xbinary.xms0.nsg13_hv_pmos[vdss]
save @n.xdut.xbinary.xmc0.nsg13_hv_pmos[vds] @n.xdut.xbinary.xmc0.nsg13_hv_pmos[vdss]
save @n.xdut.xsw0.xmsp.nsg13_hv_pmos[vds] @n.xdut.xsw0.xmsp.nsg13_hv_pmos[vdss]
save @n.xdut.xsw0.xmbp.nsg13_hv_pmos[vds] @n.xdut.xsw0.xmbp.nsg13_hv_pmos[vdss]
save @n.xdut.xsw31.xmsp.nsg13_hv_pmos[vds] @n.xdut.xsw31.xmsp.nsg13_hv_pmos[vdss]
save @n.xdut.xsw31.xmbp.nsg13_hv_pmos[vds] @n.xdut.xsw31.xmbp.nsg13_hv_pmos[vdss]

* Sweep the carry pairs and the end points
dc vstep 0 64 1
if length(v(code)) <> 65
  echo "dnl: the sweep stopped early"
  quit 1
end

* Check that the sweep came back to the first point
* Allow 0.05 LSB of differential output. An operating point that was not
* converged, or a sweep that left the solution it began on, fails here.
let vdiff = v(ioutp) - v(ioutn)
let lsb_v = (vdiff[63] - vdiff[0]) / 1023
let return_lsb = abs(vdiff[64] - vdiff[0]) / lsb_v
echo "return_lsb = $&return_lsb"
if return_lsb > 0.05
  echo "dnl: code 0 reads $&return_lsb LSB apart at the two ends of the sweep"
  quit 1
end
let code = v(code)
wrdata dnl.txt code vdiff

* Report the full-scale current
let ip = i(vsensep)
let full_scale_ma = (ip[63] - ip[0]) * 1e3
echo "full_scale_ma = $&full_scale_ma"

* Report the stack at code 1023
let vlo_v = v(vlo)[63]
echo "vlo_v = $&vlo_v"
let src_headroom_v = min(v(avdd)[63] - v(xdut.src0)[63], v(avdd)[63] - v(xdut.src31)[63])
echo "src_headroom_v = $&src_headroom_v"
let vds = @n.xdut.xunary.xmq0_0.nsg13_hv_pmos[vds]
let vdss = @n.xdut.xunary.xmq0_0.nsg13_hv_pmos[vdss]
let source_unary = vds[63] - vdss[63]
let source_vds_v = vds[63]
let vds = @n.xdut.xbinary.xms0.nsg13_hv_pmos[vds]
let vdss = @n.xdut.xbinary.xms0.nsg13_hv_pmos[vdss]
let source_margin_v = min(source_unary, vds[63] - vdss[63])
let source_vds_v = min(source_vds_v, vds[63])
echo "source_vds_v = $&source_vds_v"
echo "source_margin_v = $&source_margin_v"
let vds = @n.xdut.xunary.xmc0.nsg13_hv_pmos[vds]
let vdss = @n.xdut.xunary.xmc0.nsg13_hv_pmos[vdss]
let cascode_unary = vds[63] - vdss[63]
let vds = @n.xdut.xbinary.xmc0.nsg13_hv_pmos[vds]
let vdss = @n.xdut.xbinary.xmc0.nsg13_hv_pmos[vdss]
let cascode_margin_v = min(cascode_unary, vds[63] - vdss[63])
echo "cascode_margin_v = $&cascode_margin_v"
let vds = @n.xdut.xsw0.xmsp.nsg13_hv_pmos[vds]
let vdss = @n.xdut.xsw0.xmsp.nsg13_hv_pmos[vdss]
let switch_unary = vds[63] - vdss[63]
let vds = @n.xdut.xsw31.xmsp.nsg13_hv_pmos[vds]
let vdss = @n.xdut.xsw31.xmsp.nsg13_hv_pmos[vdss]
let switch_margin_v = min(switch_unary, vds[63] - vdss[63])
echo "switch_margin_v = $&switch_margin_v"
let vds = @n.xdut.xsw0.xmbp.nsg13_hv_pmos[vds]
let vdss = @n.xdut.xsw0.xmbp.nsg13_hv_pmos[vdss]
let buffer_unary = vds[63] - vdss[63]
let vds = @n.xdut.xsw31.xmbp.nsg13_hv_pmos[vds]
let vdss = @n.xdut.xsw31.xmbp.nsg13_hv_pmos[vdss]
let buffer_margin_v = min(buffer_unary, vds[63] - vdss[63])
echo "buffer_margin_v = $&buffer_margin_v"
.endc
.end
