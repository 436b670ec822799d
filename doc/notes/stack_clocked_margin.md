# Cell stack in the clocked circuit

Every device of the cell stack must keep 0.1 V beyond Vdsat while the DAC is clocked, not only at DC. The step bench therefore reads the stack over its whole record, and the dnl bench reads it at DC with VLO lifted to its clocked peak.

## Step bench

`benches/step.sp` saves VDS and Vdsat of every source quarter, cascode, switch and buffer, and both switch gates of each cell. `idac_measure.py step` takes the least VDS minus Vdsat over the record. The sources and cascodes always count. A switch or buffer counts only while its side is ON, that is while its switch gate is at or below the other gate of the pair, so the side that a cell is steered away from never counts.

| Figure | Meaning |
|---|---|
| stack_margin_min_v | least margin of any ON device over the record, held by the project row `stack_margin_clocked` (at least 0.1 V) |
| stack_margin_cell | its cell (unary 0 to 30, then binary 0 to 4 as 31 to 35) |
| stack_margin_ns | when it occurs |
| source_margin_v, cascode_margin_v, switch_margin_v, buffer_margin_v | least margin of each kind |
| vlo_peak_v | highest VLO from the full-scale step to the end of the record |

The 690 extra vectors write a 28 MB table at tt. The run at tt took 229 s of CPU against 209 s for the same deck without them, earlier on the same shared machine, and no figure of the bench moved.

## Figures before the repair

From `signoff sim signoff/idac.toml step --corner CORNER --samples 0` on the schematic, RT at 55 um, run folders `/tmp/runs/stack/step_tt_probe`, `step_sc_probe` and `step_fh_probe`:

| Corner | vlo_peak_v | stack_margin_min_v | source | cascode | switch | buffer |
|---|---|---|---|---|---|---|
| tt | 1.072 | -0.048 (switch, cell 31, 81.30 ns) | 0.199 | 0.095 (81.91 ns) | -0.048 | 0.511 |
| slow_cold | 0.750 | 0.044 (switch, cell 31, 81.61 ns) | 0.238 | 0.063 (82.29 ns) | 0.044 | 0.284 |
| fast_hot | 1.445 | -0.126 (switch, cell 31, 81.17 ns) | 0.141 | 0.065 (81.88 ns) | -0.126 | 0.757 |

The cascodes reach their least margin at the full-scale step (the update at about 80.8 ns), all 31 unary cells alike. Cell 0's cascode keeps 0.172, 0.130 and 0.144 V just before the step at tt, slow_cold and fast_hot, and 0.140, 0.101 and 0.114 V at the updates that hold code 1023.

The least figure at every corner is the switch of binary cell 0 on the side that is being turned off, in the last picoseconds before its gates cross. The falling gate of the other side pulls that cell's SRC node down (the R30 mechanism), and at 2 uA the node cannot follow, so the switch that still carries the current drops to 0.06 V of VDS against a Vdsat of 0.10 V at tt. This is a fault of the binary switch pair, which is the unary pair at 1/32 of the current, and not of the cascode. Scaling each binary switch pair and buffer to its current removes it.

## DC bench at the clocked peak

The dnl bench lifts VLO with a DC current from AVDD to the step bench's `vlo_peak_v` at the same corner. The current was found by running the dnl bench at tt with 280, 600, 1000, 1170 and 1500 uA (VLO at code 1023 of 1.0188, 1.0429, 1.0646, 1.0723 and 1.0855 V), at slow_cold with 1000 and 1150 uA (0.7441 and 0.7503 V) and at fast_hot with 1000 uA (1.4454 V), `signoff sim signoff/idac.toml dnl --corner CORNER --samples 0`, schematic, RT at 55 um, run folders `/tmp/runs/stack/cal_*`. The deck used 1170, 1150 and 1000 uA at tt, slow_cold and fast_hot for the circuit before attempt 1 (superseded, see attempt 2), and picks the current by AVDD.

