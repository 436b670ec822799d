# Clock tree return rail

With the clock tree between AVDD and VLO, the step bench at tt showed the full-scale output dipping by 12 LSB at every update and by 3 LSB half a period later, when CLKA rises. VLO kicked by 116 mV, and the settling figure was 33.6 ns because the output never stayed in the 0.5 LSB band (`benches/step.sp`, tt, schematic).

## Cause

Every ON switch has its gate at VLO, so its source (SRC) follows VLO. A kick on VLO charges the 28 fF of every SRC node and moves the steered current until VLO recovers. The clock tree's buffers returned about 5 pC a cycle into VLO, as much as the 36 drivers and latches together, and half of it arrived at the rising edge of CLKA, in the middle of the settling window.

## Fix

The tree's low rail is tied to AVSS in `idac_core`, so CLKA, CLKAB and the toggle pair swing from 0 to AVDD. The latch's clocked NMOS have their sources at VLO, and a gate at 0 V turns them off harder. The transmission gates of the driver's dummy path take the wider swing the same way. The step bench at tt then gave a 53 mV VLO kick, a 5.6 LSB dip for about 1 ns at each update, under 0.6 LSB for the rest of the period, and a settling time of 6.0 ns.

The remaining dip comes from the drivers and latches, which still return their charge into VLO. It is the same at every update, whether the code changes or not, so it is read as part of the next update and not of the step before it. It is listed as open under vlo_kick in `signoff/pending`.

## Block benches with the tree as built

`benches/blocks/cell_path.sp` and `benches/blocks/clock_path.sp` once returned the tree to VLO, so their crossing, settling and charge figures described a circuit that is not built. Both now take the clock through sg13g2_buf_4, clock_shifter and clock_tree with the tree's low rails on AVSS, as `idac_core` does. Each switch gate carries 10 fF of MIM and each of CLKA, CLKAB, T and TB carries 360 fF. clock_path takes VLO from bias_gen and low_rail instead of a controlled-source model of the rail. Both benches now run the 24-device cell_driver (`doc/notes/driver_dummy_glitch.md`).

The figures below are from the schematic, with `signoff sim benches/long.toml BENCH --corner CORNER --samples 0` (run folders `/tmp/runs/driver/cell4_CORNER` for cell_path and `/tmp/runs/driver/clock3_CORNER` for clock_path). The charge figures are in `doc/notes/stack_vlo_charge.md`.

| Figure | Bench | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| crossing_above_vlo_v | cell_path | 0.044 | 0.031 | 0.059 | at most 0.3 |
| latch_driver_delay_ns | cell_path | 0.399 | 0.429 | 0.408 | at most 1.2 at slow_cold |
| src_rise_mv | cell_path | 46.8 | 39.4 | 54.5 | |
| src_dip_mv | cell_path | 256 | 228 | 281 | |
| cascode_margin_v, settled at full scale | cell_path | 0.202 | 0.145 | 0.208 | at least 0.1 |
| cascode_margin_switching_v | cell_path | 0.156 | 0.104 | 0.155 | |
| settle_ns, to 1 % of 64 uA | cell_path | 1.90 | 2.02 | 1.96 | |
| clk_to_clka_ns | clock_path | 0.784 | 1.028 | 0.718 | at most 1.0 at slow_cold |
| clock_shifter_delay_ns | clock_path | 0.510 | 0.716 | 0.451 | |
| clka_pair_skew_ps | clock_path | 210 | 216 | 212 | |
| toggle_skew_ps | clock_path | 442 | 526 | 392 | |

SRC dips while both switches conduct around the crossing and then rises briefly as the current settles into one side. Only the rise takes from the cascode margin. cell_path gives the same clk_to_clka_ns and toggle_skew_ps as clock_path. With the tree returned to VLO, cell_path had given crossings within 10 mV of VLO, a settling time of 5.2 ns and 1.064 ns from CLK to CLKA at slow_cold.

## Open at the tree

CLK to CLKA takes 1.028 ns at slow_cold against the 1.0 ns budget, of which the clock shifter takes 0.716 ns. Nothing has been changed to recover it.

T rises about 0.4 ns after CLKA falls but falls about 0.1 ns after it. A copy of the clock_path deck at tt with the edge times printed gave T 2 ps before the latch output on one update and 442 ps after it on the next. T and TB buffer the slave nodes sb and s of the tree's toggle flop, which rise through a series PMOS pair, and that is the likely cause. The driver's charge balance holds on both polarities (cell_path switches and holds on each), so this is left as it is.

## Run time

CPU time of one run (`/usr/bin/time`, user seconds, with other runs sharing the machine):

| Bench | tt before | tt after | slow_cold before | slow_cold after |
|---|---|---|---|---|
| cell_path | 142 | 146 | 416 | 457 |
| clock_path | 89 | 125 | over 1,800 | 378 |

Before means the bench with the tree on VLO and the 38-device driver (`/tmp/runs/driver/base_cell_CORNER`, `/tmp/runs/driver/base_clock_tt`). For clock_path at slow_cold, the same deck with the slow_cold models was run by hand with ngspice (`/tmp/runs/driver/base_clock_slow_cold_hand`) and was stopped after 30 minutes of CPU in its transient. Both benches hold a single driver, so the smaller driver does not show here. clock_path grew because bias_gen and low_rail replace the controlled-source model of VLO.
