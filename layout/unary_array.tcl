# unary_array layout

# Start from an empty top cell
# The make rule runs this in batch with the kit's magicrc and OUT_DIR set.
set out_dir $env(OUT_DIR)
cd $out_dir
load unary_array
select top cell
edit
tech unlock *
drc off

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc place {def name x y} {
    getcell $def child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
    set ::placed($name) [list [snap $x] [snap $y]]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name center $layer
    port make
}

# Devices from the kit's generator
# Gates are contacted on top only, and the generator draws no vias, so the
# straps below own every connection above Metal1.
set device_options {m 1 guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
set quarter [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1.5 l 3 nf 8 {*}$device_options]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4 l 0.5 nf 4 {*}$device_options]
set end_dummy [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1.5 l 3 nf 2 {*}$device_options]
puts "unary_array: devices $quarter $cascode $end_dummy"
load unary_array
select top cell
edit

# Grid
# Four columns of 30.5 um and 32 rows of 4.4 um, centred on the origin.
# Columns 0 and 3 are the outer ones, 1 and 2 the inner ones. Rows 16 to 31
# lie above the centre line and rows 0 to 15 below it.
set site_x 30.5
set site_y 4.4
proc column_x {column} { return [expr {($column - 1.5) * $::site_x}] }
proc row_y {row} { return [expr {($row - 15.5) * $::site_y}] }

# Placement table
# Switching order k = 0..30, from the hierarchical symmetrical switching
# sequence of "Realization of 12-b, 80 MHz Sample/s CMOS Current Steering D/A
# Converter with Gradient Error Compensation", section 4. Each quadrant holds
# one quarter of every cell, at the mirror images (column, 16 + d),
# (3 - column, 16 + d), (column, 15 - d) and (3 - column, 15 - d), so every
# cell's centroid is the array centre and gradients across the array cancel
# within each cell. What remains grows with the distance from the centre,
# and the order cancels it as that section does: each pair of cells takes
# one row near the centre and one far from it, and each group of four puts
# one pair in the inner column and one in the outer. The 32nd place of the
# sequence is the spare site, which the paper also leaves to a dummy cell.
# cell side d
set placement {
     0 inner  0     1 inner 15     2 outer  0     3 outer 15
     4 inner  1     5 inner 14     6 outer  1     7 outer 14
     8 inner  2     9 inner 13    10 outer  2    11 outer 13
    12 inner  3    13 inner 12    14 outer  3    15 outer 12
    16 inner  4    17 inner 11    18 outer  4    19 outer 11
    20 inner  5    21 inner 10    22 outer  5    23 outer 10
    24 inner  6    25 inner  9    26 outer  6    27 outer  9
    28 inner  7    29 inner  8    30 outer  7    spare outer 8
}

# Replica of bias_gen
# The replica sits beside the array, at the AVDD star point above it, and
# the spare sites hold dummies. bias_gen draws its replica as one 10-finger
# device (MR1), which neither splits into four quadrants nor fits an
# 8-finger site, and a device of another block inside this cell would fail
# this cell's LVS.

# Site geometry, from the generator's cells
# Quarter: Activ x +-13.67, y -0.845..0.655; diffusion stripes every 3.38 um
# from x = -13.52; gate bar on Metal1 at y 0.795..0.955.
set stripe_first -13.52
set stripe_pitch 3.38
set strap_half 13.75
set track_first -13.0
set track_pitch 1.1
set stack {5.0 -0.6 13.5 1.8}

# Via stack from a lower layer up to TopMetal2
# TopVia1 needs 0.42 um of TopMetal1 around it, more than Magic's contact
# area gives, so it is drawn inset and TopMetal1 is painted as a pad.
proc stack_up {x1 y1 x2 y2 first} {
    set layers {via1 via2 via3 via4}
    foreach layer [lrange $layers [lsearch $layers $first] end] {
        rect $layer $x1 $y1 $x2 $y2
    }
    rect metal6 $x1 $y1 $x2 $y2
    rect via5 [expr {$x1 + 0.42}] [expr {$y1 + 0.42}] [expr {$x2 - 0.42}] [expr {$y2 - 0.42}]
    rect via6 $x1 $y1 $x2 $y2
}

