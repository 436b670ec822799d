# Cell stack: cascode headroom

Each unary cell stacks the four quarter sources, the cascode and the ON switch between AVDD and the switches' common node SRC. The unit source needs at least 0.5 V of VDS, and the cascode and the ON switch each need 0.1 V beyond Vdsat at full-scale output at every corner. VBC places the source drain, and VLO, one switch source-gate voltage below SRC, places SRC.

## Failure

With the cascode at w=8u l=0.5u ng=2 (8 uA/um at 64 uA), its Vdsat was 0.37 V at tt and 0.42 V at fast_hot. With the cascode drain held at AVDD - 1.0 V, `benches/blocks/bias_cell.sp` (schematic) gave a cascode margin of 0.094 V at tt, 0.125 V at slow_cold and 0.037 V at fast_hot.

## Fix

The unary cascode is now w=16u l=0.5u ng=4 (4 uA/um), and each binary cascode keeps the same density (0.5u to 8u). MCC and the replica cascode MR2 in bias_gen were doubled, so VBC follows and the replica source keeps the array's VDS. Doubling the cascode raised VBC, and with it the VLOB replica node T, by about 0.13 V. RT was lengthened from 49 um to 55 um to bring SRC back into the window at slow_cold, where the switch margin and the cascode margin share about 0.26 V.

| Corner | src_vds_v | cas_margin_v | t_margin_v | t_below_v |
|---|---|---|---|---|
| tt | 0.554 | 0.171 | 0.208 | 1.037 |
| slow_cold | 0.553 | 0.196 | 0.204 | 1.008 |
| fast_hot | 0.560 | 0.123 | 0.165 | 1.041 |

These figures are from `bias_cell.sp` (schematic, cascode drain at AVDD - 1.0 V). The stack as built, with bias_gen and low_rail driving one cell and the clock tree returned to AVSS as in `idac_core`, is measured by `benches/blocks/cell_path.sp` (schematic, `signoff sim benches/long.toml cell_path --corner CORNER --samples 0`) at full-scale output:

| Corner | src_vds_v | cascode_margin_v | switch_margin_v | avdd_minus_src_v |
|---|---|---|---|---|
| tt | 0.554 | 0.202 | 0.431 | 1.031 |
| slow_cold | 0.552 | 0.145 | 0.113 | 0.948 |
| fast_hot | 0.563 | 0.208 | 0.769 | 1.086 |

The SRC node carries 28.5 fF at tt with the wider cascode, against 27.0 fF before (10 fF of estimated wire included).

Note that the slow_cold window is narrow. VLO rises with the charge that the latches and drivers dump into it, so the cell_path figures (one cell active) leave less cascode margin with all 36 cells toggling and more at idle, when the switch margin shrinks instead. With the tree returned to VLO, the same bench gave a switch margin of 0.148 V and a cascode margin of 0.111 V at slow_cold.
