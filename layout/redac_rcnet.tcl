# ------------------------------------------------------------------------------
# redac_rcnet.tcl  RC network layout, 16 resistor segments and MIM array
# ------------------------------------------------------------------------------
# Sourced by layout/build.sh inside Magic with the sky130A rc file. Every
# coordinate is in um with the origin at the lower-left corner of the guard ring.

# ---- Parameters ---------------------------------------------------------------
set segment_length 107.30 ;# res_high_po 0.69 um, tau0 near 25 us with the driver
set segment_pitch  2.0
set unit_size      30.0   ;# largest MIM unit of the generator
set dummy_size     8.0
set gap_x          2.4
set gap_y          4.0
set ring_width     1.2
set bus_width      2.0

# ---- Helpers ------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell
    return [box values]
}

proc generate {device instance x y args} {
    box values $x $y $x $y
    set before [cellname list children redac_rcnet]
    magic::gencell sky130::$device $instance {*}$args
    foreach child [cellname list children redac_rcnet] {
        if {[lsearch $before $child] < 0} { return $child }
    }
    error "generator $device drew no cell"
}

# Substrate tap ring on the outline, contacts to li and metal1 on separate halves
proc guard_ring {x1 y1 x2 y2 width} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect psd $a $b $c $d
        rect li  $a $b $c $d
        rect m1  $a $b $c $d
    }
    set inner [expr {$width * 0.25}]
    set outer [expr {$width * 0.75}]
    foreach {offset layer} [list $inner psc $outer viali] {
        set p [expr {$offset - 0.15}]
        set q [expr {$offset + 0.15}]
        rect $layer [expr {$x1 + $p}] [expr {$y1 + $p}] [expr {$x2 - $p}] [expr {$y1 + $q}]
        rect $layer [expr {$x1 + $p}] [expr {$y2 - $q}] [expr {$x2 - $p}] [expr {$y2 - $p}]
        rect $layer [expr {$x1 + $p}] [expr {$y1 + $p}] [expr {$x1 + $q}] [expr {$y2 - $p}]
        rect $layer [expr {$x2 - $q}] [expr {$y1 + $p}] [expr {$x2 - $p}] [expr {$y2 - $p}]
    }
}

# ---- Cell ---------------------------------------------------------------------
load redac_rcnet -silent
units microns
snap internal

# ---- MIM array ----------------------------------------------------------------
# Four by four units with a ring of narrow dummies, so that every unit has a
# plate 2.4 um to its side and 4 um above and below. The generator's bounding
# box holds the bottom plate and its via3 strip on the right.
set array_x0 46.0
set array_y0 4.0
set unit_box  [expr {$unit_size + 1.86}]
set dummy_box [expr {$dummy_size + 1.86}]
set column_x  [list $array_x0]
foreach width [list $dummy_box $unit_box $unit_box $unit_box $unit_box] {
    lappend column_x [expr {[lindex $column_x end] + $width + $gap_x}]
}
set row_y [list $array_y0]
foreach height [list [expr {$dummy_size + 0.4}] [expr {$unit_size + 0.4}] \
                    [expr {$unit_size + 0.4}] [expr {$unit_size + 0.4}] \
                    [expr {$unit_size + 0.4}]] {
    lappend row_y [expr {[lindex $row_y end] + $height + $gap_y}]
}
set array_x1 [expr {[lindex $column_x 5] + $dummy_box}]
set array_y1 [expr {[lindex $row_y 5] + $dummy_size + 0.4}]

set unit_cell [generate sky130_fd_pr__cap_mim_m3_1 cunit [lindex $column_x 1] [lindex $row_y 1] \
    w $unit_size l $unit_size]
set side_cell   ""
set end_cell    ""
set corner_cell ""
for {set column 0} {$column < 6} {incr column} {
    for {set row 0} {$row < 6} {incr row} {
        set x [lindex $column_x $column]
        set y [lindex $row_y $row]
        set outer_column [expr {$column == 0 || $column == 5}]
        set outer_row    [expr {$row == 0 || $row == 5}]
        if {!$outer_column && !$outer_row} {
            if {$column != 1 || $row != 1} { place $unit_cell $x $y }
            continue
        }
        if {$outer_column && $outer_row} {
            set w $dummy_size
            set l $dummy_size
            set name corner_cell
        } elseif {$outer_column} {
            set w $dummy_size
            set l $unit_size
            set name side_cell
        } else {
            set w $unit_size
            set l $dummy_size
            set name end_cell
        }
        if {[set $name] eq ""} {
            set $name [generate sky130_fd_pr__cap_mim_m3_1 c$name $x $y w $w l $l]
        } else {
            place [set $name] $x $y
        }

        # Dummy top plate joined to its own via3 strip, so both plates are VSSA
        rect m4 [expr {$x + 0.395}] [expr {$y + 0.395}] \
                [expr {$x + $w + 1.84}] [expr {$y + $l + 0.005}]
    }
}

# Bottom plates as one metal3 sheet, down onto the guard ring
rect m3 $array_x0 0.1 $array_x1 $array_y1

# ---- Resistor -----------------------------------------------------------------
# Eighteen identical strips at one pitch, a dummy at each end. The NRC end is
# at the bottom next to the array, XDRV at the far end of the row.
set bus_y      [expr {[lindex $row_y 1] - $gap_y / 2.0}]
set resistor_x 4.0
set resistor_y [expr {$bus_y + 3.0}]

