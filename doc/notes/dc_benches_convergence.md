# DC benches: operating point and sweep convergence

The dnl and predict benches drive the 36 cell_driver inputs from `benches/include/decode.sp` and sweep the code with `.dc`. At tt the operating point of the dnl bench did not converge by Newton from the all-zero start. Dynamic and true gmin stepping failed, source stepping or the transient operating point followed, and the first point alone took most of a minute before the sweep began.

## Cause

The behavioural sources were not the cause. When every B source was replaced by a fixed source or a linear controlled source, the operating point failed in exactly the same way. The bias generator, low rail and arrays alone converge by Newton in well under a second. The drivers are the hard part. At tt, one cell_driver with ideal rails needs 46 Newton iterations from zero, 36 of them fail Newton and need gmin stepping, and the whole core needs about 160 iterations even from good starting values. Each iteration of the whole core costs 70 to 80 ms of device evaluation on this machine, nearly all of it in the 1,400 driver transistors.

## Fix in the decks

You will find these measures in the decks:

- `decode.sp` sets a nodeset on the bias and output nodes, for the start state that both benches share (every cell on IOUTN).
- `dnl.sp` raises `itl1` to 400, so the first point converges by Newton (159 iterations at tt) instead of falling back to gmin stepping.
- The selection in `decode.sp` is exact at whole-number codes and states, and the binary bits change only halfway between codes.
- The dnl sweep returns to code 0 at its end. The deck and `idac_measure.py dnl` both fail the run when the two readings of code 0 differ by more than 0.05 LSB, and `idac_measure.py predict` holds state 0 against code 0 in the same way.

Keep the nodeset list short. ngspice scans every node for each nodeset on every iteration until the nodesets are released. With 700 nodesets (every driver node) an iteration cost 410 ms instead of 80 ms.

## Open problem

A step of the sweep that turns one driver over takes about 50 Newton iterations, measured on a single driver with ideal rails at tt. The PSP model in the kit has no voltage limiting, so Newton overshoots through the driver's cross-enabled pull-ups. Splitting the step into 4 or 10 smaller steps takes about as many iterations in total. A step that turns five drivers over at once (code 0 to 31) did not converge in 1,000 iterations and fell back to gmin stepping. The 64-code dnl sweep therefore still takes minutes at tt. The 1,024-code predict ramp turns at least one driver over at every code, so at 50 iterations per code it would need about an hour. The decks cannot meet the CI time budget while the 36 drivers stay in the DC operating point.

## Drivers taken out

The switch gates of the DC benches now take their static levels from the bench. `idac_analog` was split into the 36 drivers and `idac_array` (bias, low rail, arrays, switches and output bus), and the DC benches use `idac_array` alone, with GP at the level of DB and GN at the level of D. A driver draws no DC current and holds its outputs at AVDD or VLO, so the operating point is the same. The dnl bench then runs to the end at tt in 4.0 minutes (`signoff sim`, tt, schematic): full scale 2.042 mA, worst carry 0.047 LSB without mismatch, 0.20 V beyond Vdsat on the source and the cascode, 0.43 V on the switch and 0.33 V on the buffer. Every point of the sweep still falls back to dynamic gmin stepping, at about 3.5 s a point, so dnl and predict run from `benches/long.toml` and not in CI.

These figures are from schematic runs at tt (ngspice, one thread) of decks derived from `benches/dnl.sp`.
