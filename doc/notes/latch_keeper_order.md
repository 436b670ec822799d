# Cell latch: order of the keeper stack

The keeper stack of each cell latch had its data device (gate QB) at AVDD and its clock device (gate KG) at the output. While the latch held a low output, the node between them floated, and the operating point left it at 0.28 V at tt. Each falling KG then pushed it to -0.26 V, so the data device saw 3.56 V from AVDD. With the clock device at AVDD, that node is driven to AVDD through the conducting clock device whenever the latch holds, and while the latch is open a rising KG can lift it only towards AVDD. Every other terminal of the keeper sits at VLOL or above, so a node a little above AVDD stays well within the rating. The write stack keeps its order, because moving its clock device to the rail let its inner node share charge with the output (`doc/notes/latch_clock_feedthrough.md`).

## Figures

The step bench with this keeper and the clock tree of attempt 2 (`signoff sim signoff/idac.toml step --corner CORNER`, schematic with the extracted unary array) gives a worst hv terminal voltage of 3.444, 3.246 and 3.803 V at tt, slow_cold and fast_hot, against 3.574, 3.511 and 3.803 V with the keeper as it was. The cell latch no longer sets the figure at any corner. The latch outputs switch about 14 ps later in the clock_path bench at tt.