set strip_cell [generate sky130_fd_pr__res_high_po_0p69 rstrip $resistor_x $resistor_y \
    l $segment_length guard 0]
set strip_height [expr {[lindex [box values] 3] - $resistor_y}]
for {set strip 1} {$strip < 18} {incr strip} {
    place $strip_cell [expr {$resistor_x + $strip * $segment_pitch}] $resistor_y
}

proc strip_x {strip} {
    global resistor_x segment_pitch
    return [expr {$resistor_x + $strip * $segment_pitch}]
}
set pad_bottom [list [expr {$resistor_y + 0.03}] [expr {$resistor_y + 2.135}]]
set pad_top    [list [expr {$resistor_y + $strip_height - 2.135}] \
                     [expr {$resistor_y + $strip_height - 0.03}]]

# Jumpers, segment pairs in series from XDRV (segment 1) to NRC (segment 16)
foreach {first end} {
     1 top      2 bottom   3 top      4 bottom
     5 top      6 bottom   7 top      8 bottom
     9 top     10 bottom  11 top     12 bottom
    13 top     14 bottom  15 top
} {
    set pad [set pad_$end]
    rect m1 [expr {[strip_x $first] + 0.05}] [lindex $pad 0] \
            [expr {[strip_x [expr {$first + 1}]] + 0.64}] [lindex $pad 1]
    label n$first c m1
}

# ---- Guard ring and dummies ---------------------------------------------------
set ring_x1 [expr {$array_x1 + 3.0}]
set ring_y1 [expr {max($array_y1, $resistor_y + $strip_height) + 3.0}]
guard_ring 0 0 $ring_x1 $ring_y1 $ring_width

# Left dummy strip, both pads to the left side of the ring
foreach end {bottom top} {
    set pad [set pad_$end]
    rect m1 0.5 [lindex $pad 0] [expr {[strip_x 0] + 0.64}] [lindex $pad 1]
}

# Right dummy strip, both pads to a line from the bottom to the top of the ring
set line_x [expr {[strip_x 17] + 1.2}]
foreach end {bottom top} {
    set pad [set pad_$end]
    rect m1 [expr {[strip_x 17] + 0.05}] [lindex $pad 0] [expr {$line_x + 0.5}] [lindex $pad 1]
}
rect m1 $line_x 0.5 [expr {$line_x + 0.5}] [expr {$ring_y1 - 0.5}]

# Metal3 sheet to the ring, stacked vias along the bottom side
rect m2   [expr {$array_x0 + 0.5}] 0.1  [expr {$array_x1 - 0.5}] 1.1
rect via1 [expr {$array_x0 + 1.0}] 0.35 [expr {$array_x1 - 1.0}] 0.85
rect via2 [expr {$array_x0 + 1.0}] 0.35 [expr {$array_x1 - 1.0}] 0.85

# ---- NRC ----------------------------------------------------------------------
# Segment 16 goes straight down to a via stack and onto the metal4 bus in the
# gap above the bottom dummy row. The bus feeds one strap up each unit column.
set nrc_x [expr {[strip_x 16] + 0.345}]
rect m1 [expr {$nrc_x - 0.295}] [expr {$bus_y - 0.5}] [expr {$nrc_x + 0.295}] [lindex $pad_bottom 1]
foreach {metal via} {m1 via1 m2 via2 m3 via3} {
    rect $metal [expr {$nrc_x - 0.5}] [expr {$bus_y - 0.5}] [expr {$nrc_x + 0.5}] [expr {$bus_y + 0.5}]
    rect $via   [expr {$nrc_x - 0.3}] [expr {$bus_y - 0.3}] [expr {$nrc_x + 0.3}] [expr {$bus_y + 0.3}]
}
set strap_top [expr {[lindex $row_y 4] + $unit_size}]
set last_strap [expr {[lindex $column_x 4] + 0.2 + $unit_size / 2.0}]
rect m4 [expr {$nrc_x - 0.5}] [expr {$bus_y - $bus_width / 2.0}] \
        [expr {$last_strap + 2.0}] [expr {$bus_y + $bus_width / 2.0}]
for {set column 1} {$column <= 4} {incr column} {
    set x [expr {[lindex $column_x $column] + 0.2 + $unit_size / 2.0}]
    rect m4 [expr {$x - 2.0}] [expr {$bus_y - $bus_width / 2.0}] [expr {$x + 2.0}] $strap_top
}

# ---- Ports --------------------------------------------------------------------
set xdrv_x [expr {[strip_x 1] + 0.345}]
rect m1 [expr {$xdrv_x - 0.295}] [expr {$bus_y - 0.5}] [expr {$xdrv_x + 0.295}] [lindex $pad_bottom 1]
box values [expr {$xdrv_x - 0.295}] [expr {$bus_y - 0.5}] [expr {$xdrv_x + 0.295}] $bus_y
label XDRV c m1
port make 1
box values [expr {$nrc_x + 2.0}] [expr {$bus_y - 0.5}] [expr {$nrc_x + 4.0}] [expr {$bus_y + 0.5}]
label NRC c m4
port make 2
box values 0 0 $ring_width $ring_width
label VSSA c m1
port make 3

select top cell