Note that the DC figure at the peak still reads above the step bench's least cascode margin (0.122 against 0.095 V at tt, 0.086 against 0.063 V at slow_cold, 0.093 against 0.065 V at fast_hot), because SRC moves during the full-scale transition as well. The step row therefore binds the cascode without mismatch, and the dnl row binds it with mismatch.

With the CI seeds (`signoff sim signoff/idac.toml dnl --corner CORNER --samples 10`, schematic, RT at 55 um, `/tmp/runs/stack/dnl_peak_sc_s10` and `/tmp/runs/stack/dnl_peak_fh_s10`):

| Corner | vlo_v | stack_margin_min_v | samples below 0.1 V | buffer_margin_v | source_vds_v | carry_max_lsb | full_scale_ma |
|---|---|---|---|---|---|---|---|
| slow_cold | 0.707 to 0.840 | 0.026 to 0.096 | 10 | 0.250 to 0.417 | 0.504 to 0.583 | 0.111 to 0.309 | 2.029 to 2.049 |
| fast_hot | 1.375 to 1.558 | 0.001 to 0.120 | 8 | 0.703 to 0.929 | 0.519 to 0.587 | 0.082 to 0.243 | 2.031 to 2.047 |

The nominal run at tt (`/tmp/runs/stack/dnl_peak_tt`) gave a least margin of 0.122 V, a cascode, with VLO at 1.0723 V. These figures supersede the 280 uA figures in `doc/notes/stack_clocked_vlo.md`, which read VLO 11 to 12 mV below its clocked mean and without the kick.

## Finding the margin for the cascode

The cascode's VDS is its source node, one cascode source-gate voltage above VBC, minus SRC, one switch source-gate voltage above VLO. VBC cannot rise, because the unit source VDS falls to 0.504 V with the seeds at slow_cold against its 0.5 V floor. VLO can fall, because the VBUF replica carries every buffer source down with it. The switch keeps its margin and the buffer gives up the same amount, and the buffer has 0.25 V at slow_cold and 0.70 V at fast_hot.

### Attempt 1: RT from 55 to 64 um (kept)

A longer RT drops the VLOB replica node T by about 80 mV more at slow_cold, and VLO, SRC and VBUF follow. Runs as above with `--samples 10` (`/tmp/runs/stack/a1_dnl_sc_s10`, `/tmp/runs/stack/a1_dnl_fh_s10`) and the step at slow_cold (`/tmp/runs/stack/a1_step_sc`), schematic:

| Corner | vlo_v, nominal | cascode, nominal | stack_margin_min_v, seeds | samples below 0.1 V | buffer_margin_v | carry_max_lsb | full_scale_ma |
|---|---|---|---|---|---|---|---|
| slow_cold | 0.750 to 0.710 | 0.086 to 0.126 | 0.077 to 0.128 | 1 (sample 10) | 0.236 to 0.371 | 0.111 to 0.308 | 2.029 to 2.049 |
| fast_hot | 1.445 to 1.383 | 0.093 to 0.155 | 0.061 to 0.176 | 1 (sample 10) | 0.644 to 0.870 | 0.082 to 0.241 | 2.031 to 2.047 |

The step bench at slow_cold gave a cascode margin of 0.099 V (0.063 before), vlo_peak_v 0.711 V, a buffer margin of 0.254 V, settle_ns 5.89 ns (5.91 before) and kick_error_lsb 0.350 (0.351 before). The binary-0 switch at its crossing fell from 0.044 to 0.021 V.

VLO fell by only 40 mV at slow_cold against 63 mV at fast_hot. An operating point of the dnl deck at code 1023 shows why: VLOB sits at 0.134 V (0.177 V before), where the 32 uA sink MLN keeps 14 mV beyond its Vdsat of 0.120 V, and TX rose by 15 mV because MX carries the current that RT gives up. VLOB is now the floor at slow_cold, so RT cannot lower VLO further there. The follower MF keeps 0.189 V of VDS against 0.123 V of Vdsat at the bench's peak current.

In sample 10, the worst at both corners, VLO sits 113 mV above nominal at fast_hot while VBC sits only about 39 mV higher, so the cascode margin is lost to the spread of the VLOB replica chain and not to a single cell. Reducing that spread is the remaining lever.

