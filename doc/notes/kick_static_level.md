# VLO kick read against the static level

Every update returns the latches' and drivers' charge into VLO, which sets the gate of every ON switch. The output error that the kick leaves is read 4 ns after an update that holds its code.

## Failure

The error had been read against the mean of the same period's end (8 to 9.5 ns after the update). VLO recovers from each update with a time constant of about 18 ns at tt, so that reference still held a large part of the kick, and the figure came out at about half the real error. The same late window is the reference of `settle_ns`, the function bench's code error and the SFDR period means, so a slower rail would make all of them look better.

## Fix

The step bench stops its clock after the last update and runs 80 ns on (`tools/idac_stimulus.py`), so the held code's output becomes static. The measurement reads two static levels: code 0 before the first clock edge, from the reset operating point, and code 1023 over the last 2 ns of the record. It refuses a record whose output still moves by more than 0.02 LSB over the last 10 ns, and one whose clock runs into the end.

| Figure | Meaning |
|---|---|
| kick_error_lsb | worst error 4 ns after a hold update, against the held code's static level (row `vlo_kick`) |
| kick_error_period_lsb | the same, against the end of the same period, as read before |
| period_offset_lsb | worst offset of the end-of-period level from the static level |
| settle_ns | settling of the full-scale step against the end of its period (row `settling`) |
| settle_static_ns | the same, against the static level of code 1023 |

The step bench at tt (`signoff sim signoff/idac.toml step --corner tt --samples 0`, schematic) gave:

| Figure | Before | After |
|---|---|---|
| kick_error_lsb | 0.330 | 0.655 |
| kick_error_period_lsb | | 0.331 |
| period_offset_lsb | | 0.324 |
| settle_ns | 5.967 | 5.967 |
| settle_static_ns | | 6.240 |
| transient CPU | 182 s | 228 s |

A 40 ns tail was tried first. The output still moved by 0.032 LSB over its last 10 ns, because VLO was still falling from 1020 to 991 mV, and the measurement refused it.
