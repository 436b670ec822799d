# fagsteer_idac

fagsteer_idac is a 10-bit, 100 MS/s segmented current-steering DAC hard macro on IHP SG13G2. It is the sine excitation source of a resolver and LVDT interface chip. The upper five bits drive 31 thermometer-coded unit cells of 64 uA, the lower five bits drive binary cells of 2 to 32 uA, and full scale is 2.046 mA into 250 ohm of kit rppd on each output. A test mode switches one cell at a time to the output so that a tester can read the static linearity from 37 settled levels.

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

The bias generator is the process-variation-tolerant two-stage common-source loop of "10 Bits 100MS/s Digital to Analog Converter for IEEE 802.11a" (National Chiao Tung University master's thesis), section 3.2.2. A replica source and cascode carries IREF, and two common-source stages close the loop on VBP, so VBP follows the local threshold of the array.

## Results

Every figure below is from the schematic with estimated wire loads, made by the run named beside it. The limits are the specification's, held in `signoff/idac.limits.toml`. Rows not met yet, and parts not built yet, are listed in `signoff/pending`.

| Figure | Limit | Corner | View | Value | Run |
|---|---|---|---|---|---|
| bias loop phase margin | at least 60 deg | tt | schematic | 65.9 deg | `signoff sim signoff/idac.toml bias_loop --corner tt` |
| bias loop phase margin | at least 60 deg | slow_cold | schematic | 58.4 deg (unmet) | `signoff run signoff/idac.toml` |
| bias loop phase margin | at least 60 deg | fast_hot | schematic | 72.8 deg | `signoff run signoff/idac.toml` |

## Set-up and use

The project needs the tools of the `chip` machine (ngspice 45, xschem, Yosys with `read_slang`, Icarus Verilog) and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). It also needs `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

Run the tests and the sign-off, with all set-up, on a fresh machine:

```
bash .ci/run
```

This installs the Python packages, builds every netlist and the logic from source (`make`), runs the measurement tests (`make test`) and then `signoff run` on every configuration in `signoff/` (`make check`).

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks, one schematic each |
| `spice/` | hand-written levels above the leaves: `idac_slice`, `idac_analog`, `idac_core`, `idac_top`, and the logic's d_cosim wrapper |
| `logic/` | `idac_digital` in SystemVerilog and its synthesis script |
| `benches/` | ngspice benches of the sign-off rows, with block benches in `benches/blocks/` |
| `tools/` | stimulus writer, measurements and the logic power estimate |
| `tests/` | tests of the measurement code |
| `doc/` | block ports, design notes and the design review |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
