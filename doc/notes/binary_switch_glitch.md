# Binary cells: switch pair scaled to the cell current

Each binary cell now has its own switch schematic, `binary_switch0` to `binary_switch4`, written by `tools/gen_arrays.py` (`make arrays`). The switch pair runs at a unary switch's current density, and the buffers at a unary buffer's density with the 2 uA keep-alive included. The keep-alive sources are those of `cell_switch`. A dummy gate on AVDD at each gate (MDP, MDN) restores the gate load that the driver sees, so the binary gates cross when the unary gates do.

| Cell | Current | Switch W/L | Buffer W/L | Dummy gate W/L |
|---|---|---|---|---|
| unary (`cell_switch`) | 64 uA | 4u/0.45u | 8u/0.45u | none |
| binary_switch0 | 2 uA | 0.15u/0.6u | 0.5u/0.45u | 2.65u/0.45u |
| binary_switch1 | 4 uA | 0.25u/0.5u | 0.75u/0.45u | 2.6u/0.45u |
| binary_switch2 | 8 uA | 0.5u/0.45u | 1.2u/0.45u | 2.45u/0.45u |
| binary_switch3 | 16 uA | 1u/0.45u | 2.2u/0.45u | 2.1u/0.45u |
| binary_switch4 | 32 uA | 2u/0.45u | 4.1u/0.45u | 1.4u/0.45u |

## Failure

Every binary cell used the unary `cell_switch`. The falling gate of a 4u switch pulls the same charge from SRC in every cell, but a 2 uA cell needs far longer to recharge its SRC node than a 64 uA cell. On the 511 to 512 update, the falling gate of binary cell 0 pulled its SRC node from 1.71 to 1.19 V, and the output lost that charge while the node recovered (about 1.8 ns, against 0.6 ns for a unary cell).

## Fix

Scaling the switch width with the current makes the charge drawn from SRC for each uA the same as in a unary cell. Two details needed more than a plain scale:

- The gate load. Without the dummy gates, the binary gates of the narrowest cell crossed 57 ps before a unary cell's. A dummy with the whole missing gate area crossed 24 ps late, because a gate whose channel sits on AVDD is inverted over more of the swing than a switch whose channel sits on SRC. The dummy therefore carries 0.7 of the missing area.
- The narrow channel. At the kit's minimum width of 0.15 um the threshold is lower, so with L = 0.45 um the SRC node of binary cell 0 sat 0.17 V below a unary cell's at fast_hot, and its switch margin fell to 0.091 V. Switch lengths of 0.6 um (cell 0) and 0.5 um (cell 1) bring the gate drive back to just under a unary switch's, so SRC stays below the unary SRC and no binary cascode loses margin.

## Results

Every figure is from the schematic. The glitch bench reads two areas against a flat level over 1 ns before to 9 ns after the update: `impulse_pvs` on 511 to 512 against the ideal step, and `hold_area_pvs` on an update that holds code 1023. The sequence is `[511] * 4 + [512] * 3 + [1023] * 3`, and the hold is read on the second update that holds 1023.

Glitch at tt (`signoff sim signoff/idac.toml glitch --corner tt --samples 0 --out /tmp/runs/binary/RUN`):

| Circuit | Run | impulse_pvs | hold_area_pvs |
|---|---|---|---|
| unary switch in every binary cell | glitch_before_tt | 6.09 | 8.49 |
| scaled switches, L = 0.45 um throughout (superseded) | glitch_after_tt | 0.989 | 8.32 |
| scaled switches as built | glitch_final_tt | 0.991 | 8.31 |

The impulse now meets the 1 pV*s stretch goal at tt, with only 9 fC to spare. The hold area barely moved, because it comes from the VLO kick that every update shares, not from the binary cells.

Stack at code 1023 (`signoff sim signoff/idac.toml dnl --corner CORNER --samples 0 --out /tmp/runs/binary/RUN`), before and after:

| Corner | switch_margin_v | buffer_margin_v | stack_margin_min_v | full_scale_ma | carry_max_lsb |
|---|---|---|---|---|---|
| tt, before | 0.261 | 0.532 | 0.173 | 2.0417 | 0.047 |
| tt, after | 0.245 | 0.701 | 0.173 | 2.0417 | 0.043 |
| slow_cold, before | 0.289 | 0.299 | 0.131 | 2.0418 | 0.052 |
| slow_cold, after | 0.275 | 0.458 | 0.131 | 2.0418 | 0.049 |
| fast_hot, before | 0.197 | 0.784 | 0.144 | 2.0417 | 0.044 |
| fast_hot, after | 0.181 | 0.981 | 0.144 | 2.0417 | 0.037 |

The before runs used the tree at the glitch bench change, the after runs `dnl_final_CORNER`. The least stack margin is still a unary cascode's at every corner.

With the ten mismatch seeds at slow_cold (`signoff sim signoff/idac.toml dnl --corner slow_cold --samples 10 --out /tmp/runs/binary/dnl_final_slow_cold_seeds`), the switch margin spans 0.235 to 0.295 V and the buffer margin 0.396 to 0.576 V. The worst DNL at the major carries is 0.305 LSB (seed 6) and the full-scale current 2.029 to 2.049 mA. The stack margin row still misses at 0.070 V (seed 10), on a cascode as before the change.

The step bench at tt (`signoff sim signoff/idac.toml step --corner tt --samples 0 --out /tmp/runs/binary/step_final_tt`) settles in 5.94 ns with the switches as built, and its kick error is 0.309 LSB.

The gate crossing was compared in a copy of `benches/blocks/cell_path.sp` with one more unary driver and one driver for each binary switch, all on the same latch and toggle lines, each gate with 10 fF and each SRC fed by an ideal source of the cell current. It was run by hand with ngspice at tt in `/tmp/runs/binary/skew` (no dummy, and the full missing area) and `/tmp/runs/binary/skew2` (0.7 of it, L = 0.45 um throughout, superseded), and with the switches as built in `/tmp/runs/binary/skew3`. With 0.7 of the area, every binary cell crossed within 0.9 ps of the unary cell at both updates, in both sets of sizes.
