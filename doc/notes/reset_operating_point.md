# Whole-DAC operating point: the reset state

The operating point of every whole-DAC bench should be the reset state: RST_N low, every enable low, every cell on IOUTN, and nothing moving until CLK first rises at 5 ns. The measurement now prints how far VLO and the supply power move in that quiet window (`reset_vlo_move_mv`, `reset_supply_move_pct`) and the supply power at t = 0 (`reset_power_mw`).

## Failure

The function bench on the schematic reads 54, 42 and 47 mV of VLO movement before the first clock edge at tt, slow_cold and fast_hot, and the supply power moves from 9.5 mW at t = 0 to 11.5 mW within the window at tt (`signoff sim signoff/idac.toml function`, runs fn1_CORNER). The bridges of d_cosim were not the cause here. With `out_undef` at half the logic supply or at 0 V, the enables are already low in the operating point, because the reset holds the logic's outputs at 0.

## Cause

The toggle flip-flop in clock_tree has no reset, and the start set only its output T with `.ic`. The operating point settles with the master and slave between their states (m and mb at 1.34 V, s and sb at 2.76 V at tt), so both buffers drive high and T and TB both sit at AVDD. With both gates high, the pass-gate XOR of every cell_driver connects the latch outputs D and DB through its two NMOS, so the 36 latches fight their own XOR. Each latch's low node sits near 1.54 V instead of VLO, the fight current flows into VLO, and VLO starts 130 mV above its clocked level. The fight ends a few hundred picoseconds after t = 0, when the toggle resolves.

## Attempts

Each was an operating point alone (a 2 ps transient) of the step deck at tt, run by hand with the kit's start-up file:

| Start | Result |
|---|---|
| the earlier start (T set high) | converges through dynamic gmin stepping, toggle between states |
| T set high, nodesets on the toggle's four nodes and TB | converges, toggle still between states (the nodesets are released before the end) |
| T set high, TB set low | dynamic and true gmin stepping and source stepping fail; the transient operating point stops on "timestep too small" |
| the toggle's master held by `.ic` on mb, or on all four nodes | fails the same way |
| as the last, with the isolation boxes' substrate pins tied to ground | fails the same way |

The operating point converged only while the toggle sat between its states.

## Fix

Three changes together give the reset state at every corner:

- `benches/include/start.sp` sets both nodes of the toggle's master and slave with `.ic`. Their low rail is AVSS, so the low nodes are set at their own level and drag nothing.
- `benches/include/whole.sp` adds `rshunt=1e12`. The stack nodes between two off devices then have a DC path, and the singular-matrix warnings at those nodes stop. It draws 4 pA at AVDD. With 1e10 the operating point at tt converged to a point with 16 A in the AVDD source, so the larger value is kept.
- `start.sp` gives nodesets to VBP, VBC, VKA, VLO, IREF, the outputs and the 36 SRC nodes. Without them the operating point at tt still failed, because each SRC node is fed by a cascode and Newton from zero throws it far off.

In CI (commit 6a6a389, schematic) VLO moves by 0.004, 0.003 and 0.004 mV before the first clock edge at tt, slow_cold and fast_hot, the supply power by 0.3 to 0.4 %, and the reset state draws 8.3, 7.5 and 9.2 mW. The function bench's worst code error fell from 0.29 to 0.35 LSB to 0.13 to 0.14 LSB, because its first readings no longer fall on a VLO that is still settling.

## Supply returns

AVSS and VSS are fed through 0.2 ohm each, like AVDD and VDD. Before the fix above, those two resistors alone made the operating point at tt fail, and one start with nodesets converged with them, so convergence was a matter of the starting guess. With the fix every whole-DAC bench converges with them at the three corners (CI).

The isolation boxes of cell_driver and cell_latch connect their substrate pin to a net named `sub!`, which is local to each instance in ngspice and floats at AVDD through the deep n-well diode. It carries no current, so no figure moves, but it is one more node that only gmin holds.
