# Logic power from OpenSTA

The logic's share of `power_mw` in the sine bench is an OpenSTA estimate. `tools/logic_power.py` cuts the d_cosim record (`logic.vcd` in the bench's run folder) to the measurement window, then runs `sta` on the synthesised netlist with the kit's typical Liberty (`sg13g2_stdcell_typ_1p20V_25C.lib`) and prints `report_power`'s totals. The sine post-processing adds `logic_power_mw` to the analog supply power, and any failure of the estimate fails the bench.

## What OpenSTA computes

You get three parts, each summed over every cell:

| Part | How OpenSTA reads it |
|---|---|
| internal | every `internal_power` table of every pin, at the pin's slew and load, times the pin's transition density; each group is weighted by the probability of its `when` condition, from the pins' duty cycles |
| switching | 0.5 C V^2 times the transition density of each cell output, with C the net's pin capacitance and the output port load |
| leakage | the `leakage_power` groups weighted by the probability of their conditions |

The densities and duty cycles come from the record. The netlist's cells must each have their own scope in it, because OpenSTA takes activities from instance pins and top-level ports and not from net names, so `logic/idac_digital_cosim.sv` dumps two levels below the wrapper (`$dumpvars(2, core)`). The estimate fails unless every pin of the netlist is annotated from the record. The primary inputs are driven with a 0.0966 ns edge (a table index of the kit's Liberty), the clock CLKD gets the same edge, and each output is loaded with one `sg13g2_buf_1` input, which is the enable buffer in front of every slice. The netlist has no wire load.

## Window

The window is the one that the sine post-processing has always used. It starts at the CLKA edge that opens the latches for sample 8 and lasts 128 clock periods, so it covers the 128 samples of the spectrum and none of the lead-in. OpenSTA's `read_vcd` has no window of its own and takes the first and last time stamps of the file, so the copy opens at the start with every value as it stood there, holds the changes from the start up to but not including the end, and closes with a bare time stamp at the end. Icarus writes no time stamp when the run stops, so a record may end up to one clock period before the window's end, and a record that ends earlier fails. OpenSTA counts a change to or from x or z as half a transition. In the records seen so far only the timing-check `notifier` registers of the flop models hold x, and they are not pins.

## Difference from the previous estimate

The previous estimate (`tools/logic_power.py` at commit d99101e) read the Liberty, netlist and record with its own parsers. It took each output's internal energy at the grid point nearest 0.1 ns and the net's load, added C V^2 for each rising output, and counted the flops' CLK pin energy from the pin's `internal_power` group without a condition. Both estimates were run on the same records:

| Record | Window | Previous | OpenSTA | OpenSTA without the unconditioned input-pin groups |
|---|---|---|---|---|
| sine at tt, replayed (below) | 120.92 ns to 1400.92 ns | 0.2412 mW | 0.4064 mW | 0.2216 mW |
| step at tt, `signoff sim signoff/idac.toml step --corner tt --out /tmp/power/step2` | 25 ns to 105 ns | 0.2146 mW | 0.3649 mW | 0.1811 mW |

Of the OpenSTA figure for the sine, 0.3877 mW is internal, 0.0186 mW switching and 0.00005 mW leakage. The last column was run on a scratch copy of the Liberty with those groups taken out, to show where the difference lies, and that copy is not part of the project.

The sine record is from the sine bench at tt of a `signoff run signoff/idac.toml` on commit 03b714f (schematic view as signoff reports it, logic in Icarus through d_cosim), which gave `analog_power_mw = 14.0848`, `logic_power_mw = 0.241198` and `power_mw = 14.326`. It was written before the wrapper dumped the cells' scopes, so OpenSTA cannot read it directly. Its input pins (CLKD, CODE, RST_N, TEST_EN and TEST_CLK) were played into the same netlist in Icarus with the present wrapper. The previous estimate gives exactly 0.241198 mW, 5,042 toggles and 15,104 clock transitions on both the original and the replay, so the replay holds the same activity. The window is the one that the sine post-processing takes from that record. With the OpenSTA estimate the sine's `power_mw` would be 14.49 mW. The sine bench itself was not rerun, because it takes about 40 minutes of CPU.

Most of the difference is in the 59 `sg13g2_dfrbpq_1` flops. Their CLK pin has six `internal_power` groups with `when` conditions on D, RESET_B and Q, and one group without a condition. OpenSTA weights the six by their probabilities, which add up to about 1, and then adds the unconditioned group in full, so every clock edge is charged about twice the energy that the Liberty gives for it. The unconditioned group is meant for states that no condition covers. Without it, OpenSTA comes within 16 % of the previous estimate (8 % below it on the sine), which is the spread expected between interpolated tables at the computed slews and the nearest grid point at 0.1 ns. The previous estimate also left out the internal energy of data and reset inputs and the leakage, which are small here. OpenSTA reads each input pin at the top of its `capacitance_range` rather than at its `capacitance`, about 8 % more load for `sg13g2_buf_1`, and the output ports are loaded the same way.

The OpenSTA figure is kept as it stands. It is the higher of the two, so it errs on the safe side of the specification's 18 mW limit.

## Clock-to-enable delay

The function bench's margins take the enable register's CLK to Q delay from the corner's Liberty, and OpenSTA now reads it too (`tools/opensta.py`). The grid point is unchanged (0.0966 ns input transition, 0.0234 pF), so no interpolation enters. `signoff sim signoff/idac.toml function --corner slow_cold --out /tmp/power/function_slow` (schematic view as signoff reports it) gave `logic_later_ns = 0.12827`, `hold_margin_ns = 1.0496` and `setup_margin_ns = 3.485`, the same as the signoff run of 03b714f.

## Test

`tests/test_logic_power.py` runs the estimate on two kit cells, an `sg13g2_inv_1` and an `sg13g2_dfrbpq_1`, over a 100 ns window of a record written for the test (`tests/cases/logic_power/`). The expected internal, switching and leakage figures are worked out in the test from the typical Liberty's tables, with the flop's unconditioned CLK group counted in full as OpenSTA does. The test also holds edges outside the window, and a missing or garbled record, Liberty or netlist must fail without a figure.
