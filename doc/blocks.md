# Blocks and ports

The leaf blocks are xschem schematics in `xschem/`, netlisted by `make` into `build/xschem/NAME.spice`. The levels above them are hand-written SPICE in `spice/`. Port order is the order of the pin instances in each schematic, and the SPICE levels rely on it.

## Operating point

The figures below are the design targets at tt (AVDD 3.3 V, 27 C). Each block's benches print the values reached.

| Node | Target | Set by |
|---|---|---|
| VBP | AVDD - 1.2 V | bias loop, so that one unit source carries 2 uA |
| source drain | AVDD - 0.6 V or lower at AVDD 3.0 V, so the source keeps 0.1 V beyond Vdsat | VBC |
| SRC, switches' common node | AVDD - 1.0 V, never above AVDD - 0.9 V | VLO plus the ON switch's source-gate voltage |
| VLO | about 1.0 V at tt, tracking AVDD and the switch threshold | low_rail, from VLOB |
| VLOL, the latches' low rail | at VLO's level, so the drivers' inputs swing as far | a second low_rail from the same VLOB, so the latches' data-dependent charge stays off the switch gates' VLO |
| VBUF | 0.17 to 0.92 V over the corners, low impedance, from a switch and buffer replica | bias_gen |
| VKA | the gate voltage at which one unit source carries 2 uA, on a line of its own | bias_gen |
| buffer source | between IOUT + 0.4 V and SRC - 0.4 V | VBUF |
| IOUTP, IOUTN | 0 to 0.56 V | 250 ohm rppd load, 0.56 V at full scale at the rppd's high corner |

## Devices shared by blocks

| Device | Size | Reason |
|---|---|---|
| unit source | sg13_hv_pmos w=1.5u l=3u | 2 uA at a source-gate voltage near 1.2 V (Vov about 0.4 V); 4.5 um^2 keeps sigma(I)/I near 1.3 % |
| unary quarter | sg13_hv_pmos w=12u l=3u ng=8 | eight unit fingers, 16 uA |
| binary source b | sg13_hv_pmos w=1.5u*2^b l=3u ng=2^b | 2^b unit fingers |
| unary cascode | sg13_hv_pmos w=16u l=0.5u ng=4 | 64 uA with about 0.11 V beyond Vdsat at slow_cold and 0.14 V at fast_hot, with the source at 0.55 V VDS |
| switch | sg13_hv_pmos w=4u l=0.45u, n-well tied to SRC | 64 uA at a source-gate voltage near 1.27 V in the unary cells |
| binary switch and buffer b | scaled to the binary cell's current (binary_switch0 to binary_switch4), with l=0.6u and 0.5u in cells 0 and 1, and a dummy gate on AVDD at GP and GN | each SRC node recovers about as fast as a unary cell's, and the dummy keeps the gate crossing within 1 ps of a unary cell's (doc/notes/binary_switch_glitch.md) |
| buffer | sg13_hv_pmos w=8u l=0.45u | first estimate, set by the cell_switch design |
| keep-alive | one unit source, gate at VKA | 2 uA into each side's buffer node |
| binary cascode b | the unary cascode scaled by 2^b/32 (w 0.5u, 1u, 2u, 4u and 8u with ng=2) | same current density as the unary cascode |

## Ports

| Block | Ports, in order | Notes |
|---|---|---|
| unary_array | AVDD VBP VBC OUT0 ... OUT30 | OUTk is cascode k's drain |
| binary_array | AVDD VBP VBC OUT0 ... OUT4 | OUTb carries 2^b LSB |
| bias_gen | IREF VBP VBC VBUF VKA VLOB AVDD AVSS | IREF is sunk by the bench, 20 uA |
| low_rail | VLOB VLO AVDD AVSS | VLO is decoupled inside the block; a second instance makes VLOL for the latches |
| level_shifter | IN VDD VSS OUT OUTB AVDD AVSS | OUT follows IN, 0 to AVDD |
| cell_latch | D DB CLKA CLKAB Q QB AVDD VLO | transparent while CLKA is low; its write NMOS and keeper take a local inverter of CLKA, so CLKAB is unused (doc/notes/latch_clock_feedthrough.md) |
| cell_driver | D DB T TB GP GN AVDD VLO | D high pulls GP to VLO, so the cell steers to OUTP; T toggles on every update and drives the dummy load when D holds |
| cell_switch | SRC GP GN OUTP OUTN VBUF VKA AVDD | SRC comes from one unary array output |
| binary_switch0 to binary_switch4 | SRC GP GN OUTP OUTN VBUF VKA AVDD | cell_switch scaled to binary cell b |
| clock_shifter | CLK VDD VSS OUT OUTB AVDD AVSS | CLK at 1.2 V, OUT 0 to AVDD |
| clock_tree | IN INB CLKA CLKAB T TB AVDD VLO AVSS | CLKA, CLKAB and the toggle pair T, TB for the 36 cells |

## Enables

The logic drives 36 enables. EN0 to EN30 are the thermometer code of CODE[9:5] (ENk is high when CODE[9:5] > k) and select unary cells 0 to 30. EN31 to EN35 are CODE[0] to CODE[4] and select binary cells 0 to 4. An enable that is high steers its cell to IOUTP.