# Sites on every quarter place
# Sources take the five even stripes and drains the four odd ones.
proc site {x y} {
    foreach stripe {0 1 2 3 4 5 6 7 8} {
        set xs [expr {$x + $::stripe_first + $stripe * $::stripe_pitch}]
        if {$stripe % 2 == 0} {
            rect via1 [expr {$xs - 0.13}] [expr {$y - 0.10}] [expr {$xs + 0.13}] [expr {$y + 0.50}]
        } else {
            rect via1 [expr {$xs - 0.13}] [expr {$y - 0.70}] [expr {$xs + 0.13}] [expr {$y - 0.40}]
        }
    }
    # The straps are wider than 0.39 um and run side by side, so rule M2.e
    # keeps them 0.25 um apart (0.24 um at least): the source strap's lower
    # edge clears its Via1 by 0.035 um and the drain strap's upper edge its
    # Via1 by 0.015 um.
    rect metal2 [expr {$x - $::strap_half}] [expr {$y - 0.135}] [expr {$x + $::strap_half}] [expr {$y + 1.35}]
    rect metal2 [expr {$x - $::strap_half}] [expr {$y - 1.75}] [expr {$x + $::strap_half}] [expr {$y - 0.385}]

    # Stack the AVDD feed from TopMetal2 to the source strap
    lassign $::stack x1 y1 x2 y2
    rect via2 [expr {$x + $x1}] [expr {$y - 0.04}] [expr {$x + $x2}] [expr {$y + 1.25}]
    stack_up [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}] via3
}

proc blob {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
}

# Quarter places of every entry, computed here once
# Entry e's quarters, in the order of their index, are (column, row) pairs;
# the placement, the drain tracks and the feed table all read this list.
set cells {}
foreach {cell side d} $placement {
    set columns [expr {$side eq "outer" ? {0 3} : {1 2}}]
    set places($cell) {}
    foreach row [list [expr {16 + $d}] [expr {15 - $d}]] {
        foreach column $columns {
            lappend places($cell) [list $column $row]
            set owner($column,$row) $cell
        }
    }
    set columns_of($cell) $columns
    set d_of($cell) $d
    if {$cell ne "spare"} { lappend cells $cell }
}

foreach cell $cells {
    set index 0
    foreach place_at $places($cell) {
        lassign $place_at column row
        place $quarter XMQ${cell}_$index [column_x $column] [row_y $row]
        incr index
    }
}

puts "unary_array: [llength $cells] cells placed"

# Spare sites
# Their Metal1 goes down before the vias of the site, which keep their cuts.
set spare_count 0
foreach place_at $places(spare) {
    lassign $place_at column row
    set x [column_x $column]
    set y [row_y $row]
    place $quarter XDS$spare_count $x $y
    incr spare_count
    blob [expr {$x - 13.7}] [expr {$y - 0.8}] [expr {$x + 13.7}] [expr {$y + 0.96}]
}

# Common centroid
# Every cell's four quarters, as placed, must average to the centre of the
# grid's 128 quarter sites, within the 5 nm grid, and the placement must
# fill each site once; otherwise stop before the GDS is written, so that
# make fails.
set sum_x 0.0
set sum_y 0.0
set filled 0
for {set row 0} {$row < 32} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set sum_x [expr {$sum_x + [column_x $column]}]
        set sum_y [expr {$sum_y + [row_y $row]}]
        if {[info exists owner($column,$row)]} { incr filled }
    }
}
set centre_x [expr {$sum_x / 128.0}]
set centre_y [expr {$sum_y / 128.0}]
if {[llength [array names owner]] != 128} { set filled -1 }
set off_centre 0
foreach cell $cells {
    set sum_x 0.0
    set sum_y 0.0
    foreach index {0 1 2 3} {
        lassign $placed(XMQ${cell}_$index) x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set dx [expr {$sum_x / 4.0 - $centre_x}]
    set dy [expr {$sum_y / 4.0 - $centre_y}]
    if {abs($dx) > 0.005 || abs($dy) > 0.005} {
        puts [format "unary_array: cell %d centroid is %.3f, %.3f um from the centre" $cell $dx $dy]
        incr off_centre
    }
}
if {$filled != 128 || $off_centre > 0} {
    puts "unary_array: common centroid fails for $off_centre cells, $filled of 128 quarter sites filled"
    quit -noprompt
}
puts "unary_array: every cell's centroid within 5 nm of the array centre, 128 quarter sites filled"

# Quarter sites, spares included
for {set row 0} {$row < 32} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        site [column_x $column] [row_y $row]
    }
}

