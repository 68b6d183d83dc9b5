namespace eval ::antler::magic {
    # signoff counts in the kit's full rules, and Magic starts in the fast style, which has no met1.3a
    variable drc_style drc(full)
}

# errors of the loaded top cell, and the count of each reason
proc ::antler::magic::drc_errors {} {
    variable drc_style
    drc style $drc_style
    select top cell
    drc on
    drc check
    drc catchup
    set total [drc listall count total]
    if {![string is integer -strict $total]} {
        error "magic drc: count '$total' cannot be read"
    }
    set reasons {}
    foreach {why boxes} [drc listall why] {
        lappend reasons $why [llength $boxes]
    }
    return [list $total $reasons]
}

proc ::antler::magic::paint_box {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc ::antler::magic::label_port {name layer index x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# p-tap on diffusion, local interconnect and metal1 over each side, contacted along its length
proc ::antler::magic::guard_ring {sides} {
    set inset 0.165
    foreach side $sides {
        lassign $side x0 y0 x1 y1
        foreach layer {psubdiff locali metal1} {
            paint_box $layer $x0 $y0 $x1 $y1
        }
    }
    foreach side $sides {
        lassign $side x0 y0 x1 y1
        foreach layer {psubdiffcont viali} {
            paint_box $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        }
    }
}

# a guard ring of one width around an inner box, each coordinate passed through round, a command
# prefix or empty; returns the ring's outer box
proc ::antler::magic::ring_around {left bottom right top width {round {}}} {
    set outer [list [expr {$left - $width}] [expr {$bottom - $width}] [expr {$right + $width}] [expr {$top + $width}]]
    lassign $outer out_left out_bottom out_right out_top
    set sides [list [list $out_left $out_bottom $out_right $bottom] [list $out_left $top $out_right $out_top] \
        [list $out_left $out_bottom $left $out_top] [list $right $out_bottom $out_right $out_top]]
    if {[llength $round] > 0} {
        set sides [lmap side $sides {lmap value $side {{*}$round $value}}]
    }
    guard_ring $sides
    return $outer
}

# the loaded cell as build/gds/NAME.gds and build/mag/NAME.mag, and its errors in the full rules.
# The cell is written before the check, since after a check in the full rules Magic writes
# generated device cells without some of their layers (urpm of res_xhigh_po, review row C4)
proc ::antler::magic::finish {root name} {
    file mkdir [file join $root build mag] [file join $root build gds]

    # save names the cell after its path, so write from inside each folder
    cd [file join $root build gds]
    gds write $name
    cd [file join $root build mag]
    save $name
    cd $root

    lassign [drc_errors] errors reasons
    foreach {why count} $reasons {
        puts "$name layout: $count x $why"
    }
    return $errors
}

# the layout script's build proc, its count printed, and Magic ended: with status 1 on an error
proc ::antler::magic::run {name} {
    if {[catch {uplevel #0 build} result]} {
        puts stderr "$name layout: $result"
        exit 1
    }
    puts "$name layout: magic drc errors $result in the full rules"
    quit -noprompt
}

namespace eval ::antler::magic {
    namespace export paint_box label_port
}
