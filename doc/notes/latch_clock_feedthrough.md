# Cell latch: clock feedthrough into the held output

cell_latch is a clocked-inverter latch between AVDD and VLO. Each output has a write stack (data device at the rail, clock device at the output) and a keeper stack. The latch is transparent while CLKA is low. This note describes the keeper stack as it was until the hv rating's third attempt, with its cross-coupled data device at the rail and its clock device at the output. That attempt put the keeper's clock device at AVDD (`doc/notes/hv_rating.md`).

## Failure

In the step bench at fast_hot the high latch output rose to 3.79 V with AVDD at 3.60 V at every closing edge, and the low output fell 71 mV below VLO at every opening edge. The high output drives the transmission gates of cell_driver, whose NMOS gate sits at 0 V, so that device saw 3.79 V.

The lift is not only the float between CLKA rising and CLKAB falling (about 190 ps). A record of one latch at fast_hot shows the output already 60 mV above AVDD while CLKA is at 1 V and both write PMOS are still fully on. The rising CLKA couples through the channel of the write clock PMOS (2u by 0.4u) into the output and into the node behind it, and the series write stack returns that current to AVDD through a few kohm. As the clock PMOS turns off, the output is left on its own until the keeper PMOS, gated by the late CLKAB, turns on.

## Attempts

Each attempt is the same latch in the cell bench at fast_hot. The bench was run once as `signoff sim benches/long.toml cell_path --corner fast_hot --samples 0 --out /tmp/runs/latch/cell_fast_hot_orig`, and its deck was then rerun with ngspice in that folder with the latch netlist edited and Q and QB written out (schematic). The charge columns are the latch's charge from VLO on a switching and on a holding update.

| Latch | Q above AVDD (mV) | below VLO (mV) | latch switch fC | latch hold fC | switch minus hold fC | latch and driver delay (ns) |
|---|---|---|---|---|---|---|
| as before | 192.4 | 70.9 | 71.5 | 30.3 | 41.2 | 0.408 |
| weak unclocked keepers added, 0.5u by 1u | 159.5 | 56.4 | 87.6 | 31.4 | 56.2 | 0.456 |
| local CLKA inverter (KG) in place of CLKAB | 177.3 | 111.5 | 57.0 | 21.9 | 35.1 | 0.405 |
| clock devices moved to the rails | 426.9 | 194.3 | 74.3 | 34.9 | 39.4 | 0.419 |
| write PMOS 4u data, 1u clock | 158.8 | 77.4 | 71.2 | 30.4 | 40.8 | 0.438 |
| KG, write PMOS 3u data, 1u clock, keeper PMOS 1u | 121.0 | 89.9 | 57.2 | 22.4 | 34.8 | 0.449 |
| KG, write PMOS 3u data, 0.5u clock, keeper PMOS 1u (built) | 88.6 | 81.0 | 50.5 | 20.9 | 29.7 | 0.548 |

The weak keeper that is never clocked off fights every write, which added 16 fC to each switching update and made the charge into VLO more data-dependent. It was not kept. Moving the clock devices to the rails leaves a floating node behind each clock device that shares its charge with the output.

## Fix

The latch as built has a local inverter from CLKA (MKP 1u, MKN 0.5u, between AVDD and VLO) whose output KG gates the write NMOS and the keeper PMOS in place of CLKAB. KG falls within about 50 ps of CLKA crossing mid-swing, so the keeper PMOS is on before the write clock PMOS turns off. The write clock PMOS is 0.5u and the data PMOS behind it 3u, so the clock couples less charge into the output and the data device returns it to AVDD through a lower resistance. The latch no longer uses CLKAB. The hold margin of the function bench is still taken from the later of CLKA and CLKAB, which is now later than the latch closes, so it reads low.

The KG inverter draws the same charge from VLO on every update. The latch's switching charge in excess of its hold charge fell from 41.2 to 29.7 fC at fast_hot.

## Figures of the latch as built

In the cell bench at slow_cold (`signoff sim benches/long.toml cell_path --corner slow_cold --samples 0 --out /tmp/runs/latch/cell_slow_cold_after`, schematic) the latch and driver take 0.554 ns against 1.2 ns, the outputs go 64 mV above AVDD and 91 mV below VLO, and the latch draws 45.5 fC on a switching update and 21.4 fC on a hold. The driver drew 59.2 fC on a switch and 69.5 fC on a hold there, so the cell as a whole is 15 % out against 38 % before.

The step bench at fast_hot (`signoff sim signoff/idac.toml step --corner fast_hot --samples 0 --out /tmp/runs/latch/step_fast_hot_before` and `..._after`, schematic):

