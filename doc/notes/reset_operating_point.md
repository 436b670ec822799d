# Whole-DAC operating point: not yet the reset state

The operating point of every whole-DAC bench should be the reset state: RST_N low, every enable low, every cell on IOUTN, and nothing moving until CLK first rises at 5 ns. The measurement now prints how far VLO and the supply power move in that quiet window (`reset_vlo_move_mv`, `reset_supply_move_pct`) and the supply power at t = 0 (`reset_power_mw`).

## Failure

The function bench on the schematic reads 54, 42 and 47 mV of VLO movement before the first clock edge at tt, slow_cold and fast_hot, and the supply power moves from 9.5 mW at t = 0 to 11.5 mW within the window at tt (`signoff sim signoff/idac.toml function`, runs fn1_CORNER). The bridges of d_cosim were not the cause here. With `out_undef` at half the logic supply or at 0 V, the enables are already low in the operating point, because the reset holds the logic's outputs at 0.

## Cause

The toggle flip-flop in clock_tree has no reset, and the start set only its output T with `.ic`. The operating point settles with the master and slave between their states (m and mb at 1.34 V, s and sb at 2.76 V at tt), so both buffers drive high and T and TB both sit at AVDD. With both gates high, the pass-gate XOR of every cell_driver connects the latch outputs D and DB through its two NMOS, so the 36 latches fight their own XOR. Each latch's low node sits near 1.54 V instead of VLO, the fight current flows into VLO, and VLO starts 130 mV above its clocked level. The fight ends a few hundred picoseconds after t = 0, when the toggle resolves.

## Attempts

Each was an operating point alone (a 2 ps transient) of the step deck at tt, run by hand with the kit's start-up file:

| Start | Result |
|---|---|
| as in the benches (T set high) | converges through dynamic gmin stepping, toggle between states |
| T set high, nodesets on the toggle's four nodes and TB | converges, toggle still between states (the nodesets are released before the end) |
| T set high, TB set low | dynamic and true gmin stepping and source stepping fail; the transient operating point stops on "timestep too small" |
| the toggle's master held by `.ic` on mb, or on all four nodes | fails the same way |
| as the last, with the isolation boxes' substrate pins tied to ground | fails the same way |

The operating point converges only while the toggle sits between its states. Every start that sets T and TB apart fails, so the reset state is not reached yet, and the item stays open (`reset_operating_point` in `signoff/pending`). The quiet-window figures are printed by every whole-DAC bench and do not gate a row until it is met.

## Supply returns

AVSS and VSS were to be fed through 0.2 ohm each, like AVDD and VDD. With those two resistors the operating point of the step deck at tt failed in the same way as above, while one start with nodesets converged with them, so convergence here is a matter of the starting guess. The returns stay ideal until the operating point is robust (`supply_returns` in `signoff/pending`).

The isolation boxes of cell_driver and cell_latch connect their substrate pin to a net named `sub!`, which is local to each instance in ngspice and floats at AVDD through the deep n-well diode. It carries no current, so no figure moves, but it is one more node that only gmin holds.
