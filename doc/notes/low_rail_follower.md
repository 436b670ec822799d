# low_rail: follower device and VLO kick

VLO is the source of a PMOS follower MF whose gate is at VLOB and whose n-well is tied to VLO. RBIAS feeds it from AVDD, and every falling gate of the latches and drivers returns its charge into VLO. MF passes that current to AVSS through a cascode MC, so that neither thin-oxide device sees all of VLO. VLO is decoupled by a MIM bank to AVSS and by an hv PMOS gate capacitor to AVDD placed under the MIM.

| Device | Model | Size | Connection |
|---|---|---|---|
| MF | sg13_lv_pmos | w=680u l=0.15u ng=68 | source and well VLO, gate VLOB, drain FD |
| MC | sg13_lv_pmos, own n-well | w=1600u l=0.15u ng=160 | source and well FD, gate CG, drain AVSS |
| MS | sg13_hv_nmos | w=2u l=1u | drain VLO, gate VLOB, source CG |
| RS | rhigh | w=0.5u l=150u | CG to AVSS, 1.0 uA at fast_hot |
| RBIAS | rppd | w=2u l=82.5u | AVDD to VLO, 216 uA at tt |
| CDEC | cap_cmim | 30 of 30u x 30u | VLO to AVSS, 40.6 pF |
| MCAP | sg13_hv_pmos | w=4000u l=5u ng=800 | gate VLO, the rest AVDD |
| CGB | cap_cmim | 4 of 30u x 30u | VLOB to AVSS at MF's gate, 5.4 pF |

## Device ratings

An hv follower does not fit at slow_cold. VLO must sit near 0.7 V there, while an hv PMOS needs 0.75 to 0.82 V of source-gate voltage at 0.05 to 0.5 uA/um (kit models, ss, -40 C), so VLOB would have to lie below AVSS. MF therefore stays a thin-oxide sg13_lv_pmos. With its drain at AVSS it saw all of VLO from source to drain, up to 1.49 V at fast_hot against its 1.2 V rating (R20).

An hv device in MF's drain does not fix this at every corner. An hv PMOS cascode holds its source at least one hv source-gate voltage above AVSS, which at slow_cold is above VLO. An hv NMOS only acts as a resistor there, and its drop would follow the rail current, which is about 0.2 mA at idle and several mA during each kick, so MF would leave saturation exactly when it must sink the kick. The drain device is therefore a second lv PMOS. Its gate CG sits one hv NMOS gate-source voltage below VLOB, so the split follows the corner:

| Corner | VLOB (V) | CG (V) | FD (V) | MF source-drain (V) |
|---|---|---|---|---|
| slow_cold | 0.18 | 0 (MS off) | 0.46 | 0.21 |
| fast_hot | 1.13 | 0.43 | 0.60 | 0.75 |

These are idle levels of the kick bench. The bench prints the worst |VDS|, |VGS| and |VGD| of MF and MC over the whole record (operating point, idle and 32 updates), and of the replica diode MFR in `bias_gen`, whose VGS equals its VDS.

| Corner | Design | mf_vds_max_v | mf_vgs_max_v | mf_vgd_max_v | mc_vds_max_v | mc_vgs_max_v | mc_vgd_max_v | mfr_vds_max_v | mf_vds_min_v |
|---|---|---|---|---|---|---|---|---|---|
| tt | drain at AVSS | 1.127 | 0.502 | 0.626 | | | | 0.396 | 1.027 |
| tt | cascoded | 0.636 | 0.490 | 0.229 | 0.622 | 0.431 | 0.194 | 0.396 | 0.532 |
| slow_cold | drain at AVSS | 0.802 | 0.613 | 0.189 | | | | 0.500 | 0.701 |
| slow_cold | cascoded | 0.238 | 0.612 | 0.481 | 0.671 | 0.535 | 0.139 | 0.500 | 0.146 |
| fast_hot | drain at AVSS | 1.494 | 0.347 | 1.148 | | | | 0.252 | 1.399 |
| fast_hot | cascoded | 0.797 | 0.334 | 0.536 | 0.824 | 0.266 | 0.564 | 0.252 | 0.691 |

