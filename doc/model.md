# Real-number model

`model/idac_model.sv` is a real-number SystemVerilog model of the macro for chip simulation in Icarus (`iverilog -g2012`). It carries the current and the output conductance of each of the 36 cells, the idle current and load resistance of each output, and one settling constant. The decoder and the test-mode sequencer are the RTL of `idac_digital` itself, so the model takes codes and runs test sequences with the macro's own cycle timing.

## Equations

At every update the model sums the cells that the enables steer to each side. A cell that is enabled goes to IOUTP and every other cell goes to IOUTN.

| Quantity | IOUTP | IOUTN |
|---|---|---|
| current I | idle_current_p plus the enabled cells' currents | idle_current_n plus the other cells' currents |
| conductance G | the enabled cells' conductances | the other cells' conductances |
| settled voltage | I R / (1 + R G) with R = load_resistance_p | I R / (1 + R G) with R = load_resistance_n |

After each update both outputs approach their settled voltages exponentially with the settling constant, starting from where the previous approach had got to. The outputs are recomputed every `TIME_STEP_NS`.

## Ports and module parameters

| Port | Direction | Type | Meaning |
|---|---|---|---|
| CLK | in | logic | update clock |
| RST_N | in | logic | asynchronous reset, active low; every cell goes to IOUTN |
| CODE[9:0] | in | logic | offset-binary code, launched from the rising edge of CLK |
| TEST_EN, TEST_CLK | in | logic | test-mode pins, as on the macro |
| TEST_BUSY | out | logic | high while the test sequence runs |
| IOUTP, IOUTN | out | real | output voltages in V across the loads |

| Parameter | Default | Meaning |
|---|---|---|
| PARAMETER_FILE | idac_model.params | parameter file; the plusarg `+idac_params=FILE` overrides it |
| CLKD_DELAY_NS | 1.7 | CLK to CLKD delay, within the 1.0 to 2.5 ns of the clock path |
| UPDATE_DELAY_NS | 1.6 | CLK falling edge to the start of the output's approach |
| TIME_STEP_NS | 0.02 | interval at which the outputs are recomputed |

A code launched after rising edge n of CLK is sampled by the falling edge of CLKD, leaves the logic on the next rising edge of CLKD, and moves the output `UPDATE_DELAY_NS` after falling edge n + 1 of CLK. The default puts mid-step at the 1.86 ns latency that the step bench reports at tt.

## Parameter file

The file holds one name and one value a line, in SI units, and `#` starts a comment line. The model stops with `$fatal` and names the entry when a parameter is missing, given twice, unknown or not a number, and when a load resistance or the settling constant is not positive.

| Name | Unit | Taken from |
|---|---|---|
| cell_current_0 to cell_current_30 | A | unary cells 0 to 30, extrapolated to 0 V at the drain |
| cell_current_31 to cell_current_35 | A | binary cells 0 to 4 |
| cell_conductance_0 to cell_conductance_35 | S | each cell's current change over about 0.2 V of drain voltage |
| idle_current_p, idle_current_n | A | current into each output with every cell on IOUTN, less the cells' own |
| load_resistance_p, load_resistance_n | ohm | each output's voltage over its load current with every cell on that side |
| settling_constant_ns | ns | full-scale step from code 0 to 1023 |

The idle currents are the keep-alive sources of the switches, which feed both outputs at every code. For a chip simulation, set the load resistances to the termination that the chip places on IOUTP and IOUTN.

## Characterisation

`tools/idac_model.py inl` and `tools/idac_model.py agree` are the command benches `model_inl` and `agree` of `signoff/idac.toml`. Each writes one ngspice deck into its run folder from the corner's header, the cells that signoff lists (the unary array from its extraction, with the drawn AVDD straps) and `benches/include/model_core.sp`. The deck drives the switch gates at their drivers' static levels, as the dnl and predict benches do, and reads everything in one DC sweep so that the operating point is solved once:
- the 37 test-mode states with the rppd loads;
- the same states with 0.8 mA drawn from each output, which lowers every drain by about 0.2 V;
- full scale, every cell on IOUTP;
- for `agree` only, the dnl bench's steps over codes 0, 31, 32, 63, ... 992, 1023.

