# DC benches: operating point and sweep convergence

The dnl and predict benches simulate `idac_array` (bias, low rail, both source arrays, the 36 switch cells and the output bus) at DC. The switch gates take their drivers' static levels from `benches/include/decode.sp`, with GP at the level of DB and GN at the level of D. A driver draws no DC current and holds its outputs at AVDD or VLO, so the operating point is the one the drivers would give.

## How the sweeps run

Each gate moves linearly between the whole-number codes and states at which it changes, and the sweeps run in eighths of a code, a state or a dnl step. Only the whole-number points are written out. You will find these measures in the decks:

- Unary cell k follows node CODE and turns on between codes 32k + 31 and 32k + 32. Binary bit b follows node LOW, turns on between LOW 2^b - 1 and 2^b and turns off between 2^(b+1) - 1 and 2^(b+1). predict ties LOW to CODE. In dnl, LOW runs between 31 and 32 only, so the five binary cells move together and each dnl step moves at most six gates.
- The dnl path goes 0, 31, 32, 63, ... 992, 1023 in 63 steps. It then returns to code 0 in four more steps by raising MODE with STATE at 0, which moves every cell to IOUTN together. The deck and `idac_measure.py dnl` fail the run when the two readings of code 0 differ by more than 0.05 LSB.
- `decode.sp` sets a nodeset on each of the 36 SRC nodes (AVDD - 1.0 V) besides the bias and output nodes. It sets none on VLO, VLOB or VBUF, whose levels move too far over the corners for one value.
- Both decks raise `itl1` to 400 and `itl2` to 200.
- The stack of every cell is read from an operating point at code 1023 after the dnl sweep.

## Failure

Every DC point of both benches fell back to dynamic gmin stepping, so dnl took 333 s of CPU at tt and predict about 36 minutes. Raising `itl2` to 400 did not help. Newton failed at the first point in 1,500 iterations, and failed on every sweep step that moved a gate by the full swing.

## Cause

Each SRC node is fed by a cascode, which looks like a current source, and drained by the two switches. The PSP model has no voltage limiting. From the all-zero start, and after a gate jumps by the full swing, the first Newton step throws SRC far off, and the iterations never return. One cell_switch fed by an ideal 64 uA source took 395 Newton iterations from zero, against 24 with SRC held by a voltage source (tt, schematic, hand decks derived from `benches/dnl.sp`). In the whole core at tt, a step of an eighth of the swing converged in about 4 iterations, while a step of a quarter of the swing did not converge in 100. At slow_cold, the nodesets of VLO and VLOB at their tt levels stopped the first point from converging, and a return to code 0 that turned one unary cell fully off at each eighth of a step fell back to gmin stepping.

## Results

These figures are from `signoff sim benches/long.toml BENCH --corner CORNER --samples 0 -j 1` on the schematic, with one ngspice thread. CPU is the user time of `/usr/bin/time -v` around the command, so it includes netlisting and the measurement script. "Before" is the project at commit db067b6. "After" is the present decks and the replica VBUF of `stack_clocked_vlo.md`, whose dnl bench also carries the clocked load on VLO.

| Bench | Corner | Decks | CPU | gmin stepping | Figures | Run folder |
|---|---|---|---|---|---|---|
| dnl | tt | before | 333 s | every point | full_scale_ma 2.04175, carry_max_lsb 0.04663 | `/tmp/runs/dcbench/base_dnl_tt` |
| dnl | slow_cold | before | 975 s | every point | full_scale_ma 2.0418, carry_max_lsb 0.05162 | `/tmp/runs/dcbench/base_dnl_sc` |
| dnl | tt | after | 21.0 s | none | full_scale_ma 2.04172, carry_max_lsb 0.04698 | `/tmp/runs/dcbench/vbuf2_tt` |
| dnl | slow_cold | after | 19.9 s | none | full_scale_ma 2.0418, carry_max_lsb 0.05182 | `/tmp/runs/dcbench/vbuf2_slow_cold` |
| dnl | fast_hot | after | 19.2 s | none | full_scale_ma 2.0417, carry_max_lsb 0.04471 | `/tmp/runs/dcbench/vbuf2_fast_hot` |
| predict | tt | after | 168 s | none | error_lsb 0.00017, ramp_inl_max_lsb 0.0453 | `/tmp/runs/dcbench/final_predict_tt` |
| predict | slow_cold | after | 190 s | none | error_lsb 0.00018, ramp_inl_max_lsb 0.0500 | `/tmp/runs/dcbench/final_predict_sc` |

The predict bench before the change was not rerun. The figure of about 36 minutes at tt is the earlier record.

The present dnl deck with the earlier bias_gen and without the clocked load on VLO, run by hand at tt from the deck of `/tmp/runs/dcbench/new_dnl_tt4` (`/tmp/runs/dcbench/method_tt`), gave full_scale_ma 2.04175 and carry_max_lsb 0.046629, the same as before. The 0.0004 LSB that the after row adds at tt comes from VLO, which sits 37 mV higher under the clocked load, and from VBUF.

## Mismatch

With the CI seeds some points still fall back to gmin stepping. The log does not say which point of a sweep did, so the table counts the fallbacks in each analysis. At most one of them in each sample is the first point, which starts from nodesets that suit the nominal circuit. The stack reading is an operating point of its own from the same nodesets. The runs are the ten dnl samples of `/tmp/runs/dcbench/vbuf3_tt_s10`, `/tmp/runs/dcbench/vbuf2_sc_s10` and `/tmp/runs/dcbench/vbuf3_fast_hot_s10`, and the five predict samples of `/tmp/runs/dcbench/final_predict_tt_s5`.

| Bench | Corner | Samples | Fallbacks in the sweeps | Samples with one | Fallbacks in the stack reading | CPU a sample |
|---|---|---|---|---|---|---|
| dnl | tt | 10 | 3 | 2 | 1 | 19 s |
| dnl | slow_cold | 10 | 12 | 8 | 6 | 32 s |
| dnl | fast_hot | 10 | 8 | 4 | 1 | 23 s |
| predict | tt | 5 | 2 | 1 | | 172 s |

These attempts did not remove the sweep failures at slow_cold. Each was run on hand decks derived from the dnl bench of sample 1 at slow_cold, schematic:

- `itl2` at 1,000 left the failures in place, so the iterations do not converge slowly but cycle.
- Sixteenth steps left one failure in the first 16 dnl steps, as eighths did.
- A low-crossing path, where the falling gate leads and the rising gate follows, cleared the first 16 dnl steps of sample 1 but failed twice in a nominal ramp at tt.
- A partial lead (the falling gate over the first three quarters of the code, the rising one over the last three) passed the nominal ramp at tt and fell back 17 times in the first 16 dnl steps of sample 1.
- Fifth-of-a-code steps in the predict ramp fell back 86 times at slow_cold.
- Nodesets on the binary SRC nodes at their own levels, and `itl1` at 1,500, did not make the first point of sample 1 converge by Newton.

## Run time

A sweep point costs about 3.3 ms of CPU for each Newton iteration, nearly all of it in the 420 PSP devices. The predict ramp holds 8,185 points and takes about 170 s at tt and 190 s at slow_cold, so slow_cold misses the 3-minute budget by about 6 %.

Keep the nodeset list short. ngspice scans every node for each nodeset on every iteration until the nodesets are released.
