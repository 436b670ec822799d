# Cell stack: charge into VLO on hold and switch

cell_driver toggles a dummy copy of its gate pair on every update where its cell holds, so that the charge it returns into VLO does not depend on the data. The driver and its dummy are described in `doc/notes/driver_dummy_glitch.md`.

## Charge as built

`benches/blocks/cell_path.sp` runs one cell with bias_gen, low_rail and the clock tree returned to AVSS as in `idac_core`, with 10 fF of MIM on each switch gate and 360 fF on each of CLKA, CLKAB, T and TB. The cell switches at two updates and holds at the next two, so that each polarity of the toggle pair meets a switch and a hold, and the bench integrates the current of the driver's and the latch's VLO pins over each update (`signoff sim benches/long.toml cell_path --corner CORNER --samples 0`, run folders `/tmp/runs/driver/cell4_CORNER`, schematic):

| Corner | driver switch fC | driver hold fC | driver mismatch | latch switch fC | latch hold fC | cell mismatch |
|---|---|---|---|---|---|---|
| tt | 69.4 | 69.6 | 0.3 % | 67.1 | 29.4 | 38 % |
| slow_cold | 71.9 | 69.1 | 4.0 % | 61.1 | 27.0 | 38 % |
| fast_hot | 69.4 | 68.2 | 1.8 % | 71.1 | 30.2 | 43 % |

The mismatch is the switch charge against the hold charge. The 38-device driver that came before missed by 31 %, 6.6 % and 70 % at tt, slow_cold and fast_hot, in the same bench with the tree returned to VLO.

The clock tree no longer returns any charge into VLO.

## Open

The latch draws 34 to 41 fC more on a switch than on a hold at every corner, because its own nodes toggle only when the data changes. The cell as a whole (latch and driver) therefore still draws 38 to 43 % more on a switch. A dummy that also carried the latch's extra charge would balance the cell, but it would put the driver alone about 35 % out by the same measure. This remains under `vlo_kick` in the open list.

## Earlier failure

The dummy gates dgp and dgn once lacked the 10 fF of wire that each real switch gate carries. The earlier bench then gave 150 fC on a switching update against 65 fC on a hold at tt (latch and driver together). CDGP and CDGN, kit MIM capacitors of 2.5 um by 2.5 um from the dummy gates to AVDD, copy the wire.

## Drift attempts

The VLO period mean moved by 4.13, 4.85 and 1.42 mV over the sine record at tt, slow_cold and fast_hot (sine bench in CI, schematic) against 1 mV. Each attempt is judged first on `vlo_drift_mv` of the step bench, which was 3.56 mV at tt (`signoff sim signoff/idac.toml step --corner tt --samples 0`, schematic) and 6.32 mV at fast_hot (`--out /tmp/runs/latch/step_fast_hot_before`).

1. The latch of `latch_clock_feedthrough.md` (KG inverter, narrow write clock PMOS) draws 29.7 fC more on a switch than on a hold at fast_hot in the cell bench, against 41.2 fC. The step bench at fast_hot gave 4.57 mV (`--out /tmp/runs/latch/step_fast_hot_after`), with settle_ns, kick_error_lsb and lv_stress_max_v no worse. At tt the step bench gave 2.41 mV against 3.56 mV, with settle_ns 5.78 (5.97 before), kick_error_lsb 0.286 (0.330) and lv_stress_max_v 0.606 V (0.609) (`--out /tmp/runs/latch/step_tt_after`). The latch is kept. The sine has not been rerun with it, so the `vlo_settled` row stays open.

### Attempt 3: a separate low rail for the latches

The 36 latches now sit on their own rail VLOL, from a second instance of low_rail (`xlowl` in `idac_array`) with its gate on the same VLOB. VLO carries only the drivers' charge, which the dummy toggle keeps within 0.3 to 4 % from a switch to a hold. VLOL is threaded through `idac_array`, `idac_analog` and `idac_core` to the latch pin of `idac_slice`. The predict and dnl decks pass the new pin of `idac_array` on, and the planted fault `swapped_binary_enables` was redrawn on the new slice lines. The step bench now holds the second follower's MF and MC in `lv_stress_max_v`, and VLOL and the follower's FD and CG among the hv nodes.

Since the step bench stopped its clock after the last update, its `vlo_drift_mv` compares the first clocked period with the last period of the static tail. It therefore reads mostly how far VLO rises from idle when clocked, and only in small part the data. The period means of VLO in the step record at tt show both parts. Before the change VLO sat at 946.4 mV on a hold and 949.8 mV in the period of the full-scale update. With the latch rail it sits at 932.4 and 931.8 mV, so the switching update no longer lifts VLO, and the clocked level is 14 mV lower.

Step bench at tt, extracted unary array and schematic cells (`signoff sim signoff/idac.toml step --corner tt --out /tmp/runs/latchrail/step_tt_base` on the circuit before and `--out /tmp/runs/latchrail/step_tt_att` on the attempt):