# VBP gate bars along every row
# A bar joins two neighbours only where both carry a cell, so a spare's
# own gate stays tied to AVDD.
for {set row 0} {$row < 32} {incr row} {
    set y [row_y $row]
    for {set column 0} {$column < 3} {incr column} {
        set next [expr {$column + 1}]
        if {$owner($column,$row) eq "spare" || $owner($next,$row) eq "spare"} continue
        rect metal1 [expr {[column_x $column] + 13.5}] [expr {$y + 0.795}] [expr {[column_x $next] - 13.5}] [expr {$y + 0.955}]
    }
    rect via1 -0.2 [expr {$y + 0.675}] 0.2 [expr {$y + 1.075}]
}

# Dummy ring
# Every dummy is wholly covered by Metal1 tied to the well tap ring, so its
# gate, source and drain all sit at AVDD and it conducts nothing.
set end_x [expr {[column_x 3] + 13.67 + 3.16 + 3.53}]
set ring_inner [expr {$end_x + 3.53 + 1.5}]
set dummy_count 0
for {set row -1} {$row <= 32} {incr row} {
    set y [row_y $row]
    foreach x [list [expr {-$end_x}] $end_x] {
        place $end_dummy XDE$dummy_count $x $y
        incr dummy_count
    }
    if {$row == -1 || $row == 32} {
        for {set column 0} {$column < 4} {incr column} {
            place $quarter XDR$dummy_count [column_x $column] $y
            incr dummy_count
        }
        blob [expr {-$ring_inner - 0.25}] [expr {$y - 0.8}] [expr {$ring_inner + 0.25}] [expr {$y + 0.96}]
    } else {
        blob [expr {-$ring_inner - 0.25}] [expr {$y - 0.8}] [expr {-$end_x + 3.6}] [expr {$y + 0.96}]
        blob [expr {$end_x - 3.6}] [expr {$y - 0.8}] [expr {$ring_inner + 0.25}] [expr {$y + 0.96}]
    }
}
set top_blob [expr {[row_y 32] + 0.96}]

# Well ties in every row gap
# Latch-up rules want a tie within 20 um of every device, and a strip in
# each gap keeps the surroundings of every quarter alike. The strips run
# into the side rings, which carry them to AVDD on Metal1.
for {set row 0} {$row <= 32} {incr row} {
    set y [expr {[row_y $row] - 2.2}]
    rect hvnsd [expr {-$ring_inner - 0.5}] [expr {$y - 0.3}] [expr {$ring_inner + 0.5}] [expr {$y + 0.3}]
    rect hvnsc [expr {-$ring_inner + 0.25}] [expr {$y - 0.13}] [expr {$ring_inner - 0.25}] [expr {$y + 0.13}]
    rect metal1 [expr {-$ring_inner - 0.25}] [expr {$y - 0.13}] [expr {-$ring_inner + 0.25}] [expr {$y + 0.13}]
    rect metal1 [expr {$ring_inner - 0.25}] [expr {$y - 0.13}] [expr {$ring_inner + 0.25}] [expr {$y + 0.13}]
}

puts "unary_array: sites, gate bars, dummies and ties drawn"

# Drain tracks on Metal3
# Each cell has one track over each of its two columns, at the place given
# by d, with a via onto the drain strap of each quarter below it.
set channel_top -75.0
set channel_pitch 0.7
proc track_x {cell column} {
    return [expr {[column_x $column] + $::track_first + $::d_of($cell) * $::track_pitch}]
}
proc line_y {cell} { return [expr {$::channel_top - $cell * $::channel_pitch}] }

# Every track runs on to the top row, so that each quarter site lies under
# the same 16 tracks whatever its row; the spare's track ties to the spare
# sites' drain straps, which sit at AVDD, and stops at the bottom row.
set track_top [expr {[row_y 31] - 0.46}]
foreach cell [concat $cells spare] {
    foreach column $columns_of($cell) {
        set x [track_x $cell $column]
        set bottom [expr {[row_y 0] - 1.65}]
        foreach place_at $places($cell) {
            lassign $place_at place_column row
            if {$place_column != $column} continue
            set y [row_y $row]
            rect via2 [expr {$x - 0.2}] [expr {$y - 1.65}] [expr {$x + 0.2}] [expr {$y - 0.46}]
        }
        if {$cell ne "spare"} {
            set y_line [line_y $cell]
            set bottom [expr {$y_line - 0.2}]
            rect via3 [expr {$x - 0.2}] [expr {$y_line - 0.2}] [expr {$x + 0.2}] [expr {$y_line + 0.2}]
        }
        rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $track_top
    }
}

