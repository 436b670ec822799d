# Cell driver: dummy charge on a switching update

cell_driver is a pair of cross-coupled NOR gates between AVDD and VLO, GP = NOR(D, GN) and GN = NOR(DB, GP). The pull-down from the data input is strong, the hold-down NMOS gated by the other gate keeps each gate at VLO until the other one has fallen to within about a threshold of VLO, and the series PMOS pull-up is weak. The falling gate therefore leads and the two gates cross just above VLO. A pass-gate XOR of D and T (X = D while T is low) drives a dummy copy of the NOR pair, so that the dummy toggles on every update where the cell holds. The driver has 24 devices: 8 in the real pair, 8 in the XOR and 8 in the dummy pair.

## Failure

The earlier driver, with sense and enable inverters in the real and the dummy halves (38 devices), drew more charge from VLO on a switching update than on a hold. The bench was a copy of `benches/blocks/cell_path.sp` with the clock tree returned to AVSS as in `idac_core` and with the real gates, the XOR and the dummy on their own VLO senses, run by hand with ngspice in `/tmp/runs/driver/exp` (schematic):

| Corner | real gates, switch fC | dummy, switch fC | dummy, hold fC |
|---|---|---|---|
| tt | 70.5 | 23.4 | 75.9 |
| slow_cold | 70.4 | 23.5 | 75.3 |

On a switching update D and T move together. While the pass gates hand X over from D to DB, both inputs are near mid-swing, so X and XB sit near the middle of the swing for about 0.4 ns (at tt, XB rose from 1.08 V to 2.19 V and fell back). The dummy pull-down, sized like the real 2u one, drained the high dummy gate by 0.85 V in that time, and the pull-up then charged it back from AVDD. The glitch comes from any XOR of two edges that arrive together, so no timing of T removes it.

A first NOR-pair dummy with a 2u pull-down and a 4u by 4u MIM load (same copy of the bench) showed a second cause. The glitch drew 24.9 fC at slow_cold and 28.1 fC at fast_hot, and the hold charge fell from 82.0 fC at slow_cold to 71.4 fC at fast_hot, because the kit's MIM capacitance moves by 10 % each way at the cap corners. The real gate charge moves by only 2 % (54.8, 56.0 and 53.6 fC), because less than half of the real load is MIM.

## Fix

- The dummy pull-downs are 1u, half the real ones. The glitch then drains 14.7 fC at tt and 16.3 fC at fast_hot (same copy of the bench).
- The dummy load copies the real one in kind. CDGP and CDGN stay at the 10 fF of the real gate's wire, and the rest of the load is the gate of the dummy's series pull-up (MDPPU2, MDNPU2), widened to 2u by 1.3u, which adds no device. With that size a hold draws what a switch draws, the glitch included, at tt.
- The real half drops its sense and enable inverters. The NOR hold-down sets the low crossing instead, at 31 to 59 mV above VLO against the 0.3 V allowed.

The figures of the driver as built are in `doc/notes/stack_vlo_charge.md`.
