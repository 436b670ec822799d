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

KLU did not find the operating point of the whole circuit and was dropped.

## Fix

The whole-DAC decks set the largest step to 100 ps and `benches/include/whole.sp` sets reltol to 1e-3 for them alone. The step bench then took 9.4 minutes at tt, of which about 2.5 minutes is the operating point, so about 3.5 s of CPU for each nanosecond. The DC linearity benches keep 1e-4.
