# fagsteer_idac

fagsteer_idac is a 10-bit, 100 MS/s segmented current-steering DAC hard macro on IHP SG13G2. It is the sine excitation source of a resolver and LVDT interface chip. The upper five bits drive 31 thermometer-coded unit cells of 64 uA, the lower five bits drive binary cells of 2 to 32 uA, and full scale is 2.046 mA into 250 ohm of kit rppd on each output, so the differential output is (2 x code - 1023) x 2 uA x 250 ohm. A test mode switches one cell at a time to the output so that a tester can read the static linearity from 37 settled levels.

```
CLK --+--> clk buffer --> clock_shifter --> clock_tree (AVDD/AVSS) --> CLKA to 36 latches
      +--> delay cells (stdcells) --> CLKD
CODE[9:0], RST_N, TEST_EN, TEST_CLK (1.2 V)
        |
  idac_digital on CLKD: input register (falling edge), decoder, output register (rising edge)
        | 36 enables, each through a kit buffer
        v
  per cell (x36): level_shifter -> cell_latch -> cell_driver -> cell_switch --> IOUTP, IOUTN
                                                                  ^
  IREF --> bias_gen --VBP,VBC--> unary_array (31) and binary_array (5)
                   \--VBUF, VKA--> cell_switch
                    \-VLOB--> low_rail --> VLO (drivers, clock tree)
                          \--> low_rail --> VLOL (latches)
```

