# unary_array: drawn array

The 31-cell unary source-and-cascode array is drawn by `layout/unary_array.tcl`, a Magic script run in batch by `make layout` (rules in `mk/layout.mk`). It writes `build/layout/unary_array.gds`, the Magic views of the array and of the generated devices, the AVDD feed table `build/layout/unary_array_feed.sp` and the strap network `build/layout/unary_array_straps.txt`. `make extracted` extracts it and merges the fingers back into the schematic's devices (see "Extraction" below). Devices come from the kit's own Magic generator, and every wire is a strap of the script. `make layout-plot` renders `doc/plots/unary_array_layout.png`.

![unary_array layout](../plots/unary_array_layout.png)

## Floorplan

Each cell is drawn as its four quarter sources XMQk_0 to XMQk_3 (sg13_hv_pmos w=12u l=3u ng=8) and its cascode XMCk. The quarters fill a grid of 4 columns of 30.5 um by 32 rows of 4.4 um, centred on the origin of the cell. Every quarter site carries a source strap and a drain strap on Metal2 and a via stack from the source strap up to TopMetal2. The two straps, 1.49 and 1.365 um high, run side by side over 27.5 um, and each cascode's two straps, about 2.5 um high, over 4 um; both pairs are 0.25 um apart, against the 0.24 um that rule M2.e asks beside a Metal2 line wider than 0.39 um over a run of more than 1 um.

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

The script computes each entry's four quarter places once, from the table, and the placement, the drain tracks and the feed table all read that one list. Before it writes the GDS it checks that the four quarters of every cell, as placed, average to the centre of the grid's 128 quarter sites within the 5 nm grid, and that every site is filled once; otherwise it stops and `make layout` fails. The `make layout` log prints "every cell's centroid within 5 nm of the array centre". `tests/test_layout.py` runs the script on a copy with `tests/faults/centroid_off_by_one.patch`, a deliberate bug that puts every lower quarter one row too low; the script then reports all 31 cells 2.2 um below the centre and writes no GDS.

### The binary cells' place

Every major carry compares one unary cell with the sum of the five binary cells, so a gradient between the array's centre and the binary cells' place shifts every carry alike. The spare place holds exactly 32 unit fingers, the binary cells' 31 units and a dummy, and would put that sum about the array's centre. It is not used for them yet, for these reasons:

- The binary sources belong to `binary_array`, another cell, and a device of another cell inside this one fails this cell's LVS. Drawing them here means moving the binary sources (not their cascodes) into this cell's schematic, with five more ports, and changing every probe of `xbinary.xms*` in the benches.
- A spare site is one 8-finger device with one drain strap. The binary sources need five separate drains in the four sites: bit 4 takes 4 fingers in each site, bit 3 two, bit 2 one, bit 1 one finger in each of two diagonal sites, bit 0 one finger and a dummy in the last two. Each site then carries four or five devices with their own drain straps and tracks.

Until that is drawn, the carry error from a gradient is bounded here by arithmetic, not by a run. With a linear gradient of g (relative current per um) along the line from the array's centre to the binary cells' centroid, at a distance D, the unary cells, being centred, stay at their nominal current, and the 31 units of the binary sum move by 31 g D LSB. Every major carry then moves by the same 31 g D LSB. For 0.1 LSB, g D must stay under 0.32 %; at D = 100 um that is a gradient of 3.2 % per mm. The binary array's place in the macro is not drawn yet, so D is not known; the model's gradient study, once built, gives the figure for a placement table.

### Metal3 drain tracks

Each cell's two drain tracks run on Metal3 over its two columns, and every track now runs on to the top row of the grid. Before, a track stopped at its cell's upper quarter, so each lower quarter lay under 15 or 16 tracks and the upper ones under 1 to 16, and the metal over a cell's upper and lower quarters differed in a way that the common centroid does not cancel. Now every quarter site lies under the same 16 track positions: the spare place's track, in the outer columns, ties to the spare sites' drain straps, which sit at AVDD. The longer tracks add capacitance to the drain nodes N0 to N30, which extract at 105 to 132 fF each (`make extracted`, build/merged/unary_array.spice); these nodes sit between a source and its cascode and carry no signal swing.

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