# Cascodes below the channel
# Cells 0 to 15 take the upper row and 16 to 30 the lower row, half a pitch
# across, so that each row's lines pass between the other row's devices.
set cascode_pitch 7.2
set upper_y -100.0
set lower_y -107.0
proc cascode_at {cell} {
    if {$cell < 16} {
        return [list [expr {($cell - 7.5) * $::cascode_pitch}] $::upper_y]
    }
    return [list [expr {($cell - 16 - 7) * $::cascode_pitch}] $::lower_y]
}
set ring_bottom -112.0
set pin_bottom [expr {$ring_bottom - 1.5}]

foreach cell $cells {
    lassign [cascode_at $cell] x y
    place $cascode XMC$cell $x $y
    foreach stripe {0 1 2 3 4} {
        set xs [expr {$x - 1.76 + $stripe * 0.88}]
        if {$stripe % 2 == 0} {
            rect via1 [expr {$xs - 0.13}] [expr {$y + 0.2}] [expr {$xs + 0.13}] [expr {$y + 1.7}]
        } else {
            rect via1 [expr {$xs - 0.13}] [expr {$y - 1.9}] [expr {$xs + 0.13}] [expr {$y - 0.3}]
        }
    }
    # Wide straps side by side: rule M2.e keeps them 0.25 um apart
    rect metal2 [expr {$x - 2.0}] [expr {$y + 0.11}] [expr {$x + 2.0}] [expr {$y + 2.6}]
    rect metal2 [expr {$x - 2.0}] [expr {$y - 2.6}] [expr {$x + 2.0}] [expr {$y - 0.14}]

    # Join the two drain tracks and drop to the cascode source on Metal5
    set y_line [line_y $cell]
    set x_drop [expr {$x - 1.3}]
    set xs [list [track_x $cell 0] [track_x $cell 1] [track_x $cell 2] [track_x $cell 3]]
    set columns $columns_of($cell)
    set ends [list $x_drop [track_x $cell [lindex $columns 0]] [track_x $cell [lindex $columns 1]]]
    set left [tcl::mathfunc::min {*}$ends]
    set right [tcl::mathfunc::max {*}$ends]
    rect metal4 [expr {$left - 0.2}] [expr {$y_line - 0.175}] [expr {$right + 0.2}] [expr {$y_line + 0.175}]
    rect via4 [expr {$x_drop - 0.2}] [expr {$y_line - 0.2}] [expr {$x_drop + 0.2}] [expr {$y_line + 0.2}]
    rect metal5 [expr {$x_drop - 0.2}] [expr {$y + 0.4}] [expr {$x_drop + 0.2}] [expr {$y_line + 0.2}]
    foreach layer {via2 via3 via4} {
        rect $layer [expr {$x_drop - 0.2}] [expr {$y + 0.4}] [expr {$x_drop + 0.2}] [expr {$y + 2.4}]
    }

    # Take the output down on Metal3
    set x_out [expr {$x + 1.3}]
    rect via2 [expr {$x_out - 0.2}] [expr {$y - 2.4}] [expr {$x_out + 0.2}] [expr {$y - 0.4}]
    rect metal3 [expr {$x_out - 0.2}] $pin_bottom [expr {$x_out + 0.2}] [expr {$y - 0.4}]
    pin OUT$cell metal3 [expr {$x_out - 0.2}] $pin_bottom [expr {$x_out + 0.2}] [expr {$pin_bottom + 0.4}]
}

