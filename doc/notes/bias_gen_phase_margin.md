# bias_gen: loop phase margin

The loop has two poles below 10 MHz: VBP, loaded by the whole gate line and CVBP (about 41 pF), and the replica drain, loaded by the IREF pin (1 pF) and set by MD. Because MD and M2 share their gate and MPD and MP3 share theirs, the unity-gain frequency is set by the replica's transconductance, the VBP capacitance and the two size ratios M2/MD and MP3/MPD, while the second pole follows MD's current. MD's current comes from the rhigh start bias RB, so it is lowest at slow_cold.

## Failure

With M2/MD = 2 and MP3/MPD = 2, `benches/bias_loop.sp` (schematic) gave 65.9 deg at tt, 58.4 deg at slow_cold and 72.8 deg at fast_hot, against the 60 deg limit. The unity gain was 1.15 MHz at tt.

## Fix

MP3 was made the size of MPD and MN3 the size of MNB. The loop gain ratio falls from 4 to 2 and MD's current is unchanged, so the second pole stays where it was while the unity gain halves.

Halving MN3 also halves the current that pulls VBP down after power-up, when CVBP has carried VBP up with AVDD. A start-up pull-down was added so that the start-up time does not grow. MINV senses the IREF node against a pull-up MPZ. While the replica carries less than IREF, the node falls, Z rises and MSL discharges VBP. Once the replica current is within about 5 % of IREF, Z falls to about 40 mV and MSL is off (below 0.1 nA at fast_hot), so it takes no part in the small-signal loop. With IREF at zero, the IREF node stays up and MSL stays off, so a missing reference still gives no current.

| Run (schematic) | Corner | phase_margin_deg | unity_mhz | startup settle_us |
|---|---|---|---|---|
| `bias_loop.sp`, `startup.sp` | tt | 76.0 | 0.61 | 3.44 |
| `bias_loop.sp`, `startup.sp` | slow_cold | 71.0 | 0.65 | 3.58 |
| `bias_loop.sp`, `startup.sp` | fast_hot | 79.9 | 0.55 | 3.57 |

Before the change, `startup.sp` gave 7.35 us at tt and 11.8 us at slow_cold.