The script writes each quarter's strap resistance and its drop, with 16 uA in every quarter, to `build/layout/unary_array_feed.sp`. A copy is committed as `layout/unary_array_feed.sp`, and the `rebuilt` check of `signoff/unary_array.toml` keeps the two equal. It also writes the strap network itself, segment by segment from the star point (`build/layout/unary_array_straps.txt`): 4 bus segments and 32 column-strap segments in each column, with the row piece that feeds each quarter. The extracted netlist carries that network as 132 resistors between pieces of AVDD named AVDD__*, with each quarter's source on its own piece, so every run of the extracted array, DC and transient, carries the drawn feed. Because every source conducts at every code, the drop does not change with the code. The drops lie between 16 and 50 uV, which at about 0.16 LSB/mV for a whole cell is at most 0.01 LSB.

The via stack and the source strap of a site are the same at every site and carry only that quarter's 16 uA, so the table leaves them out. Counted in the GDS, a site's stack has 63 Via2, 90 Via3, 90 Via4, 18 TopVia1 and 4 TopVia2 cuts, about 0.74 ohm at the kit's nominal values per cut. The five source stripes add one Via1 cut each (about 1.8 ohm) and their diffusion contacts about 0.85 ohm. These figures are estimates from the geometry, not extracted.

## Extraction

`make extracted` runs `layout/unary_array_extract.tcl` in Magic on the drawn cell, with capacitance only (`cthresh 0`) and each generated device kept as a subcircuit, so that every finger keeps its own junction areas and every device keeps the layout's instance name, which is the schematic's. `tools/merge_extracted.py` then writes `build/merged/unary_array.spice`: one instance for each of the schematic's 155 devices, with its own w, l and ng and the summed areas and perimeters of the fingers drawn in it, and `pre_layout=0`, which leaves the overlap and fringe capacitance that the extraction holds out of the device model. It drops the 80 dummy cells (232 fingers, every terminal on AVDD), renames Magic's inner nets after the schematic's from the devices that join them, keeps all of Magic's capacitors with those between the same two nets summed (923 capacitors), and adds the strap network above. Both configurations simulate this netlist through their `extracted` key, and signoff's pex check matches it against the schematic and Magic's own capacitance (`signoff run signoff/unary_array.toml --only pex,lvs`, passed).

Magic's flat netlist as it writes it has 1,348 MOS instances, each finger its own, against the schematic's 155, and the DC decks' probes of the schematic's devices fail on it. The merged netlist keeps the schematic's names, so the decks run on it unchanged.

Magic's resistance extraction (`parasitics = "rc"` on the cell) was tried with `signoff extract signoff/unary_array.toml unary_array` (log folder `/tmp/runs/layout/rc1`). It did not work on this array: Magic was still in `extresist` after 40 minutes at full CPU and had written no netlist, so the run was stopped. Its partial output held only the networks of small nets. The configuration therefore keeps the default `"c"`, and the DC linearity runs must take the AVDD feed from the table above, which comes from the script's own strap geometry.

## Verification

| Check | Command | Run | Result |
|---|---|---|---|
| whole configuration | `signoff run signoff/unary_array.toml` in CI (`env HOME= bash .ci/run`) on a clean clone of commit df8d764, with the straps 0.25 um apart | `build/signoff/unary_array/report.json` of that run | SIGNOFF PASS: no violation in the kit's KLayout deck (which does not report wide-metal spacing between two wide lines, see below); LVS matches, 155 devices and 34 ports; pex accepts the merged netlist, 4,388 fF and 132 resistors of wiring; dnl_major_carries 0.295 LSB worst (tt, sample 3) and 0.329 LSB over the three corners (slow_cold, sample 3), 10 seeds each; `shifted_lower_vias` caught by LVS |
| wide-metal spacing, rules M1.e, M1.f and M2.e to M5.f | `python3 tools/wide_space.py build/layout/unary_array.gds`, and `tests/test_wide_space.py` in `make test` on a drawing of its own | the drawing with the straps 0.25 um apart | no place on any of the ten rules; the planted `narrow_strap_gap.patch` gives 159 places of M2.e |
| earlier runs (superseded) | `signoff run signoff/unary_array.toml --only drc,lvs` and the whole run, before the dnl bench | logs in `/tmp/runs/layout/` of an earlier session, not kept | DRC and LVS passed, spec open for want of the dnl bench |

Capacitance extraction (`make extracted` on the drawing with the straps 0.25 um apart) gives capacitors of 4.4 pF in all in the merged netlist. VBP carries 1.69 pF, 1.49 pF of it to AVDD, VBC 94 fF, each drain node 105 to 132 fF and each output 3.5 to 4.2 fF. The schematic's wire estimates were 200 fF on each of VBP and VBC and 10 fF on each output; the VBP and VBC estimates stood for the gate lines over the array, which the layout now draws, so none of them moved to the level above.

