# Sign-off run time

The plan budgets a whole-DAC transient at 2 s of CPU for each simulated nanosecond at tt and at slow_cold, the sine at 45 minutes a corner, a dnl run at 1 minute and a predict run at 3, and the whole sign-off at about 220 CPU-minutes. CI must end within 100 minutes of wall time on eight cores. Machines here differ in speed by about two, so every wall time below stands beside the step bench's CPU at tt on the same machine.

## CI on commit da9c751

`env HOME= bash .ci/run` on a clean clone took 77.0 minutes of wall time on this machine's eight cores (01:38:55 to 02:55:53). The step bench took 250 s of ngspice analysis time at tt. The ngspice runs that print `rusage all` add up to 233 CPU-minutes, of which the test_mode transient is 53 minutes and the three sines 37 to 41 minutes each. The test_mode bench starts first and runs alone for its last half hour, so it sets the wall time. The faults took 437 s after every row. A second run on 3d19561 gave the same 131 values.

## CI on commit bdca0e1 (superseded)

CI on a clean clone (`env HOME= bash .ci/run`) took 54.5 minutes of wall time and 203 minutes of CPU on this machine's eight cores, and ended green with idac OPEN and unary_array PASS. Every row simulated the extracted unary array. The step bench at tt took 202 s of ngspice analysis time in that run, and the three sines 2,461, 2,516 and 2,288 s at tt, slow_cold and fast_hot.

These times meet the plan's budgets. Against the records' lengths (1,406 ns for the sine, 266 ns for function, 196 ns for step and 146 ns for glitch), a whole-DAC transient cost 1.75 (sine), 1.72 (function), 1.03 (step) and 1.56 (glitch) s of CPU for each simulated nanosecond at tt, and 1.79, 1.75 and 1.08 s at slow_cold, against 2 s. The whole CI, builds and tests included, took 203 CPU-minutes against the aim of 220 for the sign-off. The five predict runs at tt took 112 to 124 s each, and a predict run at slow_cold on the same circuit took 115 s (`signoff sim signoff/idac.toml predict --corner slow_cold --samples 0`, extracted array, machine otherwise idle), against 3 minutes.

## CI on commit e20572e (superseded)

CI on a clean clone (`env HOME= bash .ci/run`, log of that run) took 54.5 minutes of wall time and 199 minutes of CPU (user time of the whole run) on this machine's eight cores, and ended green with idac OPEN and unary_array OPEN. In that run the step bench at tt took 240 s of ngspice analysis time, and the three sines 2,609, 2,636 and 2,432 s at tt, slow_cold and fast_hot. signoff's spec group of idac took 2,736 s and its planted faults 482 s. Every row simulated the schematic array; the drawn array came in after this commit.

## CI on commit 6a6a389 (superseded)

Under eight parallel runs a whole-DAC transient cost 2.5 (step) to 3.3 (sine) s of CPU for each simulated nanosecond, and the sign-off summed to about 335 CPU-minutes. CI on a clean clone took 92.5 minutes of wall time and 332 minutes of CPU, with the step bench at 5.5 minutes of CPU at tt. These figures are from the logs of that CI run (`bash .ci/run`, schematic).

## Runs on the present machine

| Run | Command | Wall time | ngspice analysis CPU |
|---|---|---|---|
| sine at tt, reltol 1e-3 | `signoff sim signoff/idac.toml sine --corner tt --samples 0` on commit 6676f80 | 54.1 min | 3,238 s |
| step at tt, before the static tail | `signoff sim signoff/idac.toml step --corner tt --samples 0` on commit 6676f80 | 3.5 min | 203 s |
| step at tt, 80 ns static tail | the same on commit 4fa615d | 4.3 min | 251 s |
| function at slow_cold | `signoff sim signoff/idac.toml function --corner slow_cold --samples 0` on commit 6676f80 | 12.5 min | 739 s |

Each of these ran with six to eight other simulations on the machine's eight cores. The sine costs 2.3 s of CPU for each simulated nanosecond at tt here.

## The extracted array against the schematic

The plan holds each row on the extracted array to at most 1.2 times its schematic run's CPU, measured side by side on one machine. Both runs below started within a minute of each other, with a CI run of eight simulations on the same eight cores, on the working tree after commit e20572e.

| Run | Command | ngspice analysis CPU | Ratio |
|---|---|---|---|
| step at tt, extracted array | `signoff sim signoff/idac.toml step --corner tt` | 209.2 s | 1.02 |
| step at tt, schematic array | `signoff sim signoff/idac.toml step --corner tt --schematic` | 205.3 s | 1 |
| bias_loop at tt, extracted and schematic | the same commands with `bias_loop` (its deck now prints rusage) | 1.59 s and 1.66 s | 0.96 |
| startup at tt, extracted and schematic, three pairs | the same commands with `startup` | 15.0 and 11.7 s; 18.0 and 15.3 s; 17.5 and 14.8 s | 1.28, 1.18, 1.19 |

The step pair ran on the merged netlist without the 132 AVDD strap resistors and before the Metal3 tracks were lengthened; both add no nodes that switch. Magic's flat netlist, 1,348 MOS instances, cost 1.5 to 25 times the schematic's CPU in an earlier trial (the design review's R33).

Startup misses the 1.2 budget in one of its three pairs, and the pairs spread by more than the difference, because the machine was shared with CI. The extracted array couples the 31 drain nodes N0 to N30 to one another through their parallel Metal3 tracks, 465 capacitors and 0.99 pF in all, which the schematic does not have. A trial that moved those couplings to AVDD ran startup in 14.2 s against 14.1 s for the schematic run after it; it was not kept, since it drops a coupling that the layout draws. The budget stays open (`extracted_cpu` in signoff/pending).

## Test mode bench

The `test_mode` bench came after the CI run on bdca0e1. Its one full run at tt (`signoff sim signoff/idac.toml test_mode --corner tt`, extracted unary array) took 3,111 s of ngspice CPU for the transient of 2,287 ns, 1.36 s for each simulated nanosecond, and 100 s for its predict deck, on this machine shared with up to four other simulations. That adds about 54 CPU-minutes to the sign-off, and the bench comes first in `signoff/idac.toml` so that CI starts it before the sines.
