namespace eval ::antler::block {
    # contact: lower metal, upper metal, least drawn side, pad on both metals
    variable contacts {
        via1 {metal1 metal2 0.26 0.38}
        via2 {metal2 metal3 0.3 0.5}
        via3 {metal3 metal4 0.32 0.5}
    }
    variable metals {metal1 metal2 metal3 metal4}

    # res_xhigh_po rows: the kit generator's gap between segments, and the ring's gap and width
    variable segment_gap 0.48
    variable ring_gap 1.3
    variable ring_width 0.6

    namespace export um rect band stack
}

proc ::antler::block::um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc ::antler::block::rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]]um [um [expr {min($y0, $y1)}]]um \
        [um [expr {max($x0, $x1)}]]um [um [expr {max($y0, $y1)}]]um
    paint $layer
}

# a wire of the given width about a level or upright centre line
proc ::antler::block::band {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    } elseif {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    } else {
        error "wire from ($x0, $y0) to ($x1, $y1) is neither level nor upright"
    }
}

# contacts from metal `from` up to metal `to` centred on x y, each a cut area of at least
# width by height with its pads
proc ::antler::block::stack {x y from to {width 0} {height 0}} {
    variable contacts
    variable metals
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low < 0 || $high <= $low} {
        error "no stack from $from to $to"
    }
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $contacts via[expr {$level + 1}]] lower upper side pad
        set w [expr {max($width, $side)}]
        set h [expr {max($height, $side)}]
        set margin [expr {($pad - $side) / 2.0}]
        foreach layer [list $lower $upper] {
            rect $layer [expr {$x - $w / 2.0 - $margin}] [expr {$y - $h / 2.0 - $margin}] \
                [expr {$x + $w / 2.0 + $margin}] [expr {$y + $h / 2.0 + $margin}]
        }
        rect via[expr {$level + 1}] [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
}

# the built layouts of other cells, read from their GDS and written back unchanged. Their .mag
# files name generated device cells that were never saved, so Magic cannot load them whole
proc ::antler::block::read_cells {root names} {
    gds readonly true
    gds noduplicates true
    foreach name $names {
        set path [file join $root build gds $name.gds]
        if {![file readable $path]} {
            error "block: $path cannot be read; build it first"
        }
        gds read $path
        if {$name ni [cellname list allcells]} {
            error "block: $path holds no cell $name"
        }
    }
}

# in um, in the cell's own coordinates
proc ::antler::block::cell_bbox {cell} {
    load $cell -silent
    select top cell
    set bbox [lmap value [box values] {magic::i2u $value}]
    select clear
    return $bbox
}

proc ::antler::block::layer_bbox {cell layer {area {}}} {
    load $cell -silent
    select top cell
    if {[llength $area]} {
        box values {*}[lmap value $area {magic::u2i $value}]
    }
    select clear
    select area $layer
    set bbox [lmap value [select bbox] {magic::i2u $value}]
    select clear
    if {[lindex $bbox 0] >= [lindex $bbox 2]} {
        error "block: no $layer in $cell within '$area'"
    }
    return $bbox
}

proc ::antler::block::label_box {cell name} {
    load $cell -silent
    select top cell
    if {[catch {findlabel $name}]} {
        error "block: $cell has no label $name"
    }
    return [lmap value [box values] {magic::i2u $value}]
}