| Figure | before | after |
|---|---|---|
| settle_ns | 6.061 | 5.828 |
| vlo_kick_mv | 54.0 | 44.5 |
| kick_error_lsb | 0.285 | 0.246 |
| vlo_drift_mv | 6.32 | 4.57 |
| lv_stress_max_v | 0.768 | 0.770 |
| hv_stress_max_v | 4.185 | 4.212 |
| hv_over_avdd_mv | 360 | 388 |
| hv_under_avss_mv | 300 | 301 |

## Open

The high output still rises 89 mV above AVDD in the cell bench at fast_hot. The worst node above AVDD in the step bench rose from 360 to 388 mV. Before the change it was the node between the data and clock PMOS of a write stack (MB_dp), which floats while both are off and is lifted by CLKA. The node behind the narrower clock PMOS is the likely cause of the rise, which a rerun with each node printed must confirm. The clock lines themselves overshoot AVDD by 43 to 48 mV in the step bench, and the toggle latch of clock_tree, the driver's internal nodes and the clock shifter leave the rails by more than the cell latch (see `hv_stress_max_v` in the step bench), so the hv rating rows are not met.

## Terminal stress of each hv device

The step bench used to report the span of the hv nodes, the highest of them minus the lowest at each instant, as `hv_stress_max_v`. That span bounds the voltage across any terminal pair but names no device. It is kept as `hv_span_max_v`.

`hv_stress_max_v` is now the worst voltage across any terminal pair of any sg13_hv_nmos or sg13_hv_pmos over the record. `make` runs tools/hv_stress.py, which walks the netlists from idac_top down through spice/*.sp and the leaf cells, which `make cells` writes as subcircuits in build/cells/, and writes build/benches/step_hv_save.sp, step_hv_measure.sp and step_hv_pairs.txt. Each device's four terminals are resolved to the node names that ngspice uses, and the generator stops on an hv device with other than four nets, an instance of an undefined cell or a garbled line. The bench takes the maximum of |V| over the record for each distinct node pair, so that a pair shared by several devices is read once. A pair that cannot be read stops the run. The record is not written out.

Six pairs are read for each device: Vds, Vgs, Vgd, Vdb, Vsb and Vgb. Gate to bulk is included because the kit's hv model card lists VGB_MAX with the other five in its safe operating area (libs.tech/ngspice/models/sg13g2_moshv_parm.lib). The card sets 3.0 V for VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX and 1.6 V for VDB_MAX and VSB_MAX, while its header gives 3.3 V as the maximum drain-source voltage. The rows hold the figure to the corner's AVDD, as before.

The generator reads the schematic of unary_array. The extraction puts the source of each quarter source on its own AVDD__cXrY piece, which is microvolts from AVDD, so the schematic's AVDD is used for it. The 1,330 nodes of the 2,579 hv devices, with the latches' own low rail, give 5,401 distinct pairs. The old hand-written node list had gone stale and missed the KG node of every latch, because no one had added it with the local inverter; the generator reads the netlists, so it cannot fall behind them.

| Corner | hv_stress_max_v (V) | Device and pair | hv_span_max_v (V) | Run |
|---|---|---|---|---|
| tt | 3.817 | Vds of xdut.xcore.xclktree.xmsakp1, AVDD to msa_kp | 4.118 | /tmp/runs/hvstress/step_tt |
| slow_cold | 3.635 | Vgd of xdut.xcore.xclktree.xmmbdp1, mmb_dp to sb | 3.955 | /tmp/runs/hvstress/step_sc |
| fast_hot | 3.926 | Vgd of xdut.xcore.xclkshift.xmp1, node a to node b | 4.211 | /tmp/runs/hvstress/step_fh |

The figures come from the schematic with the extracted unary array, run as `signoff sim signoff/idac.toml step --corner C --out /tmp/runs/hvstress/step_R` with C and R tt and tt, slow_cold and sc, fast_hot and fh. The run prints `hv_stress_pair`, the entry of build/benches/step_hv_pairs.txt that sets the figure, and a line that names the device and pair. The pair is named by its first device in the netlist. The table lists both nodes and how many devices share the pair. CI on bdca0e1 gave the same 3.818, 3.634 and 3.925 V with the latch rail in. Every corner still misses its row. At tt and slow_cold the worst devices are PMOS of the toggle latch of clock_tree, whose inner nodes leave the rails at the clock edges. At fast_hot it is the cross-coupled PMOS pair of clock_shifter.

The measurement adds about 7 s of CPU at tt to the 8 s that the span of the old bench took after the transient, against about 206 s of transient analysis.
