# Whole-DAC benches: the latch start dragged VLO

## Failure

The function bench read code 1 0.761 LSB off the endpoint line at fast_hot, against 0.187 LSB at tt. A hand run of the function deck at fast_hot with the short code sequence 0, 1023, 0, 991, 992, 1, 2, 4, 0, 1, 1023 in place of the function sequence (schematic, 156 ns) showed why. VLO stood at 1.033 V at t = 0 and climbed to about 1.43 V over the first 70 ns, while the output walked with it:

| Read at | Code | Error against codes 0 and 1023 read at 40.8 and 50.8 ns | VLO |
|---|---|---|---|
| 40.8 ns | 0 | 0 | 1.385 V |
| 60.8 ns | 0 | -0.569 LSB | 1.428 V |
| 90.8 ns | 1 | -0.685 LSB | 1.429 V |
| 140.8 ns | 1023 | +0.462 LSB | 1.425 V |

## Cause

`benches/include/start.sp` set each latch's low node to 1.0 V with `.ic`, next to its high node at AVDD. The latch's low node sits at VLO, which is near 1.0 V only at tt (0.68 V at slow_cold, 1.36 to 1.46 V at fast_hot from `benches/blocks/low_rail_kick.sp`). In the operating point the 36 forced nodes pulled VLO to 1.0 V through the latch pull-downs, and after t = 0 VLO recovered on its own capacitance. At fast_hot the unary cascode keeps only about 40 mV beyond Vdsat, so the switch gate level passes into the cell current, and the first readings of codes 0 and 1023, which set the endpoint line, were taken on a moving VLO. The settled-bias check of R11 reads AVDD - VBP and the total output current, which moved too little to trip it.

## Fix

Only the high node of each latch and of the toggle pair is set, at AVDD, its own level; the latch puts its low node at VLO. The same hand run with the new start (schematic, fast_hot):

| Read at | Code | Error against codes 0 and 1023 read at 40.8 and 50.8 ns | VLO |
|---|---|---|---|
| 40.8 ns | 0 | 0 | 1.388 V |
| 60.8 ns | 0 | -0.085 LSB | 1.395 V |
| 80.8 ns | 992 | -0.235 LSB | 1.393 V |
| 90.8 ns | 1 | +0.013 LSB | 1.395 V |
| 140.8 ns | 1023 | -0.108 LSB | 1.396 V |

VLO now starts at 1.539 V in the operating point, where no update has loaded it yet, and settles to within 5 mV of its clocked level by 30 ns, ahead of the first reading at 40.8 ns. The same hand run at tt gave errors within 0.22 LSB, with VLO at 1.158 V at t = 0 and within 6 mV of its clocked level from 20 ns on. The earlier start had held VLO at 1.0 V there, close to its clocked 1.02 V, which is why tt had not shown the fault. Neither hand run is a sign-off figure; the function bench in CI gives those.