# a box of a child placed with its origin at x y
proc ::antler::block::moved {bbox x y} {
    lassign $bbox x0 y0 x1 y1
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

proc ::antler::block::place {cell name x y} {
    box [um $x]um [um $y]um [um $x]um [um $y]um
    getcell $cell child 0 0
    identify $name
}

proc ::antler::block::centre {bbox axis} {
    lassign $bbox x0 y0 x1 y1
    return [expr {$axis eq "x" ? ($x0 + $x1) / 2.0 : ($y0 + $y1) / 2.0}]
}

# a row of upright res_xhigh_po segments of one size in a closed p-tap ring, drawn in cell edit
# from the ring's upper-left corner, with half the dummies at each end and both heads of each
# dummy tied to the ring's side in metal1. Gives the ring's outer and inner boxes, and for each
# active segment from the left its x and its top and bottom metal1 pads
proc ::antler::block::resistor_row {edit device width length units dummies left top} {
    variable segment_gap
    variable ring_gap
    variable ring_width
    if {$dummies % 2 || $dummies < 2} {
        error "block: a row of $device needs an even count of dummies, at least two, not $dummies"
    }
    if {$units < 1} {
        error "block: a row of $device has $units active segments"
    }
    set cell [magic::gencell_makecell sky130::$device w $width l $length nx 1 guard 0]
    lassign [cell_bbox $cell] cx0 cy0 cx1 cy1
    set top_pad [layer_bbox $cell metal1 [list $cx0 0 $cx1 $cy1]]
    set bottom_pad [layer_bbox $cell metal1 [list $cx0 $cy0 $cx1 0]]

    set pitch [expr {$width + $segment_gap}]
    set count [expr {$units + $dummies}]
    set x_first [expr {$left + $ring_width + $ring_gap - $cx0}]
    set y [expr {$top - $ring_width - $ring_gap - $cy1}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$x_first + $k * $pitch}]
    }
    return [draw_row $edit $cell $xs $y [list $cx0 $cy0 $cx1 $cy1] $top_pad $bottom_pad [expr {$dummies / 2}]]
}

# the outer width of the ring of a row of count segments
proc ::antler::block::row_width {width count} {
    variable segment_gap
    variable ring_gap
    variable ring_width
    return [expr {2.0 * ($ring_width + $ring_gap) + ($count - 1) * ($width + $segment_gap) + $width}]
}

proc ::antler::block::draw_row {edit cell xs y bbox top_pad bottom_pad side_count} {
    variable ring_gap
    variable ring_width
    lassign $bbox cx0 cy0 cx1 cy1
    load $edit -silent
    foreach x $xs {
        box [um $x]um [um $y]um [um $x]um [um $y]um
        getcell $cell child 0 0
    }

    set in_left [expr {[lindex $xs 0] + $cx0 - $ring_gap}]
    set in_right [expr {[lindex $xs end] + $cx1 + $ring_gap}]
    set in_bottom [expr {$y + $cy0 - $ring_gap}]
    set in_top [expr {$y + $cy1 + $ring_gap}]
    lassign [antler::magic::ring_around $in_left $in_bottom $in_right $in_top $ring_width ::antler::block::um] \
        out_left out_bottom out_right out_top

    # dummy heads tied to the ring across the outer dummies' pads
    set inner_left [lindex $xs [expr {$side_count - 1}]]
    set inner_right [lindex $xs end-[expr {$side_count - 1}]]
    foreach pad [list $top_pad $bottom_pad] {
        lassign $pad px0 py0 px1 py1
        rect metal1 $in_left [expr {$y + $py0}] [expr {$inner_left + $px1}] [expr {$y + $py1}]
        rect metal1 [expr {$inner_right + $px0}] [expr {$y + $py0}] $in_right [expr {$y + $py1}]
    }

    set active {}
    foreach x [lrange $xs $side_count end-$side_count] {
        lappend active [dict create x $x top [moved $top_pad $x $y] bottom [moved $bottom_pad $x $y]]
    }
    return [dict create ring [list $out_left $out_bottom $out_right $out_top] \
        inner [list $in_left $in_bottom $in_right $in_top] active $active]
}

# the loaded cell written and saved as antler::magic::finish does, and its errors counted on a
# flattened copy. Checked in place, each device cell also counts the errors it has alone, such
# as an n-well without its tap, which the block around it mends
proc ::antler::block::finish {root name} {
    file mkdir [file join $root build mag] [file join $root build gds]
    cd [file join $root build gds]
    gds write $name
    cd [file join $root build mag]
    save $name
    cd $root

    flatten ${name}_flat
    load ${name}_flat -silent
    lassign [antler::magic::drc_errors] errors reasons
    foreach {why count} $reasons {
        puts "$name layout: $count x $why"
    }
    return $errors
}