A transient step from code 0 to 1023 follows, and the settling constant is the time that its error takes to fall from 10 % to 1 % of the step, divided by ln 10. The command writes `idac_model.params` into the run folder, compiles the model there, and runs it.

| Command | Figure | Meaning |
|---|---|---|
| model_inl | inl_max_lsb | worst differential INL of the model over all 1024 codes, endpoint line, before trim |
| model_inl | settling_constant_ns | settling constant of the step |
| agree | max_error_lsb | worst difference between the model and the transistors at codes 32k - 1 and 32k, k = 1 to 31, in LSB of the transistors' endpoint line |
| both | cpu_s | CPU time of the command with its ngspice and Icarus runs |

Note that the model is characterised at codes 0 and 1023 themselves, so the agreement bench tests what superposition of the 36 single-cell readings predicts at the 62 carry codes.

## Results

Every figure below comes from the model, characterised on the analog core with the unary array extracted from its layout and every other cell from its schematic. Each is one `signoff sim` run on this machine, for example `signoff sim signoff/idac.toml model_inl --corner tt --samples 0 --out /tmp/model/inl_tt`.

| Run | Corner | Seed | Figure | CPU |
|---|---|---|---|---|
| model_inl | tt | 1 to 10 | inl_max_lsb 0.134 to 0.440, worst at seed 8 | 15.2 to 19.5 s |
| model_inl | tt | none | inl_max_lsb 0.0477, settling_constant_ns 0.354 | 15.8 s |
| model_inl | slow_cold | none | inl_max_lsb 0.0536, settling_constant_ns 0.417 | 14.0 s |
| model_inl | fast_hot | none | inl_max_lsb 0.0409, settling_constant_ns 0.307 | 12.7 s |
| agree | tt | none | max_error_lsb 0.00028 | 24.8 s |
| agree | tt | 1 and 2 | max_error_lsb 0.00027 to 0.00040 | 24.7 to 25.6 s |
| agree | slow_cold | none | max_error_lsb 0.00031 | 19.1 s |
| agree | fast_hot | none | max_error_lsb 0.00016 | 41.2 s |

The seeds ran with `signoff sim signoff/idac.toml model_inl -j 2 --out /tmp/model/inl_all`, which holds the row's 10 samples at tt, as the specification's row does. The seeds of model_inl at slow_cold and fast_hot, and of agree beyond seeds 1 and 2 at tt, were not run. The CPU times are the commands' own `cpu_s`, with other simulations sharing the machine's cores.

## Gradient study

`make model-gradient` runs `tools/idac_gradient.py`, which reads the placement table of `layout/unary_array.tcl` and gives each quarter source the current of a gradient at its place. Each unary cell then carries the mean of its four quarters, the binary cells carry the array's mean, and the model is run over all 1024 codes with no mismatch. The linear gradient spans 1 % over the array's height or along its diagonal, and the parabolic one rises by 1 % from the centre to a corner. The raster order puts cell k on row k with its four quarters side by side.

| Gradient | Hierarchical symmetrical sequence (drawn) | Raster order |
|---|---|---|
| linear, along the columns | 0.0000 LSB | 1.2002 LSB |
| linear, along the diagonal | 0.0000 LSB | 0.6000 LSB |
| parabolic, from the centre | 0.1951 LSB | 0.3986 LSB |

The figures are the worst INL of the model, from `make model-gradient`, which writes them to `build/model/gradient/gradient.txt`. Every drawn cell has its centroid at the array centre, so a linear gradient leaves it no error at all. A parabolic gradient still raises the outer cells, and the sequence only halves its INL against the raster order.

## Running the model

`make model` compiles the model with its code sweep into `build/model/idac_model.vvp`. To read the INL of a parameter file, run:

```
python3 tools/idac_model.py run PARAMETER_FILE --out FOLDER
```

For a chip simulation, compile `model/idac_model.sv` with `logic/idac_digital.sv`, instantiate `idac_model` in place of the macro and pass `+idac_params=FILE`.

`model/idac_model_test_tb.sv` runs the test-mode sequence on the model and reads the settled output at each of the 37 steps. `tests/test_model.py` checks that the transfer curve reconstructed from those readings equals the model's own ramp.
