# Settled-bias check of the whole-DAC records

Every whole-DAC record starts from the operating point and is refused when the bias at t = 0 is not the settled one. The first form of the check held VBP and the total output current at t = 0 against the last sample of the record, and it refused a step record at tt that had converged (0.57 mV and 0.29 %, against 1 mV and 0.1 %).

## Cause

The last sample fell inside an update, where the output current moves with the VLO kick. VBP also moved with AVDD, because the supply current at the operating point (the reset state, 26 mW) differs from the running one (8.3 mW) and the bench feeds AVDD through 0.2 ohm.

## Fix

The check now compares the sources' gate drive (AVDD - VBP, on the macro's own AVDD node) and the total current at t = 0 with their means over the last clock period. On the same record that gives 0.002 % for the current. Two tests cover it: a supply drop that moves AVDD and VBP together passes, and a current that drifts by 0.5 % over the record fails.
