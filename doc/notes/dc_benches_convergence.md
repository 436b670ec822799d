# DC benches: operating point and sweep convergence

The dnl and predict benches simulate `idac_array` (bias, low rail, both source arrays, the 36 switch cells and the output bus) at DC. The switch gates take their drivers' static levels from `benches/include/decode.sp`, with GP at the level of DB and GN at the level of D. A driver draws no DC current and holds its outputs at AVDD or VLO, so the operating point is the one the drivers would give.

## How the sweeps run

Each gate moves linearly between the whole-number codes and states at which it changes, and the sweeps run in eighths of a code, a state or a dnl step. Only the whole-number points are written out. You will find these measures in the decks:

- Unary cell k follows node CODE and turns on between codes 32k + 31 and 32k + 32. Binary bit b follows node LOW, turns on between LOW 2^b - 1 and 2^b and turns off between 2^(b+1) - 1 and 2^(b+1). predict ties LOW to CODE. In dnl, LOW runs between 31 and 32 only, so the five binary cells move together and each dnl step moves at most six gates.
- The dnl path goes 0, 31, 32, 63, ... 992, 1023 in 63 steps. It then returns to code 0 in four more steps by raising MODE with STATE at 0, which moves every cell to IOUTN together. The deck and `idac_measure.py dnl` fail the run when the two readings of code 0 differ by more than 0.05 LSB.
- `decode.sp` sets a nodeset on each of the 36 SRC nodes (AVDD - 1.0 V) besides the bias and output nodes. It sets none on VLO or VLOB, whose tt values stopped the first point at slow_cold from converging by Newton.
- Both decks raise `itl1` to 400 and `itl2` to 200.

## Failure

Every DC point of both benches fell back to dynamic gmin stepping, so dnl took 333 s of CPU at tt and predict about 36 minutes. Raising `itl2` to 400 did not help. Newton failed at the first point in 1,500 iterations, and failed on every sweep step that moved a gate by the full swing.

## Cause

Each SRC node is fed by a cascode, which looks like a current source, and drained by the two switches. The PSP model has no voltage limiting. From the all-zero start, and after a gate jumps by the full swing, the first Newton step throws SRC far off, and the iterations never return. One cell_switch fed by an ideal 64 uA source took 395 Newton iterations from zero, against 24 with SRC held by a voltage source (tt, schematic, hand decks derived from `benches/dnl.sp`). In the whole core, a step of an eighth of the swing converged in about 4 iterations, while a step of a quarter of the swing did not converge in 100. At slow_cold, the earlier return to code 0, which turned one unary cell fully off at each eighth of a step, fell back to gmin stepping as well.

## Results

These figures are from `signoff sim benches/long.toml BENCH --corner CORNER --samples 0 -j 1` on the schematic, with one ngspice thread. CPU is the user time of `/usr/bin/time -v` around the command. The rows before the change are from the decks as they stood, and the rows after it from the present decks, whose dnl bench also carries the clocked load on VLO (see `stack_clocked_vlo.md`).

| Bench | Corner | Decks | CPU | gmin stepping | Figures | Run folder |
|---|---|---|---|---|---|---|
| dnl | tt | before | 333 s | every point | full_scale_ma 2.04175, carry_max_lsb 0.04663 | `/tmp/runs/dcbench/base_dnl_tt` |
| dnl | tt | after | 18.2 s | none | full_scale_ma 2.04171, carry_max_lsb 0.04694 | `/tmp/runs/dcbench/new_dnl_tt4` |
| dnl | slow_cold | after | 18.7 s | none | full_scale_ma 2.0418, carry_max_lsb 0.05191 | `/tmp/runs/dcbench/new_dnl_sc1` |
| predict | tt | after | 176 s | none | error_lsb 0.00017, ramp_inl_max_lsb 0.0452 | `/tmp/runs/dcbench/new_predict_tt1` |

The predict run at tt used the decode of commit 69a749f, which still had the VLO and VLOB nodesets. The 0.0003 LSB between the two dnl readings of carry_max_lsb at tt is small against the 0.5 LSB limit and goes with VLO, which sits 37 mV higher under the clocked load.

## Run time

A sweep point costs about 3.3 ms of CPU for each Newton iteration, nearly all of it in the 420 PSP devices. The predict ramp holds 8,185 points and takes nearly all of its 3-minute budget at tt. Note that a coarser step (a quarter of a code) saves time only where it converges. At tt it failed within 100 iterations.

Keep the nodeset list short. ngspice scans every node for each nodeset on every iteration until the nodesets are released.
