# Sign-off run time

The plan budgets a whole-DAC transient at 2 s of CPU for each simulated nanosecond at tt and at slow_cold, the sine at 45 minutes a corner, a dnl run at 1 minute and a predict run at 3, and the whole sign-off at about 220 CPU-minutes. CI must end within 100 minutes of wall time on eight cores. Machines here differ in speed by about two, so every wall time below stands beside the step bench's CPU at tt on the same machine.

## CI on commit df8d764

`env HOME= bash .ci/run` on a clean clone took 99.7 minutes (5,980 s) of wall time on eight cores, and ended with idac OPEN on the same six rows as on f83d1ea and unary_array PASS. The step bench took 279 s of ngspice analysis time at tt, 1.32 times its 212 s on f83d1ea, so this machine ran about a third slower; the commit changed only the unary array's Metal2 straps, which moved its extracted capacitance from 4.50 to 4.39 pF. The three sines took 3,673, 3,856 and 3,544 s at tt, slow_cold and fast_hot, the function bench 649, 680 and 612 s, the glitch bench 358 s and the test_mode transient 3,624 s. signoff's spec group took 4,943 s and its planted faults 755 s after it. The run fits the 100-minute budget by 0.3 minutes on this machine.

## CI on commit f83d1ea (superseded)

`env HOME= bash .ci/run` on a clean clone took 67.6 minutes of wall time on this machine's eight cores (07:54:33 to 09:02:11), and ended with idac OPEN and unary_array PASS. The step bench took 212 s of ngspice analysis time at tt. The three sines took 2,634, 2,774 and 2,563 s at tt, slow_cold and fast_hot, of which 83 % is the device load, and the test_mode transient 2,458 s. signoff's spec group took 3,340 s and its planted faults 493 s after it. signoff starts the benches in the order of their rows, the locked rows first, so test_mode began 12 minutes after the sines and ended last.

CI's aim of 30 minutes is out of reach with these records. No run can end before its longest ngspice run, and a sine record of 1.41 us is 43 to 46 minutes of one thread at about 1.9 s of CPU for each simulated nanosecond in CI. The faults then add the function bench at tt. The attempts so far are KLU and trtol 7 in the whole-DAC decks (`doc/notes/whole_dac_run_time.md`), KLU in the clock_path and startup decks, and the test_mode steps at 40 ns, which took that bench from 53 to 41 CPU-minutes in CI.

## CI on commit da9c751 (superseded)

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

The plan holds each row on the extracted array to at most 1.2 times its schematic run's CPU, measured side by side on one machine. Each pair below ran at the same time, with `signoff sim signoff/idac.toml BENCH --corner tt --samples 0` and the same command with `--schematic`, on the working tree after commit 0cbabf7, with two to eight other simulations on the machine's eight cores. The array's netlist holds the 132 AVDD strap resistors and 865 capacitors.

| Bench | Extracted | Schematic | Ratio |
|---|---|---|---|
| step, ngspice analysis CPU | 207.5 s | 196.3 s | 1.06 |
| bias_loop, ngspice analysis CPU | 1.55 s | 1.37 s | 1.13 |
| startup, ngspice analysis CPU, three pairs | 11.27, 10.49 and 10.44 s | 11.07, 9.40 and 9.73 s | 1.02, 1.12 and 1.07 |
| dnl, user time of its deck run three times by hand | 8.09 to 8.67 s | 7.56 to 8.58 s | 1.07, the least of each |
| predict, wall time of the deck | 106 s | 92 s | 1.15 |

The whole-DAC rows (sine, function, glitch, test_mode) are the kind of run that step is, and model_inl and agree are DC decks and a short step like dnl and predict. None of these was measured as a pair.

Startup had cost 1.56 times its schematic run (18.7 s against 11.9 s), in two runs one after the other with the strap resistors and before these changes, and 1.18 to 1.28 times before the straps. Its circuit holds only the bias and both arrays, so the array's capacitors take a large share of each iteration: without them the same deck ran in 14.3 s. Two changes brought it within the budget. The deck now uses KLU, which runs the extracted pair in 12.7 s against 11.2 s for the schematic with the same start-up figures. The merge drops the 58 net pairs whose capacitors sum to exactly zero, which Magic writes as 0.

## Test mode bench

The `test_mode` bench came after the CI run on bdca0e1. Its one full run at tt (`signoff sim signoff/idac.toml test_mode --corner tt`, extracted unary array) took 3,111 s of ngspice CPU for the transient of 2,287 ns, 1.36 s for each simulated nanosecond, and 100 s for its predict deck, on this machine shared with up to four other simulations. That adds about 54 CPU-minutes to the sign-off, and the bench comes first in `signoff/idac.toml` so that CI starts it before the sines.

Each step then lasted 60 ns, so the record was the longest of the sign-off and set CI's wall time (77 minutes on da9c751). The steps are now 40 ns, TEST_CLK high and low for 20 ns each, which still leaves each step 19.5 ns to settle before its two-period reading. The same command on the working tree after commit e4c02a2 took 2,253 s of ngspice CPU for the transient of 1,547 ns and 104 s for the predict deck, with up to eight other simulations on the machine, and read error_lsb 0.0177 against 0.0158 with 60 ns steps.
