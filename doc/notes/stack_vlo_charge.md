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
2. A separate follower for the latches from the same VLOB (a second low_rail on its own rail VLOL), so that only the drivers' matched charge reaches VLO, was prepared but not simulated.
