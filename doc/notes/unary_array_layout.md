# unary_array: drawn array

The 31-cell unary source-and-cascode array is drawn by `layout/unary_array.tcl`, a Magic script run in batch by `make layout` (rules in `mk/layout.mk`). It writes `build/layout/unary_array.gds`, the Magic views of the array and of the generated devices, and the AVDD feed table `build/layout/unary_array_feed.sp`. Devices come from the kit's own Magic generator, and every wire is a strap of the script. `make layout-plot` renders `doc/plots/unary_array_layout.png`.

![unary_array layout](../plots/unary_array_layout.png)

## Floorplan

Each cell is drawn as its four quarter sources XMQk_0 to XMQk_3 (sg13_hv_pmos w=12u l=3u ng=8) and its cascode XMCk. The quarters fill a grid of 4 columns of 30.5 um by 32 rows of 4.4 um, centred on the origin of the cell. Every quarter site carries a source strap and a drain strap on Metal2 and a via stack from the source strap up to TopMetal2.

A ring of dummy devices closes the grid: one row of quarter-sized dummies above and below it, and a two-finger dummy at each end of every row. Every dummy is covered by Metal1 tied to the well ties, so its gate, source and drain sit at AVDD. An n-well tie ring runs around the whole cell, and a tie strip runs in every gap between rows, which keeps each device within the 20 um of the latch-up rule and gives every quarter the same surroundings.

Below the grid, a channel of 31 lines on Metal4 joins the two drain tracks of each cell, and two rows of cascodes sit under it. Cells 0 to 15 take the upper row and cells 16 to 30 the lower one. The cell measures about 146 um by 199 um (29,133 um^2 as signoff reports it).

## Placement

The switching order follows the hierarchical symmetrical switching sequence of "Realization of 12-b, 80 MHz Sample/s CMOS Current Steering D/A Converter with Gradient Error Compensation", section 4. Each quadrant holds one quarter of every cell, and a cell at (side, d) has its quarters at the four mirror images, so the centroid of every cell is the array centre and gradients across the array cancel within each cell. What remains grows with the distance from the centre. The sequence cancels it as the paper does for its symmetric error: each pair of cells takes one row near the centre and one far from it, and each group of four puts one pair in the inner column of the quadrant and one in the outer. The placement table in the script holds these entries:

| d | inner | outer | d | inner | outer |
|---|---|---|---|---|---|
| 0 | 0 | 2 | 8 | 29 | spare |
| 1 | 4 | 6 | 9 | 25 | 27 |
| 2 | 8 | 10 | 10 | 21 | 23 |
| 3 | 12 | 14 | 11 | 17 | 19 |
| 4 | 16 | 18 | 12 | 13 | 15 |
| 5 | 20 | 22 | 13 | 9 | 11 |
| 6 | 24 | 26 | 14 | 5 | 7 |
| 7 | 28 | 30 | 15 | 1 | 3 |

Cell k is switched on at every code whose upper five bits exceed k. The spare place, the 32nd of the sequence, holds a dummy quarter in each quadrant (rows 7 and 24 of the outer columns).

The replica source of bias_gen sits beside the array, at the AVDD star point above it, and not in a site of the grid. bias_gen draws its replica as one 10-finger device (MR1), which neither splits into four quadrants nor fits an 8-finger quarter site, and a device of another block inside this cell would fail this cell's LVS. To place the replica in the grid, bias_gen's schematic would have to draw it as quarter-like parts of whole units.

## Ports

Every port is labelled on metal in the top cell. Positions are in the cell's own um.

| Port | Layer | Position |
|---|---|---|
| AVDD | TopMetal2 | star point, top edge of the bus at x = 0 (y = 84.16) |
| VBP | Metal2 | top edge at x = 0, above the bus (y = 85.66) |
| VBC | Metal2 | bottom edge at x = -58 (y = -113.5) |
| OUT0 to OUT30 | Metal3 | bottom edge, one line under each cascode (y = -113.5) |

VBP runs as a gate bar on Metal1 along every row and joins a spine on Metal2 at the array's centre line. VBC joins the gate bars of the two cascode rows through a spine on Metal2 at the left.

## AVDD feed

AVDD enters at one star point on TopMetal2, which the level above shares with the replica and the binary array. A bus 10 um high runs across the top of the array, and a strap 25.5 um wide drops from it over each column, with 5 um between straps for the wide-metal rule. Each quarter is fed straight down from its column strap through its own via stack. The strap path of a quarter is the bus from the star point to its column plus the column strap down to its row. At the kit's nominal 11 mohm/sq for TopMetal2, the paths run from 0.017 ohm to 0.113 ohm, the worst at the outer bottom corner, against the 0.2 ohm of the design review's R16 (the `make layout` log prints it).

