# Terminal voltage of the hv devices

Every sg13_hv device must keep each terminal pair within the corner's AVDD over the whole step record (rows `hv_rating_tt`, `hv_rating_slow_cold` and `hv_rating_fast_hot`). The step bench reads all six pairs of every hv device, as described in `doc/notes/latch_clock_feedthrough.md` (section Terminal stress of each hv device).

## Where the voltage comes from

Two kinds of excursion lift a pair above AVDD.

A floating node is a source or drain that neither device beside it drives, such as the node between the two PMOS of a clocked-inverter stack. A gate edge on one of its devices moves it by the ratio of that device's gate charge to the node's own capacitance, and nothing brings it back until a device beside it turns on. A p+ node in an n-well on AVDD has no junction to stop it below AVSS, so these nodes went 0.26 to 0.6 V outside the rails. The operating point also leaves such a node wherever the solver's conductance to ground puts it.

A driven node overshoots its rail when the input of the gate that drives it switches. The input edge couples through the gate-drain capacitance of both devices of the stage, and the conducting device returns that current through its channel resistance, so the output moves by about Cgd times the input slew times the on-resistance. In the step bench the toggle lines T and TB move 70 mV beyond the rails, and the driver nodes and clock lines 40 to 100 mV, at every edge. This overshoot can be made smaller with slower edges or a stronger conducting device, but it never reaches zero in a switching CMOS stage. A device whose other terminal sits at the opposite rail at that instant then sees more than AVDD.

So the rows, which hold the figure to AVDD itself, cannot be met by a clocked circuit with rail-to-rail stages. The attempts below remove the floating nodes, which were hundreds of millivolts beyond the rails, and leave the edge overshoot.

## Attempts

Each attempt was run as `signoff sim signoff/idac.toml step --corner CORNER --out RUN` (schematic with the extracted unary array). The figure is `hv_stress_max_v`, and the line below names the device and pair.

| Attempt | tt (3.3 V) | slow_cold (3.0 V) | fast_hot (3.6 V) |
|---|---|---|---|
| before | 3.817, clock_tree toggle latch, Vds AVDD to msa_kp | 3.635, toggle latch, Vgd mmb_dp to sb | 3.926, clock_shifter MP1, Vgd a to b |
| 1, cell latch with a local CLKA inverter (`doc/notes/latch_clock_feedthrough.md`) | 3.817 | 3.635 | 3.926 |
| 2, pass-gate toggle flip-flop in clock_tree, low-side keepers in clock_shifter | 3.574, cell latch MAKP1, Vds AVDD to ma_kp | 3.511, cell latch MAKP1 | 3.803, clock_shifter MP1 |
| 3, keeper stack of cell_latch with its clock device at AVDD | 3.444, clock_shifter MP1, Vgd a to b | 3.246, cell_driver MNPU2 of cell 31, Vgs | 3.803, clock_shifter MP1 |
| 4, clock shifter sized for the clock path delay, low-side keepers at 4u (`doc/notes/clock_shifter_speed.md`, built) | 3.436, clock_shifter MB2, Vgb b_late to AVDD | not run | 3.800, clock_shifter MB2 |

Attempt 1 cut the cell latch's own output overshoot but left the figure, which the toggle latch of clock_tree and the clock shifter set.

### Attempt 2: clock tree and clock shifter

The toggle flip-flop of clock_tree was a differential master-slave of clocked-inverter stacks, and the node inside each stack floated while both its devices were off. In a run of the clock_path bench with every node written out, these nodes went 0.32 V above AVDD and 0.38 V below AVSS at tt. The flip-flop is now built from static inverters and pass gates, so that every latch node is driven by an inverter output or through a conducting pass gate. The pass gates take IN and a local complement of it (KG, then IND one gate later) in place of the shifter's INB, which arrives about 0.2 ns after IN. Each write gate turns off only after the hold gate of the same polarity is on, which the order IN, KG, IND gives. Without IND, the slave's high node floated for about 50 ps at every edge and rose 0.21 V above AVDD. The flip-flop has 28 devices against the 32 of the old one, and the toggle outputs come from the slave nodes through the same two buffer stages as before.

In clock_shifter, the falling CLK on the 10 um pull-down MN1 pulled node a 0.26 V below AVSS at tt and 0.29 V at fast_hot, because a floats low until the PMOS above it turns on, and at that instant b still stood 80 mV above AVDD. A 1 um NMOS from each node to AVSS, gated by the other node, holds a at AVSS until b has fallen. A half-size dummy of MN1 on each node, driven by the opposite input, cancelled more of the charge but added 40 to 70 ps to CLK to CLKA, against 18 ps for the keepers, and was not kept.

### Attempt 3: cell latch keeper

The keeper stack of cell_latch now has its clock device at AVDD (`doc/notes/latch_keeper_order.md`).

## Cost
The figures of the step bench that moved, before attempt 2 (CI on bdca0e1) and with attempt 3 built (runs `/tmp/hv/runs/step_tt_Y`, `step_slow_cold_Y` and `step_fast_hot_Y`, schematic with the extracted unary array):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| hv_stress_max_v (V) | 3.818 to 3.444 | 3.634 to 3.246 | 3.925 to 3.803 |
| stack_margin_min_v (V) | 0.141 to 0.117 | 0.172 to 0.164 | 0.069 to 0.051 |
| settle_ns | 5.08 to 5.09 | 3.43 to 3.40 | 5.52 to 5.59 |
| kick_error_lsb | 0.506 to 0.514 | 0.531 to 0.543 | 0.458 to 0.464 |

The least stack margin is now the switch of unary cell 25 at the full-scale update at every corner, where it was binary cell 2's switch at fast_hot before. It is read in the picoseconds around the gate crossing, so it follows the timing of the clock and toggle edges. With the flip-flop's local inverters at 3u/1.5u and its slave write gates at 3u/6u, T came 45 ps earlier and the margin at tt fell further to 0.106 V. With the slave's write PMOS on IN itself, it fell to 0.094 V and the toggle latch's figure rose to 3.499 V, so neither was kept.

The clock_path bench (`signoff sim benches/long.toml clock_path --corner CORNER --samples 0`, schematic) gives CLK to CLKA 0.803 ns at tt against 0.782 and 1.064 ns at slow_cold against 1.028, of which the keepers of the clock shifter take 20 and 36 ps. The toggle pair now crosses 82 ps after a switching latch output at tt against 232 ps, and 113 ps at slow_cold.

## What remains

At tt and fast_hot the clock shifter's cross-coupled PMOS sets the figure. Node a still dips 0.13 V below AVSS with the keepers while b stands 70 mV above AVDD, because the 1 um keeper cannot sink the whole charge of MN1's falling gate in time. Attempt 4 made the keepers 4 um, and since then the gate of the assist device MB2 against its n-well sets the figure at tt and fast_hot, where b_late dips below AVSS. At slow_cold it is the Vgs of MNPU2 in the driver of binary cell 0, whose source is the node between the two series PMOS of the NOR pull-up (mn_pu). That node floats while the upper PMOS is off, as the toggle latch's did, and has had no attempt.

Below these, the toggle lines T and TB and the driver nodes overshoot by 40 to 70 mV at every edge (3.37 V at tt before attempt 2, pairs of T against the latch outputs). That is the edge overshoot described above. Even with every floating node removed, the figure would stay above the corner's AVDD by that much, so the three rows stay in `signoff/pending` with these figures and carry the three records as `out_of_reach` in `signoff/idac.toml`.