The fault `tests/faults/shifted_lower_vias.patch` places the drain vias of each cell's lower quarters on row 16 - d instead of 15 - d, a slip in the mirror of the placement. LVS then finds 66 layout devices against 62, parallel ones counted as one, and 68 nets against 65 (CI on df8d764).

### Wide-metal spacing

signoff's drc runs the kit's KLayout deck, which checks rules M1.e, M1.f, Mn.e and Mn.f (as read in its files `5_16_metal1.drc` and `5_17_metaln.drc`) as a separation between a metal and its own wide part with KLayout's shielding on. The wide part's edges lie on the metal's own edges and shield every pair, so the deck reports no space between two lines that are both wide. On the drawing with every strap pair 0.22 um apart, the kit's `run_drc.py` with every table but density reported no violation, where the same separation with shielding off finds the 159 places; on two Metal2 boxes 2.5 um high, 0.22 um apart over 4 um, the deck's construct gives nothing with shielding on and the place with it off, and beside a line 0.3 um wide it gives the place either way. `tools/wide_space.py` runs those ten rules with shielding off, on the values of the kit's rule file (`sg13g2_tech_default.json`), and counts each place once. `tests/test_wide_space.py` runs it on drawn cases of known answer and on the array drawn in a copy, which must show no place, and it applies `tests/faults/narrow_strap_gap.patch`, a deliberate test bug that draws every strap pair 0.22 um apart, which must show 159 places of M2.e, one at each of the 128 sites and 31 cascodes.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS refused the schematic: ideal elements XCW0 to XCW30, XCWP and XCWC | the schematic's wire estimates (cparasitic) cannot be drawn | first, LVS compared the schematic netlist without its cparasitic lines; now the schematic holds no estimate: the drawn array brings its gate lines and output stubs, and the 10 fF route from each output pin to its switch sits in `spice/idac_array.sp`, the level that routes it |
| a centroid off by one row passed DRC and LVS | the row formula was written three times in the script, and an off-by-one made alike in all three moves the quarters, tracks and feeds together | each entry's places are computed once, and the script fails unless every cell's centroid is the grid's centre |
| `signoff extract` could not write the raw netlist for the merge | it refuses a configuration whose `extracted` file does not exist yet, and that file is the merge's output | `layout/unary_array_extract.tcl` runs Magic's extraction itself, and inner nets take their schematic names in the merge, from the devices that join them |
| the first centroid check passed the planted off-by-one | it took the array centre from the placed quarters, which the bug moves with them | the centre is that of the grid's 128 sites, computed from the grid alone, and every site must be filled once |
| the first merged netlist gave the quarter sources zero source area, so the model fell back to its own estimates | a flattened extraction lumps each net's diffusion onto one device, here a dropped dummy | the extraction keeps the device cells as subcircuits, so each finger keeps its own areas |
| DRC V1.c and V1.c1 at the VBP and VBC gate-bar vias | a Via1 area of Magic's 0.2 um minimum leaves only 5 nm of Metal1 around the cut | Via1 areas of 0.4 um there |
| DRC LU.a at 120 places | the centre of the grid lay more than 20 um from the tie ring | a tie strip in every row gap, joined to the side rings |
| rule M2.e at 159 places, not shown by signoff's drc | the source and drain straps of each site and of each cascode were 0.22 um apart, the kit's deck does not report a space between two wide lines (see "Wide-metal spacing") | the straps 0.25 um apart, and `tools/wide_space.py` in `make test` |
| resistance extraction did not finish | `extresist` on the whole flattened array ran for 40 minutes without writing a netlist | extraction stays at `"c"`, and the AVDD feed comes from the strap geometry |
| DRC TV1.d at 3,368 places | Magic's TopVia1 contact area gives less than the 0.42 um of TopMetal1 that the rule asks | TopVia1 drawn inset by 0.42 um inside a TopMetal1 pad |

## What the level above uses

- `signoff/idac.toml` gives unary_array its layout and the merged extraction (`[[cell]] name = "unary_array"`), so every row of idac simulates the drawn array with its capacitance and AVDD straps; the other cells are still simulated from their schematics with their wire estimates.
- `signoff/unary_array.toml` runs its own dnl bench, `benches/unary_array_dnl.sp`: the dnl deck's body (`benches/include/dnl_core.sp`) around the extracted array, with the other cells of the analog core from their schematics (`make cells` writes every leaf netlist as a subcircuit in build/cells).
