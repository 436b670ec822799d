# Cell stack at code 1023: clocked VLO and the VBUF replica

Every cell stacks its source, cascode, ON switch and ON buffer between AVDD and IOUTP. Each device needs 0.1 V beyond Vdsat at full-scale output at every corner and mismatch seed. The dnl bench reads all 36 cells at code 1023 from an operating point after its sweep, and `idac_measure.py dnl` prints the least margin of each kind of device.

| Figure | Meaning |
|---|---|
| stack_margin_min_v | least VDS minus Vdsat over every source quarter, cascode, ON switch and ON buffer |
| stack_margin_cell | cell of that device (unary 0 to 30, then binary 0 to 4 as 31 to 35) |
| source_margin_v, cascode_margin_v, switch_margin_v, buffer_margin_v | least margin of each kind |
| source_vds_v | least unit-source VDS |
| src_headroom_v | least AVDD minus SRC |
| vlo_v, vbuf_v | VLO and VBUF at code 1023 |

## Clocked VLO

Superseded: the dnl bench now lifts VLO to its peak in the step bench at each corner, and the figures of this note with 280 uA are replaced by those in `doc/notes/stack_clocked_margin.md`.

The latches, drivers and clock tree return their gate charge into VLO at every update, so VLO runs above its idle level while the DAC is clocked. The dnl bench modelled the mean of that charge with a DC current of 280 uA from AVDD into VLO. The figure comes from the whole-DAC step bench at tt (`signoff sim signoff/idac.toml step --corner tt`, schematic, decks before this change), whose VLO averaged 1.0314 V over the last settled clock period at code 1023. The dnl bench without the current put VLO at 0.9946 V at code 1023 (`/tmp/runs/dcbench/base_dnl_tt`), and a sweep of the current in a hand deck derived from `benches/dnl.sp` at tt gave 1.0230 V at 200 uA and 1.0334 V at 300 uA. The gate swing from VLO to AVDD is 2.2 to 2.3 V at every corner, so the same current serves all three. At slow_cold it puts VLO at 0.706 V. Note that the clocked level is above idle, so it takes margin from the cascode and gives it to the switch.

## Failure

With VBUF from a fixed level shift (MVD, RV and the follower MVF), VBUF stayed near 0.3 V at every corner. The ON buffer's source then sits one buffer source-gate voltage above it, which is highest at slow_cold, where SRC is lowest. The dnl bench with the CI seeds at slow_cold, clocked VLO and every cell read (`signoff sim -j 1 benches/long.toml dnl --corner slow_cold --samples 10`, `/tmp/runs/dcbench/new_dnl_sc_s10`, schematic) gave:

| Sample | stack_margin_min_v | device | cascode_margin_v | switch_margin_v | buffer_margin_v |
|---|---|---|---|---|---|
| nominal | 0.119 | cascode, cell 0 | 0.119 | 0.141 | 0.456 |
| 1 | 0.096 | cascode, cell 28 | 0.096 | 0.145 | 0.468 |
| 4 | 0.099 | cascode, cell 17 | 0.099 | 0.149 | 0.461 |
| 7 | 0.085 | switch, cell 3 | 0.116 | 0.085 | 0.455 |
| 10 | 0.060 | cascode, cell 3 | 0.060 | 0.212 | 0.460 |

The other five samples kept at least 0.100 V. The nominal row is from `/tmp/runs/dcbench/new_dnl_sc1`.

## Fix

VBUF now comes from a replica of the switch side. MSR, a switch at cell density (16 uA in 1 um), has its gate at VLOR, the replica of VLO in the VLOB path, so its source TS follows SRC. RM carries 8 uA from TS to PR and drops 0.70 V at typ, and MBR, a buffer at cell density, hangs from PR as a diode into the 8 uA sink MVS, so VBUF sits one buffer source-gate voltage below PR. Each ON buffer's source then sits at PR, and the switch keeps about RM's drop across it at every corner. MV feeds the 24 uA of MSR and RM. RM was sized to split SRC minus IOUTP between the switch and the binary-0 buffer, whose source is lowest because it carries 4 uA, at slow_cold. At fast_hot the switch needs the larger share.

Nominal figures at code 1023 (`signoff sim -j 1 benches/long.toml dnl --corner CORNER --samples 0`, schematic):

