# CLK to CLKA at slow_cold

CLK to CLKA must take at most 1.0 ns at slow_cold (row `clock_path_delay`, clock_path bench). With the low-side keepers of the hv rating work in the clock shifter, it took 1.064 ns, where it had taken 1.028 ns before them.

## Cause

The falling CLK edge sets the figure. The rising edge pulls node a down through MN1 directly, and CLKA rises 0.75 ns after CLK. On the falling edge, MN2 must first pull node b down, and only then can the cross-coupled PMOS and the assist stack pull node a up. Each of these two steps took about 0.3 ns at slow_cold, where the 1.08 V logic supply leaves MN2 with 0.37 V of overdrive. The output inverter and the two tree stages then add 0.42 to 0.43 ns. The edge times below are from a run of the clock_path deck with nodes a and b written out (schematic, slow_cold).

| Step on the falling CLK edge | Before | After |
|---|---|---|
| CLK to b falling | 0.33 ns | 0.30 ns |
| b falling to a rising | 0.30 ns | 0.22 ns |
| CLK to CLKA falling | 1.064 ns | 0.942 ns |

## Fix

The input inverter (8u/4u), the pull-downs MN1 and MN2 (20u) and the assist stacks (8u) were made larger, so that b falls and a rises sooner. Larger pull-downs couple more of their gate edge into a and b, and with the 1 um keepers the swing of a against b rose from 3.448 to 3.507 V at tt in the clock_path deck. The low-side keepers MKA and MKB are therefore 4u, which holds both nodes closer to AVSS while the opposite node switches. Trials of the sizes gave these figures in the clock_path deck, CLK to CLKA at slow_cold and the largest swing of a against b at tt and fast_hot:

| Sizes (inverter, pull-down, assist, keeper) | CLK to CLKA, slow_cold | a against b, tt | a against b, fast_hot |
|---|---|---|---|
| 2u/1u, 10u, 2u, 1u (before) | 1.064 ns | 3.448 V | 3.814 V |
| 6u/3u, 16u, 6u, 1u | 0.897 ns | 3.507 V | 3.860 V |
| 6u/3u, 16u, 6u, 3u | 0.960 ns | 3.418 V | 3.760 V |
| 8u/4u, 20u, 8u, 4u (built) | 0.942 ns | 3.415 V | 3.750 V |
| 8u/4u, 20u, 8u, 6u | 0.990 ns | 3.395 V | 3.717 V |

## Results

`signoff sim signoff/idac.toml clock_path --corner tt,slow_cold,fast_hot --samples 0` (schematic) gives CLK to CLKA 0.714, 0.942 and 0.659 ns. The clock_path bench now runs in `signoff/idac.toml`, and its deck uses KLU, which cut its run at slow_cold from 5.5 minutes to 1 minute with the same edge times to 0.1 ps.

In the step bench (`signoff sim signoff/idac.toml step --corner tt,fast_hot --samples 0`, schematic with the extracted unary array), hv_stress_max_v went from 3.444 to 3.436 V at tt and from 3.803 to 3.800 V at fast_hot. The worst pair is now the gate of the assist device MB2 against its n-well, where b_late dips below AVSS. settle_ns, kick_error_lsb and stack_margin_min_v moved by less than 0.02 ns, 0.001 LSB and 0.002 V. In the function bench at fast_hot the hold margin went from 0.562 to 0.592 ns.
