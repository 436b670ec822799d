# Sign-off run time

The plan budgets a whole-DAC transient at 2 s of CPU for each simulated nanosecond at tt and at slow_cold, the sine at 45 minutes a corner, a dnl run at 1 minute and a predict run at 3, and the whole sign-off at about 220 CPU-minutes. CI must end within 100 minutes of wall time on eight cores. Machines here differ in speed by about two, so every wall time below stands beside the step bench's CPU at tt on the same machine.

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