| Figure | before | after |
|---|---|---|
| vlo_drift_mv | 49.10 | 33.44 |
| vlo_kick_mv | 44.77 | 26.29 |
| kick_error_lsb | 0.687 | 0.501 |
| kick_error_period_lsb | 0.288 | 0.263 |
| period_offset_lsb | 0.410 | 0.248 |
| settle_ns | 5.764 | 5.081 |
| settle_static_ns | 7.889 | 5.671 |
| latency_ns | 1.869 | 1.865 |
| vlo_peak_v | 0.983 | 0.953 |
| stack_margin_min_v | 0.171 (switch, cell 31) | 0.144 (switch, cell 25) |
| cascode_margin_v | 0.174 | 0.196 |
| lv_stress_max_v | 0.546 | 0.544 |
| hv_stress_max_v | 4.118 | 4.118 |
| hv_over_avdd_mv | 433.3 | 433.3 |
| hv_under_avss_mv | 518.2 | 518.3 |
| reset_power_mw | 8.371 | 9.111 |

The lower VLO turns the ON switches harder, which takes 27 mV of margin from the switch and gives 22 mV to the cascode. The second follower's lv devices stay at or below the worst lv device elsewhere, since the step bench's lv figure did not move when they were added to it. The second follower draws 0.74 mW, and its MIM and MOS decoupling take as much area as the first.

The sine at tt (`signoff sim signoff/idac.toml sine --corner tt --out /tmp/runs/latchrail/sine_tt_full`, extracted unary array, 2686 s of CPU) gave vlo_drift_mv 3.58 against 8.86 in the last CI, with sfdr_dbc 71.34, sfdr_settled_dbc 70.14 and power_mw 14.22. The row is still missed. The sine was not rerun on the circuit before the change, so SFDR and power have no figure from this record to compare with. In the step record VLO is still about 3 mV short of its clocked level in the period from 40 to 50 ns, so the rest of the drift is likely the rail settling from idle after the clock starts, which a record of the sine's VLO must confirm.

The function bench at fast_hot (`signoff sim signoff/idac.toml function --corner fast_hot --out /tmp/runs/latchrail/function_fast_hot_att`, extracted unary array) gave hold_margin_ns 0.561 against 0.562 in the last CI, setup_margin_ns 4.008 and code_error_lsb 0.070, so every latch still writes and holds its driver.

At slow_cold the operating point first found VLO and VLOL both near 0 V, and the transient stopped at 0.8 ps (`--corner slow_cold --out /tmp/runs/latchrail/step_slow_cold_att`). A nodeset of 1.0 V on VLOL, as VLO already has, is added to `benches/include/start.sp`. The deck of that run with the nodeset added, run through `ngspice -b run.sp` and `tools/idac_measure.py step` (extracted unary array, /tmp/runs/latchrail/var_sc_nodeset), started from VLO and VLOL at 0.610 V, the level of the circuit before. Against `--out /tmp/runs/latchrail/step_slow_cold_base` on the circuit before, it gave vlo_drift_mv 30.38 (43.90 before), vlo_kick_mv 24.31 (39.19), kick_error_lsb 0.527 (0.723), settle_ns 3.45 (5.39), latency_ns 2.211 (2.215), stack_margin_min_v 0.140 (0.121, cascode), lv_stress_max_v 0.544 (0.586), hv_stress_max_v 3.955 (3.955) and reset_power_mw 8.14 (7.53). The runs at tt and the function run at fast_hot were made before the nodeset was added and found the right operating point without it.

A copy at half size was run as the step deck at tt that signoff generated for the attempt, with MF 680u, MC 800u, RBIAS 165u, CDEC 15 plates, MCAP 2000u and CGB 2 plates in the second follower, through `ngspice -b run.sp` and `tools/idac_measure.py step` (schematic cells, extracted unary array, run folder /tmp/runs/latchrail/var_half). It gave vlo_drift_mv 34.86, vlo_kick_mv 26.43, kick_error_lsb 0.503, settle_ns 5.077, stack_margin_min_v 0.145 and reset_power_mw 8.741, so VLO is within 1.5 mV of the full copy in every period. VLOL stayed between 6 mV below and 36 mV above VLO over the record, and the copy's MF and MC saw at most 0.549 V. It saves 0.37 mW and half the second rail's area, but the sine has not been run with it.

The second low_rail is kept, because it lowers the drift of the sine at tt from 8.86 to 3.58 mV and every step figure improves or holds except the switch margin at tt, which stays 44 mV above its limit, and the power. The sine at slow_cold and fast_hot, and the step at fast_hot, have not been run with it. The dnl bench still lifts VLO to the clocked peak of the circuit before (0.986 V at tt against 0.953 V now), which leaves its stack margin pessimistic. The dnl bench at tt with the new pin (`signoff sim signoff/idac.toml dnl --corner tt --samples 0 --out /tmp/runs/latchrail/dnl_tt_att`) gave full_scale_ma 2.041 and carry_max_lsb 0.051.