### Attempt 2: follower MF from 680 to 1360 um (kept)

A wider follower runs at a lower current density than its replica MFR, so VLO sits below VLOR by the difference in source-gate voltage, while VLOB, VBUF and the buffer sources stay where they were. The switch gives up the margin that the cascode gains, and the switch has 0.25 V or more. VLOB does not move, so the slow_cold floor of attempt 1 does not apply. Runs as above, with RT at 64 um (`/tmp/runs/stack/a2_dnl_sc_s10`, `/tmp/runs/stack/a2_dnl_fh_s10`, `/tmp/runs/stack/a2_step_sc`), schematic, with the dnl bench's currents still those found for the circuit before attempt 1:

| Corner | vlo_v, nominal | cascode, nominal | stack_margin_min_v, seeds | samples below 0.1 V | switch_margin_v | buffer_margin_v | carry_max_lsb | full_scale_ma |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.678 | 0.156 | 0.108 to 0.159 | 0 | 0.247 to 0.306 | 0.236 to 0.371 | 0.111 to 0.308 | 2.029 to 2.049 |
| fast_hot | 1.339 | 0.195 | 0.100 to 0.176 | 0 | 0.150 to 0.229 | 0.644 to 0.869 | 0.083 to 0.240 | 2.031 to 2.047 |

At fast_hot the least figure of most samples is now the source (0.110 to 0.176 V), and the least cascode is 0.100 V in sample 10.

The step bench at slow_cold gave a cascode margin of 0.119 V, vlo_peak_v 0.688 V, a buffer margin of 0.254 V, settle_ns 5.89 ns, kick_error_lsb 0.356 (0.350 in attempt 1) and vlo_drift_mv 1.33 mV (2.57 mV in attempt 1). The binary-0 switch at its crossing fell to -0.008 V, which is the R30 fault described above.

Note that the step's vlo_peak_v at slow_cold (0.688 V) is now 10 mV above the level at which the dnl bench's current holds VLO (0.678 V), so the dnl currents must be found again from the step bench at every corner for the circuit of attempt 2.

The step bench on the circuit of attempt 2 (`signoff sim signoff/idac.toml step --corner CORNER --samples 0`, schematic, `/tmp/runs/stack/a2_step_tt`, `a2_step_sc`, `a2_step_fh`):

| Corner | vlo_peak_v | cascode_margin_v | source_margin_v | switch_margin_v | buffer_margin_v | settle_ns | kick_error_lsb | vlo_drift_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 0.986 | 0.173 | 0.202 | -0.099 (cell 31) | 0.453 | 5.95 | 0.339 | 2.65 |
| slow_cold | 0.688 | 0.119 | 0.242 | -0.008 (cell 31) | 0.254 | 5.89 | 0.356 | 1.33 |
| fast_hot | 1.352 | 0.147 | 0.145 | -0.125 (cell 32) | 0.696 | 6.04 | 0.297 | 5.01 |

Every cascode keeps 0.1 V over the step record at every corner. The row `stack_margin_clocked` still misses at every corner, on the binary switches at their gate crossing. The kick error rose by 0.005 to 0.012 LSB against the circuit before these changes.

The dnl bench's currents were then found again from these peaks (`signoff sim signoff/idac.toml dnl --corner CORNER --samples 0`, schematic): 1400 and 1600 uA at tt gave 0.9816 and 0.9877 V, 1400 and 1490 uA at slow_cold gave 0.6853 and 0.6879 V, and 1300 uA at fast_hot gave 1.3528 V (`/tmp/runs/stack/a2_cal_CORNER`, `/tmp/runs/stack/a2_cal2_CORNER`). The deck now uses 1600, 1490 and 1300 uA.

With these currents and the CI seeds (`signoff sim signoff/idac.toml dnl --corner CORNER --samples 10`, schematic, `/tmp/runs/stack/a2r_dnl_sc_s10` and `/tmp/runs/stack/a2r_dnl_fh_s10`), which supersede the attempt 2 table above:

| Corner | stack_margin_min_v | cascode_margin_v | source_margin_v | switch_margin_v | buffer_margin_v | carry_max_lsb | full_scale_ma |
|---|---|---|---|---|---|---|---|
| slow_cold | 0.098 to 0.149 | 0.098 to 0.149 | 0.200 to 0.278 | 0.257 to 0.316 | 0.236 to 0.371 | 0.111 to 0.308 | 2.029 to 2.049 |
| fast_hot | 0.088 to 0.176 | 0.088 to 0.210 | 0.110 to 0.176 | 0.162 to 0.242 | 0.644 to 0.869 | 0.083 to 0.240 | 2.031 to 2.047 |

The `stack_margin` row still misses in one sample at each corner, by 2 mV at slow_cold and 12 mV at fast_hot. The cascode now lacks about 12 mV, not 80. The remaining part is the spread of VLO over the seeds (sigma 29 mV at slow_cold and 50 mV at fast_hot), so the VLOB replica chain is the place to look next.

### Attempt 3: MT from 20 to 30 unit fingers and MX from 4 to 16 um (kept)

The cascode's VDS does not depend on VBC. VBC sets the cell's source drain, and it also sets VLO through MX, RT, MSW and the followers, so a shift of VBC moves both ends of the cascode alike. The VBC generator therefore cannot give the cascode margin, and it is left as it was, with the source VDS at 0.508 V worst at slow_cold.

An operating point of the dnl deck at code 1023 in sample 10 shows where the spread comes from. The NK branch carries about 3 % less there, so the sink MLN takes 32.3 uA in place of 33.3 uA at fast_hot. MX carries what MT gives and MLN does not take, only 6.7 uA, so its current rises by 14 % and its source-gate voltage by 38 mV, and TX, T, VLOR and VLO follow. The smaller drop across RT adds 14 mV. Against nominal, VLO sits 113 mV higher and VBC 42 mV higher, and cell 3's cascode keeps 95 mV less VDS. The other parts are the local mismatch of MSW, of the cell's own switch and of its cascode.

MT now has 30 unit fingers (60 uA) and MX is 16 um wide (ng 8), so MX carries about 27 uA at its former current density at fast_hot. The same sink error now moves MX's current by 4 % and TX by about 10 mV. At tt and slow_cold MX runs at a slightly lower density than before, so VLO falls by 31 and 35 mV at nominal and the buffers give up the same. The switch keeps its VDS because VBUF follows VLOR. VBC, VBP and the source VDS do not move. The probe decks that gave these figures are in `/tmp/runs/vbc/probe`.

The dnl rows, `signoff sim signoff/idac.toml dnl --corner CORNER --samples 10 -j 1`, extracted unary array with the other cells from their schematics, over the 10 seeds (base in `/tmp/runs/vbc/dnl_CC_base`, attempt 3 in `/tmp/runs/vbc/dnl_CC_a3`, CC being tt, sc or fh):

| Corner | Circuit | stack_margin_min_v | cascode_margin_v | source_margin_v | source_vds_v | switch_margin_v | buffer_margin_v | full_scale_ma | vlo_v |
|---|---|---|---|---|---|---|---|---|---|
| tt | base | 0.114 to 0.230 | 0.114 to 0.230 | 0.162 to 0.235 | 0.513 to 0.584 | 0.224 to 0.298 | 0.551 to 0.793 | 2.030 to 2.049 | 0.919 to 1.102 |
| tt | attempt 3 | 0.164 to 0.235 | 0.167 to 0.254 | 0.164 to 0.235 | 0.514 to 0.585 | 0.221 to 0.295 | 0.529 to 0.744 | 2.030 to 2.049 | 0.895 to 1.048 |
| slow_cold | base | 0.096 to 0.151 | 0.096 to 0.151 | 0.200 to 0.276 | 0.508 to 0.584 | 0.253 to 0.306 | 0.382 to 0.531 | 2.029 to 2.050 | 0.660 to 0.766 |
| slow_cold | attempt 3 | 0.151 to 0.176 | 0.151 to 0.176 | 0.202 to 0.277 | 0.510 to 0.584 | 0.246 to 0.291 | 0.371 to 0.475 | 2.029 to 2.050 | 0.638 to 0.699 |
| fast_hot | base | 0.086 to 0.175 | 0.086 to 0.213 | 0.110 to 0.175 | 0.525 to 0.588 | 0.156 to 0.237 | 0.827 to 1.068 | 2.031 to 2.047 | 1.282 to 1.466 |
| fast_hot | attempt 3 | 0.111 to 0.174 | 0.113 to 0.205 | 0.111 to 0.174 | 0.526 to 0.588 | 0.156 to 0.237 | 0.835 to 1.042 | 2.031 to 2.048 | 1.291 to 1.439 |