# VBC gate bars and their spine
set vbc_x -58.0
foreach y [list $upper_y $lower_y] first [list 0 16] last [list 15 30] {
    set x_first [lindex [cascode_at $first] 0]
    set x_last [lindex [cascode_at $last] 0]
    rect metal1 [expr {$vbc_x - 0.2}] [expr {$y + 2.045}] [expr {$x_last - 1.7}] [expr {$y + 2.205}]
    rect via1 [expr {$vbc_x - 0.2}] [expr {$y + 1.925}] [expr {$vbc_x + 0.2}] [expr {$y + 2.325}]
}
rect metal2 [expr {$vbc_x - 0.3}] $pin_bottom [expr {$vbc_x + 0.3}] [expr {$upper_y + 2.3}]
pin VBC metal2 [expr {$vbc_x - 0.3}] $pin_bottom [expr {$vbc_x + 0.3}] [expr {$pin_bottom + 0.6}]

# VBP spine at the array centre, out over the top ring
set ring_top [expr {$top_blob + 1.6}]
set pin_top [expr {$ring_top + 10.5}]
rect metal2 -0.4 [expr {[row_y 0] + 0.5}] 0.4 $pin_top
pin VBP metal2 -0.4 [expr {$pin_top - 0.8}] 0.4 $pin_top

# Well tap ring, 1 um wide, around the whole cell
set ring_outer [expr {$ring_inner + 1.0}]
foreach {x1 y1 x2 y2} [list \
        [expr {-$ring_outer}] $ring_bottom $ring_outer [expr {$ring_bottom + 1.0}] \
        [expr {-$ring_outer}] [expr {$ring_top - 1.0}] $ring_outer $ring_top \
        [expr {-$ring_outer}] $ring_bottom [expr {-$ring_inner}] $ring_top \
        $ring_inner $ring_bottom $ring_outer $ring_top] {
    rect hvnsd $x1 $y1 $x2 $y2
    rect hvnsc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}
blob [expr {-$ring_inner - 0.25}] $top_blob [expr {$ring_inner + 0.25}] [expr {$ring_top - 0.75}]
rect nwell [expr {-$ring_outer - 1.0}] [expr {$ring_bottom - 1.0}] [expr {$ring_outer + 1.0}] [expr {$ring_top + 1.0}]

# AVDD on TopMetal2 from one star point
# The bus runs above the top ring, with the star point at its top edge on
# the array's centre line. Each column strap drops from the bus over its
# column. A quarter's strap path is its column strap from the bus down to
# its row plus the bus from the star point to its column; with 10 um of bus
# and 25.5 um of column strap at 11 mohm/sq, the worst, at the outer bottom
# corner, is about 0.11 ohm. The wide-metal rule keeps 5 um between straps.
set bus_bottom [expr {$ring_top - 1.0}]
set bus_top [expr {$bus_bottom + 10.0}]
set column_left -11.0
set column_right 14.5
rect metal7 [expr {[column_x 0] + $column_left}] $bus_bottom [expr {[column_x 3] + $column_right}] $bus_top
for {set column 0} {$column < 4} {incr column} {
    rect metal7 [expr {[column_x $column] + $column_left}] [expr {[row_y 0] - 1.0}] [expr {[column_x $column] + $column_right}] $bus_bottom
}
pin AVDD metal7 -1.0 [expr {$bus_top - 2.0}] 1.0 $bus_top

# Tie the tap ring up to the bus
# Metal1 only abuts the tap contacts, so that no paint lands on them.
foreach x {-50 -25 25 50} {
    rect metal1 [expr {$x - 1.2}] [expr {$ring_top - 0.25}] [expr {$x + 1.2}] [expr {$ring_top + 2.0}]
    stack_up [expr {$x - 1.2}] [expr {$ring_top + 0.0}] [expr {$x + 1.2}] [expr {$ring_top + 2.0}] via1
}

puts "unary_array: tracks, cascodes and supply straps drawn"

# AVDD feed of every quarter, from the straps above
# The sheet resistance is the kit's nominal TopMetal2 value in Magic's
# extraction rules. The bus is taken as a line from the star point to each
# column's centre, and each column strap as a line from the bus to each
# row's stack. The drop assumes 16 uA in every quarter, which always holds
# because every source conducts at every code. The via stack and the
# source strap of a site are alike in every site and are left out.
set tech [open $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech]
regexp {resist \(allm7\)/metal7\s+([0-9.]+)} [read $tech] -> sheet_milliohm
close $tech
set sheet [expr {$sheet_milliohm / 1000.0}]
set quarter_current 16e-6
set bus_height [expr {$bus_top - $bus_bottom}]
set column_width [expr {$column_right - $column_left}]
for {set column 0} {$column < 4} {incr column} {
    set centre($column) [expr {[column_x $column] + ($column_left + $column_right) / 2.0}]
    set load($column) 0
    for {set row 0} {$row < 32} {incr row} {
        if {$owner($column,$row) ne "spare"} { incr load($column) }
    }
}

