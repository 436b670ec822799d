# Test-mode sequencer

The sequencer in `logic/idac_digital.sv` lets a tester read the DAC one cell at a time. It runs on CLKD and overrides the decoder while it is busy. Its enables leave through the same rising-edge output register as in normal mode, so the analog latches see no difference in timing.

## Normal operation

In normal mode the enables follow CODE, captured on the falling edge of CLKD and decoded as described in `doc/blocks.md` (section Enables). TEST_BUSY is low.

A sequence runs as follows:

1. You raise TEST_EN. Once it is synchronised, TEST_BUSY rises and every enable goes low (step 0, all cells to IOUTN).
2. Each rising edge of TEST_CLK after that advances one step.
3. The rising edge of TEST_CLK after step 36 returns the macro to normal mode, and TEST_BUSY falls.
4. You lower TEST_EN before the next sequence.

| Step | Enable high | Cell |
|---|---|---|
| 0 | none | all to IOUTN |
| 1 to 31 | EN[step - 1] | unary cell step - 1 |
| 32 to 36 | EN[step - 1] | binary cell step - 32 (1, 2, 4, 8, 16 LSB) |

TEST_EN and TEST_CLK are asynchronous to CLKD. Each passes through two flops on the rising edge of CLKD, and edges are detected after the second flop. A pin edge that is first sampled on CLKD rising edge n acts on edge n + 2, where TEST_BUSY and the enables change together. The latency from a tester edge to the new enables is therefore 20 to 30 ns.

Keep TEST_CLK high and low for at least 20 ns each, two CLKD periods, so that the synchroniser takes a clean sample of every level even when a pin edge lands on a CLKD edge. A TEST_CLK edge that is synchronised in the same cycle as TEST_EN, or earlier, is not counted, so the safest tester waits for TEST_BUSY before its first TEST_CLK edge. Align each reading on TEST_BUSY and count steps from its rising edge.

## Special cases

| Event | Result |
|---|---|
| TEST_EN stays high after step 36 | Normal mode holds and follows CODE. No sequence starts until TEST_EN has gone low and risen again. |
| TEST_EN falls during a sequence | Normal mode on the next CLKD cycle after the synchronised falling edge. A low pulse shorter than a CLKD period may be missed. |
| RST_N goes low | Asynchronous clear: all enables low, TEST_BUSY low, CODE register at 0. |
| TEST_EN high while RST_N rises | No sequence starts. The TEST_EN synchroniser resets high, so TEST_EN must fall first. |

After RST_N rises, every rising-edge register loads its own reset value on the first CLKD edge (the first synchroniser stages aside), so the release needs no timing against that edge. The CODE register on the falling edge can take one wrong code if RST_N rises right at a falling edge.

## Verification