The `stack_margin` row is met at every corner, with 0.164, 0.151 and 0.111 V at tt, slow_cold and fast_hot (0.114, 0.096 and 0.086 V before). The least figure at fast_hot is now a source quarter in sample 10, and its cascode keeps 0.113 V. The worst major-carry DNL is unchanged at 0.234, 0.257 and 0.208 LSB. The spread of VLO over the seeds narrows from 183 to 153 mV at tt, from 106 to 61 mV at slow_cold and from 184 to 148 mV at fast_hot.

The step bench, `signoff sim signoff/idac.toml step --corner CORNER`, no seeds, extracted unary array (base in `/tmp/runs/vbc/step_CC_base`, attempt 3 in `/tmp/runs/vbc/step_CC_a3`):

| Corner | Circuit | stack_margin_min_v | cascode_margin_v | source_margin_v | switch_margin_v | buffer_margin_v | vlo_peak_v | settle_ns | kick_error_lsb | vlo_drift_mv | reset_power_mw |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | base | 0.121 (cascode, cell 25, 82.32 ns) | 0.121 | 0.243 | 0.210 | 0.420 | 0.685 | 5.39 | 0.723 | 43.9 | 7.528 |
| slow_cold | attempt 3 | 0.153 (cascode, cell 25, 82.31 ns) | 0.153 | 0.244 | 0.197 | 0.398 | 0.650 | 5.39 | 0.736 | 46.0 | 7.598 |
| fast_hot | base | 0.095 (switch, cell 33, 11.11 ns) | 0.147 | 0.146 | 0.095 | 0.898 | 1.350 | 5.81 | 0.640 | 56.1 | 9.239 |
| fast_hot | attempt 3 | 0.095 (switch, cell 33, 11.11 ns) | 0.149 | 0.146 | 0.095 | 0.896 | 1.348 | 5.81 | 0.643 | 56.9 | 9.311 |

The `stack_margin_clocked` row still misses at fast_hot by 5 mV, on the switch of binary cell 2, which this change does not reach. The kick error rose by 0.003 LSB at fast_hot and 0.013 LSB at slow_cold. The `vlo_kick` row and the hv rating rows already missed on the unchanged circuit in these runs. The worst hv stress moved by less than 3 mV.

The dnl bench's VLO currents were not found again. At code 1023 the deck now holds VLO at 0.653 V at slow_cold and 1.351 V at fast_hot, 3 and 4 mV above the step bench's peaks, so it still reads the stack at or beyond the clocked peak.

MT's 20 uA raises bias_gen's supply power at tt from 0.397 to 0.463 mW, from the probe deck's AVDD feed of bias_gen, against its 0.6 mW. The added MT fingers load VBP with 10 more unit gates against the array's 1023, and MX loads VBC with 32 um2 of gate against CVBC. The bias loop keeps 71.3 deg of phase margin at slow_cold (`signoff sim signoff/idac.toml bias_loop --corner slow_cold`, `/tmp/runs/vbc/loop_sc_a3`), and start-up settles in 3.35, 3.58 and 3.63 us at tt, slow_cold and fast_hot (`signoff sim signoff/idac.toml startup`, `/tmp/runs/vbc/startup_a3`), both on the schematic.
