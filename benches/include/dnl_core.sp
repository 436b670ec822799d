* Body of the dnl benches: the analog core at DC, its carry sweep and stack
* Included by benches/dnl.sp, on the cells that signoff/idac.toml lists, and
* by benches/unary_array_dnl.sp, around the drawn array of
* signoff/unary_array.toml.

.include $ROOT/spice/idac_array.sp
.include $ROOT/benches/include/decode.sp
.include $ROOT/benches/include/load.sp

* Supplies and reference
vavdd AVDD 0 {vdd}
vavss AVSS 0 0
* Reference sink with 100 Meg of output resistance
iref IREF AVSS 20u
rref IREF AVSS 100meg

* Clocked load on VLO
* The latches and drivers return their gate charge into VLO at every update,
* and each update kicks VLO above its clocked mean. A DC current from AVDD
* lifts VLO at code 1023 to its peak over the step bench's record at the same
* corner, so that every device is read where the clocked circuit leaves the
* cascode least margin. The step bench's vlo_peak_v on the schematic is 0.986,
* 0.688 and 1.352 V at tt, slow_cold and fast_hot (doc/notes/stack_clocked_margin.md),
* which these currents reach within 1.5 mV. The corners differ in AVDD, which
* picks the current.
.param vlo_load = {vdd < 3.15 ? 1490u : vdd > 3.45 ? 1300u : 1600u}
ivlo AVDD VLO {vlo_load}

* Code path
* Step 2k reads code 32k and step 2k + 1 reads code 32k + 31. From 32k to
* 32k + 31 only the five binary cells move, all together, as LOW goes from 32
* to 31. From 32k + 31 to 32k + 32 unary cell k turns on while LOW goes back to
* 32. Steps 63 to 67 return to code 0 by raising MODE with STATE at 0, so every
* cell moves to IOUTN together and the deck can check that the sweep ends
* where it began.
vstep STEP 0 0
bcode CODE 0 V = v(STEP) < 63 ? 32 * floor(v(STEP) / 2) + 31 * min(v(STEP) - 2 * floor(v(STEP) / 2), 1) + max(v(STEP) - 2 * floor(v(STEP) / 2) - 1, 0) : 1023
blow LOW 0 V = v(STEP) < 63 ? 32 - min(v(STEP) - 2 * floor(v(STEP) / 2), 1) + max(v(STEP) - 2 * floor(v(STEP) / 2) - 1, 0) : 31
bmode MODE 0 V = max(v(STEP) - 63, 0) / 4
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
save v(code) v(ioutp) v(ioutn) i(vsensep)

* Sweep the carry pairs and the return in eighths of a step
* A whole step moves up to six gates by the full swing, which Newton does not
* follow without gmin stepping.
dc vstep 0 67 0.125
if length(v(code)) <> 537
  echo "dnl: the sweep stopped early"
  quit 1
end

* Keep the whole steps and the last point
let vdiff = v(ioutp) - v(ioutn)
let ip = i(vsensep)
let code = v(code)
set sweep = $curplot
setplot new
let point = 8 * vector(65)
let point[64] = 536
let code = vector(65)
let vdiff = vector(65)
let ip = vector(65)
let index = 0
while index < 65
  let code[index] = {$sweep}.code[point[index]]
  let vdiff[index] = {$sweep}.vdiff[point[index]]
  let ip[index] = {$sweep}.ip[point[index]]
  let index = index + 1
end
* MODE at 1 and STATE at 0 put every cell on IOUTN, as code 0 does
let code[64] = 0

* Check that the sweep came back to the first point
* Allow 0.05 LSB of differential output. An operating point that was not
* converged, or a sweep that left the solution it began on, fails here.
let lsb_v = (vdiff[63] - vdiff[0]) / 1023
let return_lsb = abs(vdiff[64] - vdiff[0]) / lsb_v
echo "return_lsb = $&return_lsb"
if return_lsb > 0.05
  echo "dnl: code 0 reads $&return_lsb LSB apart at the two ends of the sweep"
  quit 1
end
wrdata dnl.txt code vdiff

* Report the full-scale current
let full_scale_ma = (ip[63] - ip[0]) * 1e3
echo "full_scale_ma = $&full_scale_ma"

* Read every cell's stack at code 1023
* The sweep saved its outputs alone, so this point saves every node.
alter vstep dc=63
save all
op
let vlo_v = v(vlo)
echo "vlo_v = $&vlo_v"
let vbuf_v = v(xdut.vbuf)
echo "vbuf_v = $&vbuf_v"
set stack = ( v(avdd) )
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  foreach quarter 0 1 2 3
    set stack = ( $stack @n.xdut.xunary.xmq{$cell}_{$quarter}.nsg13_hv_pmos[vds] @n.xdut.xunary.xmq{$cell}_{$quarter}.nsg13_hv_pmos[vdss] )
  end
  set stack = ( $stack @n.xdut.xunary.xmc{$cell}.nsg13_hv_pmos[vds] @n.xdut.xunary.xmc{$cell}.nsg13_hv_pmos[vdss] )
end
foreach cell 0 1 2 3 4
  set stack = ( $stack @n.xdut.xbinary.xms{$cell}.nsg13_hv_pmos[vds] @n.xdut.xbinary.xms{$cell}.nsg13_hv_pmos[vdss] )
  set stack = ( $stack @n.xdut.xbinary.xmc{$cell}.nsg13_hv_pmos[vds] @n.xdut.xbinary.xmc{$cell}.nsg13_hv_pmos[vdss] )
end
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  set stack = ( $stack v(xdut.src{$cell}) )
  set stack = ( $stack @n.xdut.xsw{$cell}.xmsp.nsg13_hv_pmos[vds] @n.xdut.xsw{$cell}.xmsp.nsg13_hv_pmos[vdss] )
  set stack = ( $stack @n.xdut.xsw{$cell}.xmbp.nsg13_hv_pmos[vds] @n.xdut.xsw{$cell}.xmbp.nsg13_hv_pmos[vdss] )
end
wrdata stack.txt $stack
.endc
