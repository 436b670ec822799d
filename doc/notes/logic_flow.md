# idac_digital place and route

`make flow` runs `flow/run.sh`, which takes idac_digital through the stock OpenROAD flow scripts ($FLOW_HOME) for the ihp-sg13g2 platform, from synthesis to the final report after detailed routing. The work folder is `build/flow`, emptied at every run. The run takes about 1.5 minutes on two cores.

The script prints three figures, read from the flow's own reports, and exits non-zero if the flow stops or any report or figure is missing:

| Figure | Source |
|---|---|
| route_violations | `detailedroute__route__drc_errors` of the detailed route, checked against the entries of `5_route_drc.rpt` |
| setup_slack_ns | `finish__timing__setup__ws` of the final report, checked against the worst setup path of `6_finish.rpt` |
| hold_slack_ns | `finish__timing__hold__ws`, checked against the worst hold path of `6_finish.rpt` |

The final report times the routed design with extracted parasitics at both corners, so each slack is the worst over slow and fast.

## Settings

| Setting | Value |
|---|---|
| CORNERS | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), Liberty from the PDK |
| Derate | 0.95 early, 1.05 late, on cells and nets |
| CLKD | 10 ns |
| Setup and hold margin | 0.05 ns in repair |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 20 um |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| Global route layer adjustment | 0.3 |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2, no decaps |

The fanout limit of 8 in the kit's Liberty also binds the clock tree. With buffers 100 um apart the root drove all 16 leaf buffers on this small core, so the tree gets a buffer every 20 um.

## Constraints

`flow/constraint.sdc` refers CODE to the user's CLK. CLK is a virtual clock with a source latency of -1.0 ns for setup and -2.5 ns for hold, because CLKD trails CLK by 1.0 to 2.5 ns. CODE is launched 0.3 to 1.5 ns after CLK, so it reaches the CODE register between -2.2 and +0.5 ns from the rising edge of CLKD. The register captures on the falling edge, and both setup and hold are checked against that edge.

| Port | Constraint |
|---|---|
| CODE[9:0] | input delay 1.5 ns max, 0.3 ns min, from CLK |
| EN[35:0], TEST_BUSY | output delay 7.5 ns max, 0 ns min, from CLKD, so each output settles within 2.5 ns of the CLKD pin |
| RST_N, TEST_EN, TEST_CLK | false path (asynchronous) |
| inputs | driven by sg13g2_buf_1 |
| outputs | 20 fF load |

## Results

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 1.393 (slow corner, an enable output) |
| hold_slack_ns | 0.111 (fast corner, a synchroniser stage) |
| CODE setup and hold slack at the falling edge (OpenSTA on `6_final.odb` with its SPEF) | 4.6 ns and 2.3 ns |
| Cells | 357 (59 flops), 5875 um^2, die 150.56 um square |
