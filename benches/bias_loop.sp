bias_gen loop gain with the whole gate line
* Loop gain from Blackman's relation at VBP: Zclosed = Zopen/(1 + T). The open copy has
* its loop cut at the replica drain by a huge bench capacitor from IREF to AVSS, which
* keeps the DC point of the closed copy. T = Zopen/Zclosed - 1.

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0
vout outs avss 1.2

* closed loop
iref iref avss 20u
rref iref avss 100meg
xcpin iref avss cparasitic c=1p
xbias iref vbp vbc vbuf vka vlob avdd avss bias_gen
xunary avdd vbp vbc outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs
+ outs outs outs outs outs outs outs outs outs outs outs outs unary_array
xbinary avdd vbp vbc outs outs outs outs outs binary_array
iinj avss vbp dc 0 ac 1

* loop cut at the replica drain
irefo irefo avss 20u
rrefo irefo avss 100meg
xcpino irefo avss cparasitic c=1p
cbreak irefo avss 1k
xbiaso irefo vbpo vbco vbufo vkao vlobo avdd avss bias_gen
xunaryo avdd vbpo vbco outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs outs
+ outs outs outs outs outs outs outs outs outs outs outs outs unary_array
xbinaryo avdd vbpo vbco outs outs outs outs outs binary_array
iinjo avss vbpo dc 0 ac 1

.control
save v(vbp) v(vbpo) v(iref) v(irefo) @vavdd[i]
op
let vbp_v = v(vbp)
let dc_match_mv = abs(v(vbp) - v(vbpo))*1000
set vbp_v = "$&vbp_v"
set dc_match_mv = "$&dc_match_mv"
ac dec 40 1 1g
* CPU of the run, for the run-time budget (doc/notes/run_time.md)
rusage all
let loop = v(vbpo)/v(vbp) - 1
let loop_db = vdb(loop)
let loop_phase = 180*cph(loop)/pi

* defaults stay when a measure misses
let unity_hz = -1
let phase_at_unity = -999
let dc_gain_db = -999
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
meas ac dc_gain_db find loop_db at=10

let unity_mhz = unity_hz/1e6
let phase_margin_deg = 180 + phase_at_unity
if unity_hz < 0
  let phase_margin_deg = -999
  echo "bias_loop: unity-gain crossing not found"
end
if dc_gain_db < 0
  let phase_margin_deg = -999
  echo "bias_loop: loop gain below 0 dB at 10 Hz"
end
if $dc_match_mv > 1
  let phase_margin_deg = -999
  echo "bias_loop: open copy left the DC point"
end
echo "phase_margin_deg = $&phase_margin_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "vbp_v = $vbp_v"
echo "dc_match_mv = $dc_match_mv"
if phase_margin_deg < -900
  quit 1
end
.endc
.end
