# Cell stack: charge into VLO on hold and switch

cell_driver toggles a dummy copy of its gate path on every update where its cell holds, so that the charge it returns into VLO does not depend on the data.

## Failure

The dummy gates dgp and dgn lacked the 10 fF of wire that each real switch gate carries. From the earlier `benches/blocks/cell_path.sp`, a switching update drew 150 fC at tt (latch and driver together) against 65 fC on a hold, 133 against 66 fC at slow_cold and 175 against 67 fC at fast_hot.

## Fix

CDGP and CDGN, kit MIM capacitors of 2.5 um by 2.5 um from the dummy gates to AVDD, copy the wire. The bench now reports the driver and the latch apart (schematic):

| Corner | driver switch fC | driver hold fC | mismatch | latch switch fC | latch hold fC | clock tree fC |
|---|---|---|---|---|---|---|
| tt | 94.2 | 71.7 | 31 % | 61.6 | 20.5 | 5175 |
| slow_cold | 76.1 | 71.4 | 6.6 % | 58.5 | 20.5 | 5310 |
| fast_hot | 121.8 | 71.7 | 70 % | 63.4 | 20.6 | 4999 |

The driver's hold charge barely moves over the corners, while its switch charge grows at the fast corners, so a larger dummy capacitor only moves the corner at which the two agree. The cause of the extra switch charge is not yet found. The latch draws about 40 fC more on a switch than on a hold at every corner.