The script writes each quarter's strap resistance and its drop, with 16 uA in every quarter, to `build/layout/unary_array_feed.sp`. A copy is committed as `layout/unary_array_feed.sp`, and the `rebuilt` check of `signoff/unary_array.toml` keeps the two equal. The DC benches can include it and put `ravdd_qK_J` in series with quarter XMQK_J, or apply `vavdd_qK_J` as its drop. Because every source conducts at every code, the drop does not change with the code. The drops lie between 16 and 50 uV, which at about 0.16 LSB/mV for a whole cell is at most 0.01 LSB.

The via stack and the source strap of a site are the same at every site and carry only that quarter's 16 uA, so the table leaves them out. Counted in the GDS, a site's stack has 63 Via2, 90 Via3, 90 Via4, 18 TopVia1 and 4 TopVia2 cuts, about 0.74 ohm at the kit's nominal values per cut. The five source stripes add one Via1 cut each (about 1.8 ohm) and their diffusion contacts about 0.85 ohm. These figures are estimates from the geometry, not extracted.

Magic's resistance extraction (`parasitics = "rc"` on the cell) was tried with `signoff extract signoff/unary_array.toml unary_array` (log folder `/tmp/runs/layout/rc1`). It did not work on this array: Magic was still in `extresist` after 40 minutes at full CPU and had written no netlist, so the run was stopped. Its partial output held only the networks of small nets. The configuration therefore keeps the default `"c"`, and the DC linearity runs must take the AVDD feed from the table above, which comes from the script's own strap geometry.

## Verification

| Check | Command | Run | Result |
|---|---|---|---|
| DRC, LVS | `signoff run signoff/unary_array.toml --only drc,lvs` | log in `/tmp/runs/layout/drc1/run2.log` | zero DRC errors in the kit's KLayout deck; LVS matches, 155 devices and 34 ports |
| whole configuration | `signoff run signoff/unary_array.toml` | log in `/tmp/runs/layout/full2/run.log` | drc, lvs, pex, rebuilt and faults pass; spec fails, because `dnl_major_carries` has no dnl bench yet |
| planted fault | `signoff run signoff/unary_array.toml --only drc,lvs,faults`, and the whole run above | log in `/tmp/runs/layout/fault/run.log` | `shifted_lower_vias` caught by LVS |

Capacitance extraction (pex of the whole run, `parasitics = "c"`) gives 4,166 fF of wiring in all. VBP carries 1.6 pF, 1.41 pF of it to AVDD, VBC 90 fF, each drain node about 120 fF and each output about 4 fF. The schematic's wire estimates were 200 fF on each of VBP and VBC and 10 fF on each output.

The fault `tests/faults/shifted_lower_vias.patch` places the drain vias of each cell's lower quarters on row 16 - d instead of 15 - d, a slip in the mirror of the placement. LVS then finds 68 layout devices against 62 after merging and five more nets in the layout.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS refused the schematic: ideal elements XCW0 to XCW30, XCWP and XCWC | the schematic's wire estimates (cparasitic) cannot be drawn | LVS compares `build/layout/unary_array_lvs.spice`, the schematic netlist without its cparasitic lines (`mk/layout.mk`); the schematic keeps them for the rows that still simulate it |
| DRC V1.c and V1.c1 at the VBP and VBC gate-bar vias | a Via1 area of Magic's 0.2 um minimum leaves only 5 nm of Metal1 around the cut | Via1 areas of 0.4 um there |
| DRC LU.a at 120 places | the centre of the grid lay more than 20 um from the tie ring | a tie strip in every row gap, joined to the side rings |
| resistance extraction did not finish | `extresist` on the whole flattened array ran for 40 minutes without writing a netlist | extraction stays at `"c"`, and the AVDD feed comes from the strap geometry |
| DRC TV1.d at 3,368 places | Magic's TopVia1 contact area gives less than the 0.42 um of TopMetal1 that the rule asks | TopVia1 drawn inset by 0.42 um inside a TopMetal1 pad |

## What the level above needs

- `signoff/idac.toml` must give unary_array its `layout = "build/layout/unary_array.gds"`. Until then every row of idac simulates the schematic array with its wire estimates.
- The dnl and predict benches must include `layout/unary_array_feed.sp` and apply the feed of each quarter, and `signoff/unary_array.toml` needs the dnl bench for its `dnl_major_carries` row.