Every lv device now stays below 0.83 V on every terminal pair, so MFR and the rest of bias_gen need no change. The least source-drain voltage of MF over the last period (mf_vds_min_v) is 0.146 V at slow_cold, which keeps it saturated at its weak-inversion density. With five mismatch seeds at fast_hot, VLO at idle spans 1.324 to 1.387 V, the worst lv VDS 0.802 to 0.838 V and the worst VGD 0.545 to 0.582 V. With five seeds at slow_cold, VLO at idle spans 0.648 to 0.700 V and MF keeps at least 0.126 V from source to drain. These are the final design with the larger MCAP of attempt 1 below (`signoff sim -j 2 benches/long.toml low_rail_kick --corner CORNER --samples 5 --out /tmp/runs/lowrail/att1_CORNER_seeds`, schematic).

### Failures met on the way

The cascode lowers MF's source-drain voltage at slow_cold from 0.67 V to about 0.2 V. Through DIBL of the 0.15 um device this raised VLO by 16 mV with MF at 400u. MF was widened to 680u, which brings VLO at slow_cold back within 2.4 mV (idle) and 0.8 mV (clocked) below its earlier level. At tt and fast_hot VLO is now 11 to 12 mV lower, where the switch has margin to spare.

The cascode node FD rises with the rail current during each kick and couples into VLOB through MF's gate, and the wider MF couples more of the VLO kick as well. VLOB then moved by 24 mV peak to peak at each update, against 10.5 mV before, and the output error at tt rose by 8 %. CGB at MF's gate brings VLOB back to 10.6 mV.

## Kick bench

`benches/blocks/low_rail_kick.sp` runs bias_gen, low_rail and one unary cell steered to OUTP with its switch gate on VLO. From 100 ns on, two inverter pairs with MIM loads fall alternately every 10 ns into VLO. Each update returns 5.66 pC at tt (load_charge_pc, the integral of the load current into VLO), the charge of 36 latches and drivers on a switching update. The clock tree is not part of that load, because `idac_core` returns it to AVSS (R27). The fixed MIM returns 6.17 pC at slow_cold and 5.04 pC at fast_hot, while the latches and drivers draw about 4.8 and 6.7 pC there (`stack_vlo_charge.md`), so the bench is pessimistic at slow_cold and optimistic at fast_hot by about 25 %.

The cell error is the cell current 4 ns after the update against its mean over the period, and the output error scales it by the 36 cells whose SRC follows VLO. That current is read at one instant, and a 20 ps step moved it by up to 7 %. The bench now limits the step to 10 ps, where a 5 ps step agrees within 0.2 %. The bench also prints rail_conductance_ms, the DC conductance of VLO at idle for 100 uA pushed into it, with VLOB from bias_gen.

| Corner | Design | vlo_idle_v | vlo_active_v | vlo_kick_mv | output_error_lsb | low_rail_power_mw | rail_conductance_ms |
|---|---|---|---|---|---|---|---|
| tt | drain at AVSS | 0.995 | 1.054 | 96.6 | 2.44 | 0.715 | 6.25 |
| tt | cascoded | 0.984 | 1.042 | 96.6 | 2.33 | 0.715 | 6.46 |
| slow_cold | drain at AVSS | 0.675 | 0.728 | 97.9 | 2.50 | 0.602 | 7.31 |
| slow_cold | cascoded | 0.672 | 0.727 | 97.5 | 2.50 | 0.599 | 7.34 |
| fast_hot | drain at AVSS | 1.359 | 1.426 | 90.8 | 2.31 | 0.826 | 5.13 |
| fast_hot | cascoded | 1.347 | 1.414 | 91.0 | 2.23 | 0.826 | 5.20 |

The cascoded rows, with MCAP at its earlier 2000u, come from `signoff sim benches/long.toml low_rail_kick --corner CORNER --samples 0 --out /tmp/runs/lowrail/kick3_CORNER` (schematic). The rows with the drain at AVSS come from the same generated deck with the earlier low_rail netlist put in its place and run with `ngspice -b run.sp` (schematic, /tmp/runs/lowrail/var/k3_old_CORNER). With the clock-tree load still on VLO and the 20 ps step, the earlier bench read 3.92, 4.10 and 3.94 LSB at tt, slow_cold and fast_hot.

The follower bias was left where it was. The low rail draws 0.715 mW at tt, slightly above its 0.7 mW budget, as it did before this change.

The bench takes 49.9 s of CPU at tt and 56.7 s at slow_cold (`/usr/bin/time` around `signoff sim`), against 35.4 s and 36.7 s before the 10 ps step and the conductance points.