# Bus from the star point out to each column
# Each segment also goes into the strap network, node by node.
set straps {}
foreach side {{1 0} {2 3}} {
    set resistance 0.0
    set drop 0.0
    set x 0.0
    set node AVDD
    set beyond [expr {$load([lindex $side 0]) + $load([lindex $side 1])}]
    foreach column $side {
        set segment [expr {$sheet * abs($centre($column) - $x) / $bus_height}]
        lappend straps [list $node AVDD__bus$column $segment]
        set node AVDD__bus$column
        set resistance [expr {$resistance + $segment}]
        set drop [expr {$drop + $segment * $beyond * $quarter_current}]
        set bus_resistance($column) $resistance
        set bus_drop($column) $drop
        set beyond [expr {$beyond - $load($column)}]
        set x $centre($column)
    }
}

# Column straps from the bus down to each row
set worst 0.0
for {set column 0} {$column < 4} {incr column} {
    set resistance $bus_resistance($column)
    set drop $bus_drop($column)
    set y $bus_bottom
    set above 0
    set node AVDD__bus$column
    for {set row 31} {$row >= 0} {incr row -1} {
        set y_stack [expr {[row_y $row] + 0.6}]
        set segment [expr {$sheet * ($y - $y_stack) / $column_width}]
        lappend straps [list $node AVDD__c${column}r$row $segment]
        set node AVDD__c${column}r$row
        set below [expr {$load($column) - $above}]
        set resistance [expr {$resistance + $segment}]
        set drop [expr {$drop + $segment * $below * $quarter_current}]
        set feed_resistance($column,$row) $resistance
        set feed_drop($column,$row) $drop
        if {$owner($column,$row) ne "spare"} { incr above }
        set y $y_stack
        if {$resistance > $worst} { set worst $resistance }
    }
}

# Write the table for the DC benches
set table [open unary_array_feed.sp w]
puts $table "* Generated by layout/unary_array.tcl (make layout); do not edit"
puts $table "* AVDD feed of each quarter source of unary_array, from the TopMetal2 star point"
puts $table "* through the drawn bus and column strap to the quarter's via stack, at"
puts $table "* [format %g $sheet_milliohm] mohm/sq. ravdd_qK_J is the strap resistance of quarter XMQK_J and"
puts $table "* vavdd_qK_J its drop with 16 uA in every quarter. Via stacks and source"
puts $table "* straps, alike in every site, are not included."
foreach cell $cells {
    set index 0
    foreach place_at $places($cell) {
        lassign $place_at column row
        puts $table [format ".param ravdd_q%d_%d = %.5f vavdd_q%d_%d = %.3e" $cell $index \
            $feed_resistance($column,$row) $cell $index $feed_drop($column,$row)]
        incr index
    }
}
close $table

# Write the strap network for the extracted netlist
# tools/merge_extracted.py puts each quarter's source on its row node of
# this network, so that every run of the extracted array carries the drop.
set network [open unary_array_straps.txt w]
puts $network "# Generated by layout/unary_array.tcl (make layout); do not edit"
puts $network "# AVDD straps of unary_array on TopMetal2 at [format %g $sheet_milliohm] mohm/sq, from the star point:"
puts $network "# 'strap NODE NODE OHM' is one segment, 'quarter DEVICE NODE' a quarter's source node."
foreach strap $straps {
    puts $network [format "strap %s %s %.6f" {*}$strap]
}
foreach cell $cells {
    set index 0
    foreach place_at $places($cell) {
        lassign $place_at column row
        puts $network "quarter XMQ${cell}_$index AVDD__c${column}r$row"
        incr index
    }
}
close $network
puts [format "unary_array: worst AVDD strap path %.4f ohm" $worst]
if {$worst >= 0.2} {
    # Stop before the GDS is written, so that make fails
    puts "unary_array: an AVDD strap path reaches 0.2 ohm"
    quit -noprompt
}

# Write the cell
select top cell
writeall force
gds write unary_array.gds
puts "unary_array: [llength $cells] cells, $spare_count spare sites, $dummy_count ring dummies"
quit -noprompt