`make logic-bench` compares the RTL and the synthesised netlist (`build/logic/idac_digital_syn.v` on the kit's cell models) with the behavioural model `logic/idac_digital_model.sv` on every CLKD cycle. The model works from pin samples and cell numbers rather than from the RTL's registers. A second check, independent of the model, confirms that every sequence shows step 0 and then the cells in order, complete unless it was cut short.

The testbench `logic/idac_digital_tb.sv` launches CODE 0.6 ns after CLK, with CLKD 1.7 ns behind CLK, and covers these cases:

| Case | Content |
|---|---|
| All codes | 0 to 1023 and back, one code a cycle |
| Random codes | 3000 cycles |
| Offset sweep | first TEST_CLK edge 0 to 40 ns after TEST_EN, 1 ns steps, 38 edges, then TEST_EN held high for 100 cycles |
| TEST_EN dropped | 20 sequences cut after 1 to 35 steps |
| TEST_EN glitches | 10 low pulses of 2 to 15.5 ns in a sequence |
| Reset in a sequence | 10 resets with TEST_EN held high through them |
| TEST_EN during reset | TEST_EN raised while RST_N is low, then a full sequence |
| Reset in normal mode | 10 resets during random codes |

The script prints `errors` and `checks` last, where checks is the number of compared cycles summed over the RTL and the netlist. It exits non-zero on any mismatch, on a run that compared nothing, and on a compile error, a crash or a missing result line.

`make logic-reset` runs `logic/reset_tb.sv` on the netlist with the kit's cell models. All 37 outputs are unknown before reset. The test holds RST_N low for three cycles with every input at a defined level, samples the outputs every half cycle for eight cycles after the release, and prints `unknown_outputs`, the number of output bits that were X or Z in any sample.

| Command | Figure | Result |
|---|---|---|
| `make logic-bench` | errors | 0 |
| `make logic-bench` | checks | 54458 (27229 cycles on each view) |
| `make logic-reset` | unknown_outputs | 0 |

`tests/faults/logic_level_start.patch` makes the start level-sensitive. With it, the sequence restarts as soon as it ends, and the bench reports 5640 errors on the RTL alone. `tests/test_logic_bench.py` applies it to a copy and also checks that the bench and the reset test fail without a netlist, without a result line, or with a register left out of reset.

## Through the whole DAC

The `test_mode` bench of `signoff/idac.toml` runs the sequence through the whole DAC at tt, with every analog block in transistors and the logic through d_cosim, and compares each cell's current with the predict bench's DC reading of the same cell. It is a command bench, `tools/idac_test_mode.py`, which runs two decks on the cells that signoff supplies for the corner, both in its own run folder:

| Deck | Analysis | Table |
|---|---|---|
| `benches/predict.sp` | analog core at DC, the 37 states and the ramp | `states.txt` |
| `benches/test_mode.sp` | whole DAC in transient, from the reset state | `test_mode.txt` |

The stimulus comes from `tools/idac_stimulus.py`, and `make stimulus` writes it to `build/benches/stim_test_mode.sp`. CODE stays at 0 and the clock runs throughout. Both tester pins are driven through 50 ohm with 0.1 ns edges.

| Event | Time |
|---|---|
| RST_N released | 20 ns |
| TEST_EN rises | 32 ns |
| TEST_CLK rising edge k, for k from 1 to 37 | 32 + 40 k ns, high for 20 ns |
| End of the record | 1547 ns |

Every tester edge lies 2 ns after a CLK falling edge, so the synchroniser takes it on a known CLKD edge and every edge sees the same latency. TEST_EN rises after the synchroniser has sampled it low once since reset, which is the earliest start. TEST_CLK is held high and low for the 20 ns minimum.

`tools/idac_measure.py test_mode` reads both tables:

1. The delay from the TEST_EN edge to the rise of TEST_BUSY is the latency, and it must lie between 20 and 30 ns.
2. Step k reaches the cells at the first CLKA falling edge after TEST_CLK edge k plus the latency. TEST_BUSY must fall within 5 ns of the instant that edge 37 predicts, so a missed or extra edge fails the run.
3. Each reading is the mean differential output over the two clock periods that end 0.5 ns before the next step takes effect, which leaves each step 19.5 ns to settle.
4. A cell's current is its reading minus that of step 0, in LSB of the DC full scale (the 36 DC cells summed, over 1023). A cell that reads outside half of its weight, in either table, fails the run as a missed or repeated step.
5. `error_lsb` is the worst gap between the transient and the DC reading over the 36 cells, and `error_step` is its step.

The command exits non-zero when either simulation fails or logs an error, when a table is missing or garbled, or when a step cannot be read. Its row, `test_mode_cells`, holds `error_lsb` to 0.1 LSB at tt, the resolution of a whole-DAC transient, and the analysis behind that limit stands beside it in `signoff/idac.toml`.

For a cheap check of the plumbing, give the command `--steps 4`. It then reads steps 0 to 3 from a 307 ns record, and TEST_BUSY must stay high to its end.

| Run | Steps read | error_lsb | Step | Latency | ngspice CPU, transient and DC |
|---|---|---|---|---|---|
| trial, `--steps 4` | 0 to 3 | 0.0120 | 3 | 23.79 ns | 435 s and 103 s |
| full sequence | 0 to 36 | 0.0159 | 9 | 23.79 ns | 3,111 s and 100 s |
| trial, `--steps 4`, pass-gate toggle flip-flop and latch keeper of the hv rating's attempts 2 and 3 | 0 to 3 | 0.0119 | 3 | 23.79 ns | 442 s and 107 s |
| full sequence, CI on da9c751 | 0 to 36 | 0.0158 | 9 | 23.79 ns | 3,157 s and 113 s |

All ran at tt with the extracted unary array and every other cell from its schematic. The first three ran as `signoff sim signoff/idac.toml test_mode --corner tt` (run folders `/tmp/testmode/trial4`, `/tmp/testmode/full` and `/tmp/hv/runs/tm_trial2`), the trials with `--steps 4` added to the command, and the last in `signoff run` in CI. The machine was shared with up to four other simulations. The full transient cost 1.36 s of CPU for each simulated nanosecond (45,769 accepted time points), and the row is met with 0.0159 LSB against 0.1.

Every cell of the full run reads low by about the same amount, 0.0145 LSB on average over the unary cells with a spread of 0.0018 LSB, and the binary cells by 0.0143 LSB whatever their weight. The gap therefore lies in the step 0 reading, not in the cells. Step 0 is read 80 to 120 ns into the record, while VLO is still settling from its idle level (it moves 4.4 mV over the record), and the output baseline moves with it by about 0.015 LSB, most of it over the first 600 ns.