| Corner | VBUF | vbuf_v | cascode_margin_v | switch_margin_v | buffer_margin_v | source_margin_v | Run folder |
|---|---|---|---|---|---|---|---|
| tt | level shift | | 0.168 | 0.466 | 0.334 | 0.204 | `/tmp/runs/dcbench/new_dnl_tt4` |
| tt | replica | 0.505 | 0.161 | 0.273 | 0.532 | 0.204 | `/tmp/runs/dcbench/vbuf2_tt` |
| slow_cold | level shift | | 0.119 | 0.141 | 0.456 | 0.244 | `/tmp/runs/dcbench/new_dnl_sc1` |
| slow_cold | replica | 0.175 | 0.128 | 0.292 | 0.299 | 0.244 | `/tmp/runs/dcbench/vbuf2_slow_cold` |
| fast_hot | replica | 0.917 | 0.132 | 0.210 | 0.784 | 0.147 | `/tmp/runs/dcbench/vbuf2_fast_hot` |

The CI seeds give these ranges over the ten samples at each corner (`signoff sim -j 1 benches/long.toml dnl --corner CORNER --samples 10`, schematic, replica VBUF). The slow_cold run is `/tmp/runs/dcbench/vbuf2_sc_s10`, whose decode still carried a nodeset of 0.31 V on VBUF, which moves no figure. The tt and fast_hot runs are `/tmp/runs/dcbench/vbuf3_tt_s10` and `/tmp/runs/dcbench/vbuf3_fast_hot_s10`.

| Corner | vlo_v | vbuf_v | source_margin_v | cascode_margin_v | switch_margin_v | buffer_margin_v | carry_max_lsb |
|---|---|---|---|---|---|---|---|
| tt | 0.963 to 1.144 | 0.428 to 0.655 | 0.159 to 0.234 | 0.070 to 0.188 | 0.213 to 0.300 | 0.454 to 0.678 | 0.088 to 0.223 |
| slow_cold | 0.661 to 0.798 | 0.130 to 0.295 | 0.197 to 0.276 | 0.062 to 0.141 | 0.239 to 0.311 | 0.254 to 0.415 | 0.100 to 0.253 |
| fast_hot | 1.335 to 1.514 | 0.842 to 1.064 | 0.106 to 0.173 | 0.037 to 0.162 | 0.150 to 0.237 | 0.707 to 0.927 | 0.078 to 0.188 |

With the level-shift VBUF at slow_cold, the least switch margin was 0.085 V and the least buffer margin 0.440 V. The replica raises the least switch margin to 0.239 V there, and to 0.150 V at fast_hot, and every buffer keeps at least 0.254 V. Every source keeps at least 0.106 V.

The cascode sets the least margin in every sample but one. These samples keep less than 0.1 V:

| Corner | Sample | stack_margin_min_v | Cell |
|---|---|---|---|
| tt | 10 | 0.070 | 3 |
| slow_cold | 10 | 0.062 | 3 |
| fast_hot | 1 | 0.089 | 28 |
| fast_hot | 6 | 0.098 | 29 |
| fast_hot | 8 | 0.099 | 9 |
| fast_hot | 10 | 0.037 | 3 |

## Open

The cascode row above misses 0.1 V, and VBUF does not reach it. The cascode's VDS is SRC minus the source drain, that is VLO plus a switch source-gate voltage, minus VBC plus a cascode source-gate voltage. VLO alone spreads by 0.18 V over the ten samples at each corner (sigma 38 to 49 mV), so the fix lies in the VLOB replica that places VLO, or in VBC. The clocked load costs the cascode 37 mV against the idle level at tt.

## Bias loop and start-up

The replica adds no node to the bias loop, and the larger gate of MV adds an estimated 0.2 pF to VBP. Both benches pass at the three corners with the replica (`signoff sim -j 1 signoff/idac.toml bias_loop --corner tt,slow_cold,fast_hot` and the same for `startup`, schematic, `/tmp/runs/dcbench/vbuf2_bias_loop` and `/tmp/runs/dcbench/vbuf2_startup`):

| Corner | phase_margin_deg | unity_mhz | settle_us |
|---|---|---|---|
| tt | 76.1 | 0.614 | 3.43 |
| slow_cold | 71.1 | 0.649 | 3.60 |
| fast_hot | 80.0 | 0.545 | 3.59 |

The startup bench reads VBP and the array current, not VBUF.
