# low_rail: follower device and VLO kick

VLO is the source of a PMOS follower MF whose gate is at VLOB and whose n-well is tied to VLO. RBIAS feeds it from AVDD, and every falling gate of the latches, drivers and clock tree returns its charge into VLO, which MF passes to AVSS. VLO is decoupled by a MIM bank to AVSS and by an hv PMOS gate capacitor to AVDD placed under the MIM.

## Device choice

An hv follower does not fit at slow_cold. VLO must sit near 0.7 V there, while an hv PMOS needs 0.75 to 0.82 V of source-gate voltage at 0.05 to 0.5 uA/um (kit models, ss, -40 C), so VLOB would have to lie below AVSS. MF therefore stays a thin-oxide sg13_lv_pmos. Its source-drain voltage equals VLO, which exceeds the 1.2 V rating at fast_hot (1.36 V idle, 1.46 V active from `low_rail_kick.sp`). This remains open.

## Kick

`benches/blocks/low_rail_kick.sp` loads VLO with two inverter pairs whose MIM loads return, at tt, about 8.2 pC at each update (36 latches and drivers plus half the clock tree) and 2.6 pC half a period later. The cell error is the cell current 4 ns after the update against its mean over the period, and the output error scales it by the 36 cells whose SRC follows VLO. The figures are from the schematic.

| Corner | Design | vlo_idle_v | vlo_active_v | vlo_kick_mv | output_error_lsb | low_rail_power_mw |
|---|---|---|---|---|---|---|
| tt | earlier | 0.922 | 1.033 | 168 | 6.82 | 0.52 |
| tt | present | 0.995 | 1.089 | 120 | 3.92 | 0.72 |
| slow_cold | earlier | 0.631 | 0.732 | 165 | 6.35 | 0.43 |
| slow_cold | present | 0.675 | 0.760 | 123 | 4.10 | 0.60 |
| fast_hot | earlier | 1.264 | 1.388 | 165 | 7.31 | 0.60 |
| fast_hot | present | 1.359 | 1.464 | 111 | 3.94 | 0.83 |

The present design raises the follower bias to 205 uA at tt (RBIAS 82 um, MF 400 um at the replica's density) and adds MCAP. The limit of 0.1 LSB at 4 ns is missed by a factor of about 40. VLO recovers with the mean load current over its capacitance (about 1 mA into 100 pF or more), so the slope 4 ns after an update stays near 4 mV/ns for any follower inside the power budget. When the charge is equal on every update, this error repeats in every period and acts as a gain term on the settled output. You should read the sine and step benches for its effect on the rows.
