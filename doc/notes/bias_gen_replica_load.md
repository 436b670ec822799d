# bias_gen: replica drain load

The replica drain (node IREF) carries the diode load MD, which sets the node's resistance near 46 kohm so that the IREF pole sits near 3 MHz, above the loop's unity gain. MD's current is cancelled by MPC, which feeds the node through MDT. Both currents are ratioed copies of the start bias current in MNB. The loop forces MP3 to carry MN3's current, MPD copies MP3, M2 carries MPD's current and MD copies half of M2 at the same gate voltage, so MD carries half of MNB's current. MPC is half of MPB, which carries MNB2's copy of the same current. The replica therefore carries IREF, and the error is only the mismatch between the two chains.

## Failure

With MPB and MPC at L = 8 um, MPC delivered 2.2 % more than MD drew, because MPC sits at about 1.73 V of source-drain voltage and its reference diode MPB at 1.37 V. The replica then carried IREF minus about 35 nA.

| Run (schematic) | Corner | MD current | MPC current | Replica current |
|---|---|---|---|---|
| `benches/blocks/bias_cell.sp` | tt | 1.719 uA | 1.753 uA | 19.966 uA |
| `benches/blocks/bias_cell.sp` | slow_cold | 1.034 uA | 1.062 uA | 19.971 uA |
| `benches/blocks/bias_cell.sp` | fast_hot | 3.153 uA | 3.189 uA | 19.964 uA |

This met the 0.5 % limit, but the cancellation depended on channel-length modulation of an 8 um device and MD's share of the node current reached 16 % at fast_hot.

## Fix

MPB, MPC and the new MPZ were lengthened to 16 um at the same W/L, which halves the effect of the voltage difference. You can read the result as `replica_error_pct` from `benches/blocks/bias_cell.sp` (schematic, IREF ideal at 20 uA):

| Corner | replica_error_pct |
|---|---|
| tt | 0.080 |
| slow_cold | 0.070 |
| fast_hot | 0.068 |

Note that the figure is taken from the replica's own drain current, so it must be rerun whenever MD, MPC or the bias chain is resized.
