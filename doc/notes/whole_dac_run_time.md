# Whole-DAC transient run time

The first whole-DAC transients ran at about 10 s of CPU for each simulated nanosecond at tt. The step bench (116 ns) did not finish in 20 minutes, and the function bench (806 ns) did not finish in 40 minutes.

## Cause

The benches asked for `tran 20p`, and ngspice takes the print step as the largest time step when no other is given, so the quiet part of every clock period was walked in 20 ps steps. The relative tolerance of 1e-4 from the configuration added a third more Newton iterations for each time point. The operating point of the whole circuit takes another 2 to 2.5 minutes of dynamic gmin stepping, which no option changed.

A 12 ns window at tt, run by hand with `rusage all`, gave these counts:

| Setting | Accepted points | Transient iterations | Transient CPU |
|---|---|---|---|
| reltol 1e-4, step limit 20 ps | 1025 | 3829 | 105 s |
| reltol 1e-4, step limit 100 ps | 726 | 3174 | 89 s |
| reltol 1e-4, trtol 20 | 1025 | 3829 | 103 s |
| reltol 1e-3, step limit 20 ps | 699 | 2196 | 65 s |

KLU did not find the operating point of the whole circuit at first and was dropped; that was with the latch start that fought VLO (`doc/notes/bench_start_vlo.md`), and it is back in use (below).

## Fix

The whole-DAC decks set the largest step to 100 ps and `benches/include/whole.sp` sets reltol to 1e-3 for them alone. The step bench then took 9.4 minutes at tt, of which about 2.5 minutes is the operating point, so about 3.5 s of CPU for each nanosecond. The DC linearity benches keep 1e-4.

## Where the time goes

The sine deck at tt, stopped at 40 ns and run by hand with `rusage all` on a copy of its run folder, holds 3,238 MOS instances and 23,938 circuit equations. The 36 slices carry 2,736 of the instances: each cell_driver has 38 (two gate drivers, the matched dummy driver of R5 and the hold logic) and each slice another 38 (level shifter, latch and enable buffers). The two arrays and the bias hold 416. cell_driver has since dropped to 24 devices (`doc/notes/driver_dummy_glitch.md`), which leaves 62 a slice, 2,232 in the slices and 2,734 in the whole DAC.

| Count or time | Value |
|---|---|
| accepted / rejected time points | 1,226 / 382 |
| transient iterations | 5,381 |
| transient CPU | 156 s, of which 108 s device load, 36 s factor, 6.5 s solve |

So about 70 % of the CPU goes to evaluating the kit's PSP devices, and the count of devices sets the run time; a quarter of the time points are rejected at the update edges. The first 40 ns include the reset and the first updates, at about 3.9 s of CPU a nanosecond.

## Slow_cold: an operating point that never ended

Every whole-DAC bench at slow_cold ran into its time limit, which had been read as a transient three times slower than at tt. It was the operating point. The function deck at slow_cold, with the present latch start, had printed nothing after "Using SPARSE 1.3" for 35 minutes, and three stack traces taken with gdb a few seconds apart stopped at the same address inside ngspice. Copies of that deck cut to a 40 ps transient, run by hand:

| Variant | Operating point |
|---|---|
| as in the benches (SPARSE, first Newton pass) | not ended after 9 minutes |
| `rshunt=1e12` | 118 s, through dynamic gmin stepping |
| `noopiter` | 120 s, through dynamic gmin stepping |
| `klu` | 28 s, through dynamic gmin stepping |

The whole-DAC decks now use KLU (`benches/include/whole.sp`). The step deck with KLU, run by hand from the CI run folders at each corner:

| Corner | settle_ns | latency_ns | vlo_kick_mv | Total CPU |
|---|---|---|---|---|
| tt | 6.016 (SPARSE in CI: 6.015) | 1.742 | 54.0 | 374 s |
| slow_cold | 5.870 | 2.065 | 49.4 | 405 s |
| fast_hot | 6.091 (SPARSE in CI: 6.091) | 1.632 | 57.3 | 361 s |

At tt the transient factor time fell from about 6.7 ms to 1.9 ms an iteration, and slow_cold runs at about the speed of tt.

The function deck with KLU, run by hand from the CI run folders with four other runs sharing the machine:

| Corner | code_error_lsb | worst code | hold_margin_ns | setup_margin_ns | Total CPU |
|---|---|---|---|---|---|
| tt | 0.276 | 992 | 0.99 | 4.09 | 51 min |
| slow_cold | 0.277 | 992 | 1.28 | 3.69 | 54 min |
| fast_hot | 0.350 | 8 | 0.78 | 4.21 | 48 min |

## Step with the 24-device driver

The step deck at tt was run with `signoff sim signoff/idac.toml step --corner tt` (run folder `/tmp/runs/driver/step_tt`), and a copy of that run folder with the 38-device driver put back in its netlist was run by hand with ngspice (`/tmp/runs/driver/step_olddrv_tt`, figures from `tools/idac_measure.py step`). The two ran one after the other on a machine that other runs kept busy, so their CPU times compare with each other and not with the tables above (schematic):

| Driver | settle_ns | latency_ns | vlo_kick_mv | Total CPU |
|---|---|---|---|---|
| 38 devices | 6.016 | 1.742 | 54.0 | 704 s |
| 24 devices | 5.973 | 1.598 | 45.9 | 557 s |

The smaller driver cuts the CPU of the step run by about a fifth, which is about 4.8 s for each simulated nanosecond under that load, operating point included. That does not meet the 2 s budget, and the other whole-DAC benches have not been rerun with it.

## Time-step tolerance under d_cosim

The run log of every whole-DAC deck reads "Reducing trtol to 1 for xspice 'A' devices". Once a circuit holds an XSPICE device, ngspice lowers the truncation-error factor trtol from 7 to 1 for every device in it, so the earlier trial of `trtol=20` in the options changed nothing. The control variable `xtrtol` sets it back. The step deck at tt, both runs on the same circuit with six to eight other runs sharing the machine (`signoff sim signoff/idac.toml step --corner tt`, with `rusage all` after the transient):

| Setting | Accepted / rejected points | Transient iterations | Transient time | settle_ns | latency_ns | vlo_kick_mv | kick_error_lsb |
|---|---|---|---|---|---|---|---|
| trtol 1 (as XSPICE sets it), step limit 100 ps | 3,630 / 1,130 | 15,914 | 775 s | 6.016 | 1.742 | 54.0 | 0.440 |
| trtol 7, step limit 100 ps | 2,060 / 429 | 8,552 | 397 s | 6.011 | 1.747 | 53.2 | 0.440 |
| trtol 7, step limit 500 ps | 1,476 / 495 | 7,556 | 384 s | 6.058 | 1.747 | 53.2 | 0.462 |

trtol 7 halves the iterations and moves settle_ns by 5 ps, so the whole-DAC decks set `xtrtol=7` and keep the 100 ps step limit. The 500 ps limit saved another 12 % of the iterations but moved settle_ns by 40 ps and the kick error by 0.02 LSB, more than the run-to-run spread, so it was not taken. The sine is run at the tighter tolerances as well (README, tolerance of the whole-DAC decks).