## Output error after the kick

The plan allows an output error of at most 0.1 LSB 4 ns after an update (R22). The error follows the slope of VLO at 4 ns, and 1 mV/ns on VLO reads about 0.5 LSB, so the limit asks for less than 0.2 mV/ns. The charge of an update raises VLO within the first nanosecond, and MF then sinks it with the conductance of its weak-inversion current, so the rail approaches its level with a time constant of a few nanoseconds. To read below 0.2 mV/ns at 4 ns, that time constant would have to be under about 0.7 ns. With the 100 pF or so on VLO this takes some 150 mS, and a weak-inversion follower gives about 28 mS/mA, so it would draw several milliamperes against a budget of 0.7 mW. A larger capacitor lowers the slope only in proportion, and the MIM area already makes the decoupling the largest block after the array.

| Attempt | Change | output_error_lsb tt | slow_cold | fast_hot | Kept |
|---|---|---|---|---|---|
| start | cascoded follower, MCAP 2000u | 2.33 | 2.50 | 2.23 | |
| 1 | MCAP 4000u, so that its 20000 um2 of gate fills the footprint of CDEC and CGB | 1.48 | 1.54 | 1.38 | yes |
| 2a | flipped-voltage follower, MF's drain on the shunt gate | 0.60 | 1.17 | 0.08 | no |
| 2b | as 2a, with the cascode MC kept between MF and the shunt gate | 0.48 | 1.18 | 0.27 | no |
| 3 | as 2b, MF narrowed to 130u and RBIAS lengthened to 84u | 0.81 | 1.48 | 0.51 | no |

Attempt 1 adds no area, because MCAP lies under the MIM. It lowers the kick by only 2 mV (94.9 mV at tt), but it adds to the capacitance that the tail of the recovery sees. VLO, the power and the terminal voltages move by less than 5 mV and 1 %, and the five seeds read 1.48 to 1.61 LSB at slow_cold and 1.35 to 1.41 LSB at fast_hot. These figures come from `signoff sim benches/long.toml low_rail_kick --corner CORNER --samples 0 --out /tmp/runs/lowrail/att1_CORNER` (schematic), and the bench then takes 61.7 s of CPU at tt and at slow_cold. The startup bench still settles in 3.41 us at tt and 3.58 us at slow_cold.

Attempt 2 made the rail a flipped-voltage follower. MF (300u) carries a fixed 150 uA, sunk at its drain by an hv NMOS mirror from an rhigh reference on AVDD. That drain drives the gate of an lv NMOS shunt (300u, 0.13u) from VLO to AVSS, which sits under an hv NMOS cascode with its gate at 0.45 AVDD, and 150 fF of MIM couple VLO to the shunt gate. The loop holds VLO within 8 mV from idle to full activity, and rail_conductance_ms reads 92 (2a) and 211 (2b) at tt. In 2a MF's drain sits one lv NMOS gate-source voltage above AVSS, which is 0.16 V at fast_hot, so MF saw 1.22 V. In 2b every lv device stays within 0.98 V. Attempt 2 was not kept for three reasons. The rail no longer rises with activity, so its clocked level falls by 58 mV at tt and 73 mV at slow_cold (0.654 V against 0.727 V), and the switch loses that much margin. MF leaves saturation during the kick at slow_cold (0.06 V). The reference and the cascode divider add 1.7 % to the power of the low rail.

Attempt 3 narrowed MF to bring the stiff level back up and lengthened RBIAS to pay for the reference. The clocked level still came out 45 mV low at slow_cold and 21 mV high at fast_hot, because the mirror current follows rhigh and AVDD instead of the replica, and the lower gm of the narrow MF gave back most of the gain.

Attempts 2 and 3 were run as the kick deck that signoff generates at each corner, with low_rail replaced by the variant and a few probe lines added, through `ngspice -b run.sp` (schematic, run folders /tmp/runs/lowrail/var/f_f1_CORNER, f2_f2_CORNER and f2_f3_CORNER). Only the flipped-voltage follower came near the limit at tt. To use it, its reference must copy the replica current of bias_gen, its level must be centred on the earlier clocked VLO at every corner, and its loop needs a stability check at idle and under the full load. The kick remains open at 1.38 to 1.54 LSB without mismatch and up to 1.61 LSB with the seeds.