The bias generator is the process-variation-tolerant two-stage common-source loop of "10 Bits 100MS/s Digital to Analog Converter for IEEE 802.11a" (National Chiao Tung University master's thesis), section 3.2.2. A replica source and cascode carries IREF, and two common-source stages close the loop on VBP, so VBP follows the local threshold of the array. The replica drain carries no uncancelled DC load, so the loop sets the replica to IREF itself.

Each cell is a sg13_hv PMOS source and cascode, a differential PMOS switch pair and a series buffer on each side with its gate at VBUF. The binary cells have their own switch pairs and buffers, scaled to their current, with a dummy gate that keeps their gate crossing on time with the unary cells. VBUF comes from a replica of the switch and buffer, so the buffer's source follows the switch side over the corners. A keep-alive unit source feeds each side's buffer node so that it never floats. The switch gates swing between AVDD and the low rail VLO and cross within 60 mV of VLO, so a switch is never cut off during a transition. The driver is a cross-coupled NOR pair, and it toggles a smaller NOR pair with the same gate load when its cell holds, so that every update draws about the same charge from VLO. VLO is the source of a thin-oxide PMOS follower whose drain is split by a second thin-oxide PMOS, so that neither sees more than 1.2 V. The latches run from their own copy of that rail, VLOL, from the same VLOB, because a latch draws more charge on a switching update than on a hold and that charge would otherwise move the switch gates' VLO with the data.

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDD, VSS | supply | 1.08 to 1.32 V | logic supply and ground |
| CLK | in | VDD | 100 MHz update clock |
| RST_N | in | VDD | asynchronous reset, active low |
| CODE[9:0] | in | VDD | offset-binary code, launched from the rising edge of CLK |
| TEST_EN | in | VDD | a rising edge starts the single-cell test sequence; it must go low before another sequence can start |
| TEST_CLK | in | VDD | tester clock; each rising edge advances one step |
| TEST_BUSY | out | VDD | high while the test sequence runs |
| IREF | in | | 20 uA reference current, sunk by the user |
| IOUTP, IOUTN | out | 0 to 0.56 V | differential current outputs, 0.56 V at full scale with the rppd load at its high corner |

CODE is sampled by the falling edge of CLKD, which is CLK delayed by two kit delay cells, so the sampling instant lies about 5 ns plus the CLK-to-CLKD delay after the rising edge of CLK that launched the code. A code takes effect at the output on the falling edge of CLKA after the next rising edge of CLKD.

## Test mode

TEST_EN and TEST_CLK are synchronised to CLKD by two flip-flops each. A sequence starts on the first CLKD cycle after a synchronised rising edge of TEST_EN, and TEST_BUSY rises on that cycle with every cell on IOUTN (step 0). Each synchronised rising edge of TEST_CLK after that advances one step: steps 1 to 31 switch unary cell 0 to 30 alone to IOUTP, and steps 32 to 36 switch binary cell 0 to 4 alone. The edge after step 36, or TEST_EN going low, returns the macro to normal mode on the next CLKD cycle and TEST_BUSY falls. A TEST_EN that stays high after a sequence starts nothing, and a TEST_EN already high when RST_N is released must go low before it can start one. The enables follow the pins 20 to 30 ns after their edges.

Each reading is the settled differential output. The cell currents are (reading_k - reading_0) / (2 x 250 ohm), and the transfer curve is reconstructed as the sum of the cells that each code enables.

The `test_mode` bench runs the whole sequence through the whole DAC at tt and holds every cell's current against the predict bench's DC reading of the same cell (`doc/notes/logic_test_mode.md`, section Through the whole DAC). With the tester's 40 ns steps, a run of `signoff sim signoff/idac.toml test_mode --corner tt` with the extracted unary array read every cell within 0.0177 LSB of its DC reading, against the project's limit of 0.1 LSB.

## Results

The limits are the specification's and are held in `signoff/idac.limits.toml`. Every figure below is from CI, `env HOME= bash .ci/run` on a clean clone of commit df8d764, with the unary array extracted from its layout (view "extracted") and every other cell from its schematic with estimated wire loads. Rows not met yet, and parts not built yet, are listed in `signoff/pending`. Where a row runs with the mismatch seeds, the value is the worst sample and the seed column names it.

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds the pins, operating conditions, CODE timing at the CLK pin, every row at each corner with its worst seed, view and run, power by supply and the plots. `tools/datasheet.py` writes it from the report of a sign-off run (`python3 tools/datasheet.py --report build/signoff/idac/report.json`), after `make plots RUN=build/signoff/idac` has drawn the plots from the same run. The present one and its plots come from the same CI run on commit df8d764 as the table below.

| Figure | Limit | Corner | Seed | View | Value |
|---|---|---|---|---|---|
| function, worst settled code error against the endpoint line | at most 0.5 LSB | tt, slow_cold, fast_hot | none | extracted | 0.061, 0.065, 0.072 LSB |
| hold margin of the enables, from the later latch closing edge, both latch inputs | at least 0.5 ns | tt, slow_cold, fast_hot | none | extracted | 0.807, 1.040, 0.592 ns |
| setup margin, with the Liberty clock-to-enable delay | at least 1.0 ns | tt, slow_cold, fast_hot | none | extracted | 3.86, 3.45, 3.98 ns |
| CLK to CLKA through the clock buffer, shifter and tree | at most 1.0 ns | tt, slow_cold, fast_hot | none | schematic | 0.714, 0.942, 0.659 ns |
| full-scale step settling, from the start of the transition, against the period's end | at most 8 ns | tt, slow_cold, fast_hot | none | extracted | 5.16, 3.39, 5.67 ns |
| the same, against the static level of code 1023 | none | tt, slow_cold, fast_hot | none | extracted | 5.83, 5.46, 5.87 ns |
| latency from the CLK edge to mid-step | none | tt, slow_cold, fast_hot | none | extracted | 1.83, 2.19, 1.74 ns |
| output error 4 ns after an update that holds its code, against its static level | at most 0.1 LSB | tt, slow_cold, fast_hot | none | extracted | 0.512, 0.543, 0.462 LSB (unmet) |
| VLO kick at the step | none | tt, slow_cold, fast_hot | none | extracted | 24.1, 22.4, 24.8 mV |
| least margin beyond Vdsat of any ON device over the step | at least 0.1 V | tt, slow_cold, fast_hot | none | extracted | 0.117, 0.164, 0.053 V (unmet at fast_hot, a unary switch at its gate crossing) |
| worst terminal voltage of any thin-oxide device | at most 1.2 V | tt, slow_cold, fast_hot | none | extracted | 0.520, 0.544, 0.708 V |
| worst terminal voltage of any hv device | at most AVDD | tt, slow_cold, fast_hot | none | extracted | 3.44, 3.24, 3.80 V (unmet and out of reach, clock shifter and driver, `doc/notes/hv_rating.md`) |
| VLO movement before the first clock edge (reset state) | at most 1 mV | tt, slow_cold, fast_hot | none | extracted | 0.003, 0.002, 0.003 mV |
| SFDR of the period means, 13 cycles in 128 samples | at least 60 dBc (66 stretch at tt) | tt, slow_cold, fast_hot | none | extracted | 71.38, 71.45, 71.31 dBc |
| SFDR of the settled levels | none | tt, slow_cold, fast_hot | none | extracted | 70.14, 70.15, 70.14 dBc |
| total supply power, full-scale sine, with the logic estimate | at most 18 mW | tt | none | extracted | 14.54 mW (AVDD 14.05 mW, VDD 0.09 mW, logic estimate 0.41 mW) |
| VLO drift over the sine record | at most 1 mV | tt, slow_cold, fast_hot | none | extracted | 3.89, 4.33, 1.27 mV (unmet) |
| mid-scale glitch impulse (stretch) | below 1 pV*s | tt | none | extracted | 0.849 pV*s |
| area of an update that holds full scale | none | tt | none | extracted | 5.38 pV*s |
| DNL at the 31 major carries | at most 0.5 LSB | tt, slow_cold, fast_hot | 10 seeds | extracted | 0.329 LSB worst (slow_cold, seed 3) |
| DNL at the 31 major carries, drawn array's own configuration (`signoff/unary_array.toml`) | at most 0.5 LSB | tt, slow_cold, fast_hot | 10 seeds | extracted | 0.329 LSB worst (slow_cold, seed 3) |
| full-scale current, code 1023 against code 0 | 2.005 to 2.087 mA | tt, slow_cold, fast_hot | none | extracted | 2.041, 2.041, 2.041 mA |
| least margin beyond Vdsat at code 1023, VLO at its clocked peak | at least 0.1 V | tt, slow_cold, fast_hot | 10 seeds | extracted | 0.112 V worst (fast_hot, seed 10, a cascode) |
| INL prediction from the 37 readings against the ramp | at most 0.25 LSB | tt | 5 seeds | extracted | 0.00017 LSB (seed 3) |
| INL of the model over all 1024 codes, characterised on the transistors at each seed | at most 1 LSB | tt | 10 seeds | model, extracted | 0.440 LSB (seed 8) |
| model against the transistors at codes 32k-1 and 32k | at most 0.2 LSB | tt, slow_cold, fast_hot | none | model, extracted | 0.00028, 0.00031, 0.00016 LSB |
| cell currents through the test-mode sequencer in the whole DAC, against the DC reading | at most 0.1 LSB | tt | none | extracted | 0.018 LSB (step 15) |
| bias loop phase margin | at least 60 deg | tt, slow_cold, fast_hot | none | extracted | 76.3, 71.3, 80.2 deg |
| bias start-up, both supply orders | at most 20 us | tt, slow_cold, fast_hot | none | extracted | 3.35, 3.58, 3.65 us |
| logic bench, mismatches against the model | 0 | none | none | RTL and netlist | 0 in 54,458 cycles |
| unknown outputs after reset | 0 | none | none | netlist | 0 |
| flow routing violations, setup and hold slack | 0, at least 0 ns | slow and fast Liberty | none | routed netlist | 0, 1.39 ns, 0.11 ns |

SFDR is read two ways. `sfdr_dbc`, which the row holds, takes the mean of each update period. That mean still holds the end of the transition from the previous code, so it acts as a two-tap filter on the samples and moves each spur by up to about 1.5 dB, depending on the spur's frequency. `sfdr_settled_dbc` takes the output 8 to 9.5 ns after each update. Rounding the 13-in-128 sine to 10 bits alone leaves 70.0 dBc, which the settled levels reach.

![Sine at tt: differential output and its period means](doc/plots/sine_tt.png)

The plot is written by `tools/plot_sine.py` from the sine run at tt in CI: the differential output over the 128 samples with their period means. `make plots` writes it with the spectra and the other plots of the datasheet (see "Set-up and use").

## Set-up and use

The project needs the tools of the `chip` machine (ngspice 45, xschem, Yosys with `read_slang`, Icarus Verilog, OpenROAD with its OpenSTA `sta`) and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). It also needs `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

Run the whole DAC converting the full-scale sine at typical, with all set-up, on a fresh machine:

```
bash tools/demo.sh
```

It prints the SFDR, the supply power and the logic's share of it, and writes `build/demo/sine_tt.png`. It shows the simulated time every three minutes, and it fails when the simulation or its measurement fails. The demo itself was not timed on the present circuit. The same sine at tt took 41 minutes of ngspice CPU in CI on bdca0e1, with up to seven other simulations sharing the machine's eight cores, and 54 minutes in a `signoff sim` run on commit 6676f80.

Run the tests and the sign-off, with all set-up:

```
bash .ci/run
```

This installs the packages, builds every netlist and the logic from source (`make`), runs the measurement tests (`make test`) and then `signoff run` on every configuration in `signoff/` (`make check`).

After a whole `signoff run signoff/idac.toml`, write the datasheet from its report:

```
python3 tools/datasheet.py --run "CI on commit abc1234"
```

It reads `build/signoff/idac/report.json`, the `spec/values.csv` and the sine bench's figures beside it, the configuration, the port table above, the flow's CODE constraints and the plots in `doc/plots/`, and writes `doc/datasheet.md`. It fails, and writes nothing, when any of them is missing or cannot be read.

Write the plots in `doc/plots/` from the same run first:

```
make plots RUN=build/signoff/idac RUN_NAME="CI on commit abc1234"
```

| Plot | Script | Shows |
|---|---|---|
| model_transfer.png | `tools/plot_transfer.py` | the model's transfer, DNL and INL over all 1024 codes, at the worst sample of inl_model |
| sine_spectrum_CORNER.png | `tools/plot_sine.py --spectrum` | the spectrum of the sine's 128 period means in MHz, with the SFDR marked |
| sine_tt.png | `tools/plot_sine.py` | the sine's differential output at tt with its period means |
| step_CORNER.png | `tools/plot_step.py` | the full-scale step, with the 0.5 LSB band and the settling time |
| unary_array_layout.png | `tools/plot_layout.py` | the drawn unary array, with a scale bar in um |

Each plot names its corner, the view that `spec/values.csv` gives for its row, and its run (`RUN_NAME`, or else the run folder) in its title. The transfer plot reads the worst value of inl_model from `spec/values.csv`, runs the model on the `idac_model.params` of that sample's folder `spec/model_inl/tt_sample_N/` and fails unless its INL equals the bench's `inl_max_lsb`. The spectrum and the step use the measurement code of the benches and fail unless their SFDR and settling time equal `sfdr_dbc` and `settle_ns` in the bench's `post.log`. A missing or unreadable record stops every script with a non-zero exit. `PLOTS=DIR` writes the plots elsewhere, and `make plot-transfer`, `plot-spectrum`, `plot-sine`, `plot-step` and `layout-plot` write one kind each. Note that inl_model holds 10 seeds at tt, so a `signoff sim` of model_inl with `--samples 0` leaves no value of the row. Plot such a run from its bench folder, with the view given:

```
python3 tools/plot_transfer.py RUN/spec/model_inl/tt --view VIEW --png model_transfer.png
```

## Verification

Every sign-off row has an ngspice bench in `benches/`, or a command for the logic, and every row runs in `signoff run`. The whole-DAC benches run `idac_top`: every analog block in transistors, the clock delay cells and enable buffers as kit stdcells in transistors, and the synthesised `idac_digital` in Icarus through d_cosim. The d_cosim bridge delays are stated in `spice/idac_digital_cosim.sp`, and the margins of the function bench add the difference between the bridge and the Liberty clock-to-enable delay of the corner's logic supply. Hold is taken from the later of CLKA rising and CLKAB falling, and setup to the earlier opening edge.

Each whole-DAC record starts from the reset state: RST_N low, the toggle stage of the clock tree set with `.ic`, and the latches set on their high nodes (`benches/include/start.sp`). The measurement refuses a record whose source gate drive or total output current at t = 0 differs from its mean over the last clock period, and it prints how far VLO and the supply power move before the first clock edge. The gate nets carry 10 fF each and the clock and toggle lines 360 fF each, and every supply and return has 0.2 ohm. The DC benches drive the switch gates at their static levels, move them gently between codes and leave the drivers out (`doc/notes/dc_benches_convergence.md`). Their VLO carries a bench current, set for each corner, that puts VLO at its peak level in the clocked circuit, read from the step bench (`doc/notes/stack_clocked_margin.md`).

| Bench | Simulates | Figures | CPU at tt | CPU at slow_cold |
|---|---|---|---|---|
| sine | whole DAC, 8 lead-in samples and 128 samples of the 13-cycle sine | sfdr_dbc, sfdr_settled_dbc, power_mw, avdd_power_mw, vdd_power_mw, logic_power_mw, vlo_drift_mv | 44 min | 46 min |
| function | whole DAC, codes 0, 1023, walking ones, mid-scale and four carries at 100 MS/s | code_error_lsb, hold_margin_ns, setup_margin_ns, clk_to_clkd_ns | 8.0 min | 8.5 min |
| step | whole DAC, code 0 to 1023, then holds, then 80 ns with the clock stopped | settle_ns, settle_static_ns, latency_ns, vlo_kick_mv, kick_error_lsb, period_offset_lsb, stack_margin_min_v, lv_stress_max_v, hv_stress_max_v, hv_span_max_v, reset_vlo_move_mv | 3.5 min | 3.8 min |
| glitch | whole DAC, code 511 to 512, then full scale held | impulse_pvs, hold_area_pvs | 4.6 min | not run |
| dnl | analog core at DC, codes 0, 1023 and the carry pairs | carry_max_lsb, full_scale_ma, stack_margin_min_v | 9 s | 32 s |
| predict | analog core at DC, 37 test-mode states and all 1024 codes | error_lsb | 124 s | not run |
| test_mode | command: the predict deck at DC, then the whole DAC through the 37 test-mode steps at 40 ns each | error_lsb, error_step, busy_latency_ns | 41 min | not run |
| clock_path | clock buffer, shifter and tree at 100 MHz, with the clock inputs of 36 latches and the toggle inputs of 36 drivers | clk_to_clka_ns, clock_shifter_delay_ns, clka_pair_skew_ps, toggle_skew_ps | 1 min | 1 min |
| bias_loop | bias_gen with the gate line of all 36 cells, loop broken at the replica drain | phase_margin_deg | 1.6 s | 2.3 s |
| startup | bias_gen, low_rail and both arrays, AVDD ramped in 1 us, both supply orders | settle_us | 13 s | 13 s |
| model_inl | command: the analog core at DC for the 37 states, shifted states and full scale, a step in transient, then the model over 1024 codes | inl_max_lsb, settling_constant_ns, cpu_s | 14 to 22 s | not run |
| agree | command: as model_inl, with the carry codes on transistors, then the model at the same codes | max_error_lsb, cpu_s | 26 s | 26 s |
| logic, reset | Icarus, RTL and netlist against a reference model; netlist after reset | errors, checks; unknown_outputs | 3 s | none |
| flow | the kit's stock OpenROAD flow on idac_digital | route_violations, setup_slack_ns, hold_slack_ns | 80 s | none |

The CPU times are from CI on f83d1ea, which took 68 minutes of wall time on this machine's eight cores, with the step bench at 212 s of CPU at tt in the same run. CI on df8d764 took 99.7 minutes of wall time on eight cores, with the step bench at 279 s of CPU at tt, 1.32 times its figure on f83d1ea, and the sines at 3,673, 3,856 and 3,544 s (`doc/notes/run_time.md`). The clock_path times are from `signoff sim` runs outside CI. The sines and the test_mode bench are the longest runs, and the planted faults take another 8 minutes after every row. model_inl and agree give their commands' own `cpu_s`, and their results are in `doc/model.md`. They are ngspice's own analysis times from `rusage all` where a deck prints it (sine, function, step, glitch, bias_loop, startup), and the run's wall time from its log files for dnl, predict, clock_path, the logic and the flow, with up to eight runs sharing the machine. How they add up, and how they compare with the plan's budgets, is in `doc/notes/run_time.md`. The whole-DAC decks run at reltol 1e-3 with trtol 7, where XSPICE would set 1 (`doc/notes/whole_dac_run_time.md`). The logic power in `power_mw` is an OpenSTA estimate from the d_cosim record and the kit's typical Liberty, printed apart as `logic_power_mw` (`doc/notes/logic_power_opensta.md`). OpenSTA gives about 1.7 times what the project's earlier estimate gave on the same activity, 0.41 against 0.24 mW on the sine.

Six faults are planted from `tests/faults/`, each a patch applied to a copy of the project. A level-sensitive start of the test sequence must fail the logic bench. Two binary enables swapped in `idac_core` must fail `function_typical`. The source of binary cell 4 drawn at twice its width must fail `inl_model`, through the model characterised on that schematic. Drain vias of the unary array's lower quarters shifted by one row must fail the LVS of `signoff/unary_array.toml`. signoff applies these four, and all run in CI. The fifth, lower quarters placed one row too low, must stop the layout script on its centroid check, and `tests/test_layout.py` applies it in `make test`. The sixth, every Metal2 strap pair of the array drawn 0.22 um apart, must give 159 places of rule M2.e in `tools/wide_space.py`, and `tests/test_wide_space.py` applies it in `make test`.

Run a block bench of `benches/blocks/` with `make long-cell_path` (or `long-clock_path`, `long-low_rail_kick`, `long-shifter_delay`, `long-bias_cell`, `long-logic_cosim`), at another corner with `CORNER=slow_cold`. The design review is in `doc/design_review.rst`, and each design failure met on the way has a note in `doc/notes/`.

## Layout

The 31-cell unary source-and-cascode array is drawn by `layout/unary_array.tcl`, a Magic Tcl script with its own placement table and straps, and `make layout` writes it to `build/layout/`. Each cell's four quarter sources sit at mirror images about the array centre, in the order of the hierarchical symmetrical switching sequence of "Realization of 12-b, 80 MHz Sample/s CMOS Current Steering D/A Converter with Gradient Error Compensation", section 4. The script stops unless every cell's centroid is the array centre. A ring of dummy devices closes the array, and AVDD comes from one TopMetal2 star point. The worst strap path to a quarter is 0.113 ohm, from the strap geometry at the kit's nominal sheet resistance, and the script writes every quarter's feed to `layout/unary_array_feed.sp`. The replica source of bias_gen sits beside the array at the star point, because bias_gen draws it as one device, and the binary sources are not yet in the array's spare site (`doc/notes/unary_array_layout.md` gives the reasons and the carry error that a gradient then causes).

`make extracted` extracts the array with Magic, capacitance only, and merges each device's fingers back into the schematic's named devices, with the drawn AVDD straps as resistors (`tools/merge_extracted.py`). Every row of `signoff/idac.toml` simulates that netlist in place of the array's schematic. `signoff/unary_array.toml` holds the drawn array to zero DRC errors, an LVS match and its DNL row at every corner, with the other cells of the analog core from their schematics. The wide-metal spacing rules are held by `tools/wide_space.py` in `make test`, because signoff's drc does not show them (see "Known issues").

![Unary array layout](doc/plots/unary_array_layout.png)

## Known issues

- signoff's drc does not show the wide-metal spacing rules M1.e, M1.f and M2.e to M5.f between two lines that are both wide. It runs the kit's KLayout deck, which checks them as a separation between a metal and its own wide part with shielding on, and the wide part's own edges shield every pair. `tools/wide_space.py` runs the ten rules with shielding off on the kit's rule values, and `tests/test_wide_space.py` holds the drawn array to no place in `make test`. Each strap pair of the array is 0.25 um apart, against the 0.24 um of M2.e, and the check finds no place on any of the ten rules (`doc/notes/unary_array_layout.md`, section Wide-metal spacing).

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks, one schematic each |
| `layout/` | the unary array's Magic Tcl scripts, drawing and extraction, and its generated feed table |
| `spice/` | hand-written levels above the leaves (`idac_slice`, `idac_analog`, `idac_core`, `idac_top`) and the logic's d_cosim wrapper |
| `logic/` | `idac_digital` in SystemVerilog and its synthesis script |
| `model/` | the real-number model `idac_model` and its code sweep |
| `benches/` | ngspice benches of the sign-off rows, and block benches in `benches/blocks/` with `long.toml` |
| `tools/` | stimulus writer, measurements, the extraction merge, the logic power estimate, plots and set-up |
| `tests/` | tests of the measurement code, the extraction merge and the layout script, and the planted faults in `tests/faults/` |
| `doc/` | block ports, the design review and design notes |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
