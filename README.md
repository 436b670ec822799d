# fagsteer_idac

fagsteer_idac is a 10-bit, 100 MS/s segmented current-steering DAC hard macro on IHP SG13G2. It is the sine excitation source of a resolver and LVDT interface chip. The upper five bits drive 31 thermometer-coded unit cells of 64 uA, the lower five bits drive binary cells of 2 to 32 uA, and full scale is 2.046 mA into 250 ohm of kit rppd on each output, so the differential output is (2 x code - 1023) x 2 uA x 250 ohm. A test mode switches one cell at a time to the output so that a tester can read the static linearity from 37 settled levels.

```
CLK --> clk buffer --+--> clock_shifter --> clock_tree (AVDD/VLO) --------> CLKA to 36 latches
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
                    \-VLOB--> low_rail --> VLO
```

The bias generator is the process-variation-tolerant two-stage common-source loop of "10 Bits 100MS/s Digital to Analog Converter for IEEE 802.11a" (National Chiao Tung University master's thesis), section 3.2.2. A replica source and cascode carries IREF, and two common-source stages close the loop on VBP, so VBP follows the local threshold of the array. The replica drain carries no uncancelled DC load, so the loop sets the replica to IREF itself.

Each cell is a sg13_hv PMOS source and cascode, a differential PMOS switch pair and a series buffer on each side with its gate at VBUF. A keep-alive unit source feeds each side's buffer node so that it never floats. The switch gates swing between AVDD and the low rail VLO and cross within a few millivolts of VLO, so a switch is never cut off during a transition. The driver toggles a dummy gate load when its cell holds, so that every update draws charge from VLO.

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
| IOUTP, IOUTN | out | 0 to 0.6 V | differential current outputs |

CODE is sampled by the falling edge of CLKD, which is CLK delayed by two kit delay cells, so the sampling instant lies about 5 ns plus the CLK-to-CLKD delay after the rising edge of CLK that launched the code. A code takes effect at the output on the falling edge of CLKA after the next rising edge of CLKD.

## Test mode

TEST_EN and TEST_CLK are synchronised to CLKD by two flip-flops each. A sequence starts on the first CLKD cycle after a synchronised rising edge of TEST_EN, and TEST_BUSY rises on that cycle with every cell on IOUTN (step 0). Each synchronised rising edge of TEST_CLK after that advances one step: steps 1 to 31 switch unary cell 0 to 30 alone to IOUTP, and steps 32 to 36 switch binary cell 0 to 4 alone. The edge after step 36, or TEST_EN going low, returns the macro to normal mode on the next CLKD cycle and TEST_BUSY falls. A TEST_EN that stays high after a sequence starts nothing, and a TEST_EN already high when RST_N is released must go low before it can start one. The enables follow the pins 20 to 30 ns after their edges.

Each reading is the settled differential output. The cell currents are (reading_k - reading_0) / (2 x 250 ohm), and the transfer curve is reconstructed as the sum of the cells that each code enables.

## Results

The limits are the specification's and are held in `signoff/idac.limits.toml`. Every figure below is from the schematic with estimated wire loads; no block is drawn yet. Rows not met yet, and parts not built yet, are listed in `signoff/pending`.

| Figure | Limit | Corner | View | Value | Run |
|---|---|---|---|---|---|
| function, worst settled code error | at most 0.5 LSB | tt, slow_cold, fast_hot | schematic | 0.276, 0.277, 0.350 LSB | CI, `function` |
| hold margin of the enables at the latches | at least 0.5 ns | tt, slow_cold, fast_hot | schematic | 0.99, 1.28, 0.78 ns | CI, `function` |
| setup margin, with the Liberty clock-to-enable delay | at least 1.0 ns | tt, slow_cold, fast_hot | schematic | 4.09, 3.69, 4.21 ns | CI, `function` |
| full-scale step settling, from the start of the transition | at most 8 ns | tt, slow_cold, fast_hot | schematic | 6.02, 5.87, 6.09 ns | CI, `step` |
| latency from the CLK edge to mid-step | none | tt, slow_cold, fast_hot | schematic | 1.74, 2.06, 1.63 ns | CI, `step` |
| mid-scale glitch impulse (stretch) | below 1 pV*s | tt | schematic | 5.0 pV*s (unmet) | CI, `glitch` |
| bias loop phase margin | at least 60 deg | tt, slow_cold, fast_hot | schematic | 76.1, 71.0, 80.0 deg | CI, `bias_loop` |
| bias start-up, both supply orders | at most 20 us | tt, slow_cold, fast_hot | schematic | 3.4, 3.6, 3.6 us | CI, `startup` |
| full-scale current, code 1023 against code 0 | 2.005 to 2.087 mA | tt, slow_cold, fast_hot | schematic | 2.042, 2.042, 2.042 mA | `signoff sim`, `dnl` |
| DNL at the 31 major carries, no mismatch | at most 0.5 LSB | tt, slow_cold, fast_hot | schematic | 0.047, 0.052, 0.043 LSB | `signoff sim`, `dnl` |
| least margin beyond Vdsat at code 1023 (source, cascode, switch, buffer) | at least 0.1 V | tt, slow_cold, fast_hot | schematic | 0.20, 0.11, 0.15 V | `signoff sim`, `dnl` |
| INL prediction from the 37 readings, no mismatch | at most 0.25 LSB | tt | schematic | 0.0002 LSB (ramp INL 0.045 LSB) | `signoff sim`, `predict` at tt |
| SFDR, 13 cycles in 128 samples | at least 60 dBc (66 stretch) | tt | schematic | 71.6 dBc | `make demo` |
| total supply power, full-scale sine, with the logic estimate | at most 18 mW | tt | schematic | 12.44 mW (logic 0.24 mW) | `make demo` |
| logic bench, mismatches against the model | 0 | none | RTL and netlist | 0 in 54,458 cycles | CI, `logic` |
| unknown outputs after reset | 0 | none | netlist | 0 | CI, `reset` |
| flow routing violations, setup and hold slack | 0, at least 0 ns | slow and fast Liberty | routed netlist | 0, 1.39 ns, 0.11 ns | CI, `flow` |

CI is the run of `bash .ci/run` on a clean clone. The SFDR and power figures are from one run of the sine bench at tt with `signoff sim benches/long.toml sine`, as `make demo` runs it; the sine has not been run at slow_cold or fast_hot, and the SFDR row asks for every corner. The rows that run outside CI are listed in `signoff/pending`, with the model, the drawn array and the other parts not built yet.

![Sine at tt: differential output and its spectrum](doc/plots/sine_tt.png)

The plot is written by `tools/plot_sine.py` from that sine run: the differential output over the 128 samples with their period means, and the spectrum of the means. Each sample is the mean of its update period, which still holds the end of the transition from the previous code. Fitted by hand to that run, the 128 samples are 0.907 of their code plus 0.093 of the previous one, within 0.38 LSB (0.092 LSB rms). That linear mix alone takes the rounded codes from 70.0 to 71.4 dBc, so the circuit's own spurs lie below the rounding's. An earlier run at tt, before the solver and start changes, gave 71.7 dBc and the same power.

## Set-up and use

The project needs the tools of the `chip` machine (ngspice 45, xschem, Yosys with `read_slang`, Icarus Verilog) and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). It also needs `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

Run the whole DAC converting the full-scale sine at typical, with all set-up, on a fresh machine:

```
bash tools/demo.sh
```

It prints the SFDR, the supply power and the logic's share of it, and writes `build/demo/sine_tt.png`. The run takes about 90 minutes of one core.

Run the tests and the sign-off, with all set-up:

```
bash .ci/run
```

This installs the packages, builds every netlist and the logic from source (`make`), runs the measurement tests (`make test`) and then `signoff run` on every configuration in `signoff/` (`make check`).

## Verification

Every sign-off row has an ngspice bench in `benches/`, or a command for the logic. The whole-DAC benches run `idac_top`: every analog block in transistors, the clock delay cells and enable buffers as kit stdcells in transistors, and the synthesised `idac_digital` in Icarus through d_cosim. The d_cosim bridge delays are stated in `spice/idac_digital_cosim.sp`, and the margins of the function bench add the difference between the bridge and the Liberty clock-to-enable delay of the corner's logic supply. Each whole-DAC record starts the latches with .ic and RST_N low, and the measurement refuses a record whose source gate drive or total output current at t = 0 differs from its mean over the last clock period. The DC benches drive the switch gates at their static levels and leave the drivers out, because 36 drivers in the operating point make every DC point a long Newton search (`doc/notes/dc_benches_convergence.md`).

| Bench | Simulates | Figures | Runs in | CPU at tt |
|---|---|---|---|---|
| function | whole DAC, codes 0, 1023, the 31 carry pairs and walking ones at 100 MS/s | code_error_lsb, hold_margin_ns, setup_margin_ns, clk_to_clkd_ns | CI | 51 min |
| step | whole DAC, code 0 to 1023 | settle_ns, latency_ns, vlo_kick_mv | CI | 6.2 min |
| glitch | whole DAC, code 511 to 512 | impulse_pvs | CI | 7.0 min (wall, in CI) |
| bias_loop | bias_gen with the gate line of all 36 cells, loop broken at the replica drain | phase_margin_deg | CI | 4 s |
| startup | bias_gen, low_rail and both arrays, AVDD ramped in 1 us, both supply orders | settle_us | CI | 10 s |
| logic, reset | Icarus, RTL and netlist against a reference model; netlist after reset | errors, checks; unknown_outputs | CI | 30 s |
| flow | the kit's stock OpenROAD flow on idac_digital | route_violations, setup_slack_ns, hold_slack_ns | CI | 95 s on 2 cores |
| dnl | analog core at DC, codes 0, 1023 and the carry pairs | carry_max_lsb, full_scale_ma, margins beyond Vdsat | `benches/long.toml` | 4.0 min |
| predict | analog core at DC, 37 test-mode states and all 1024 codes | error_lsb | `benches/long.toml` | 36 min |
| sine | whole DAC, 8 lead-in samples and 128 samples of the 13-cycle sine | sfdr_dbc, power_mw, logic_power_mw | `benches/long.toml` | 89 min |
| sine_period | the sine bench's circuit and stimulus, timed over one sine period after the lead-in | lead_in_wall_s, period_wall_s | `benches/long.toml` | at slow_cold: 391 s to the end of the lead-in, 436 s for the period |

The times are single-thread ngspice runs on this project's build machine, with four to seven other runs sharing its eight cores: the function and step times are the transient and operating point of hand runs of the CI decks at tt, the sine time is the wall time of `make demo`'s run, and the slow_cold period is from `make long-sine_period CORNER=slow_cold SAMPLES=0`. One period of the sine (98.46 ns) at slow_cold takes 436 s of wall time. The whole-DAC decks use KLU, which also ends the operating point at slow_cold that SPARSE did not (`doc/notes/whole_dac_run_time.md`). The logic power in `power_mw` is an estimate from the d_cosim toggle count and the kit's typical Liberty energies, printed apart as `logic_power_mw`.

Two faults are planted from `tests/faults/`, each a patch that signoff applies to a copy of the project. A level-sensitive start of the test sequence must fail the logic bench, and does in CI. Two binary enables swapped in `idac_core` must fail `function_typical`. Because the function bench takes over an hour, that fault is planted only at a release. Run by hand at tt, the patched copy read code 2 at 0.978 LSB off the endpoint line, against 0.187 LSB without the patch.

Run a long bench at tt with `make long-dnl`, `make long-predict` or `make long-sine`, and a block bench of `benches/blocks/` the same way (`make long-cell_path`). The design review is in `doc/design_review.rst`, and each design failure met on the way has a note in `doc/notes/`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks, one schematic each |
| `spice/` | hand-written levels above the leaves (`idac_slice`, `idac_analog`, `idac_core`, `idac_top`) and the logic's d_cosim wrapper |
| `logic/` | `idac_digital` in SystemVerilog and its synthesis script |
| `benches/` | ngspice benches of the sign-off rows, block benches in `benches/blocks/`, and `long.toml` for the sine bench |
| `tools/` | stimulus writer, measurements, the logic power estimate, plots and set-up |
| `tests/` | tests of the measurement code, and the planted faults in `tests/faults/` |
| `doc/` | block ports, the design review and design notes |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
