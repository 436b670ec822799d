# bias_gen: cascode bias VBC

VBC sets the drain of every unit source. MCC is a diode at the unary cascode's current density, so the cell's source drain sits at node SC, one cascode source-gate voltage above VBC. SC is placed below AVDD by two terms in series. The first is the overdrive difference between MSC (unit fingers at VBP, near triode) and MQ (three unit fingers as a follower from VBP), which grows with temperature and slow mobility. The second is the drop of MCC's 8.5 uA, derived from VBP through MK and MKN, across the rppd RSC. It falls at fast_hot and rises at slow_cold with the sheet resistance. The two terms are weighted so that their corner trends cancel.

## Failure

The earlier generator used only the first term, with MQ far below threshold. The unit source VDS from `benches/blocks/bias_cell.sp` (schematic, cascode drain at AVDD - 1.0 V) was 0.50 V at tt, 0.43 V at slow_cold and 0.60 V at fast_hot. Slow_cold missed the 0.5 V floor, and at fast_hot the cascode was left 0.40 V with a Vdsat of 0.43 V.

## Fix

MSC was widened to 8 unit fingers, MQ reduced to 3 unit fingers (0.17 V of the drop) and RSC (rppd, 0.5 um by 90 um, 0.39 V) was added between them and MCC.

| Corner | src_vds_v | src_margin_v | cas_vds_v | cas_margin_v |
|---|---|---|---|---|
| tt | 0.536 | 0.187 | 0.464 | 0.094 |
| slow_cold | 0.535 | 0.228 | 0.465 | 0.125 |
| fast_hot | 0.542 | 0.128 | 0.458 | 0.037 |

At fast_hot with AVDD at 3.0 V the source holds 0.526 V. With the cascode drain fixed at AVDD - 1.0 V, the unary cascode keeps only 37 mV beyond Vdsat at fast_hot. The cascode's own size sets this, and you should expect the switches' common node to sit lower than AVDD - 1.0 V there (the VLOB replica node T is 1.14 V below AVDD, and `t_margin_v` is 0.18 V).

Note that VBC also moves VLOB through the replica MX. Against the earlier generator, VLOB moved by -0.04 V at tt, -0.10 V at slow_cold and +0.08 V at fast_hot.
