set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/antler/pnp.tcl
source $root/lib/antler/magic.tcl
source $root/design/pnp_array.tcl
namespace import ::antler::magic::paint_box ::antler::magic::label_port

# unit geometry in um from the device cell's lower-left corner
set collector_ring {0.13 0.625}
set base_ring {0.945 1.305}
set emitter {1.825 4.875}
set guard_gap 1.0
set guard_width 0.6
set column_width 2.0
set pad_reach 0.8
set via2_side {0.95 1.75}
set via2_half_height 0.8
set via2_enclosure 0.065

# the frame covers collector and base rings, so every vss terminal joins one metal1 mesh
proc draw_frame {x y} {
    global collector_ring base_ring pnp_size
    lassign $collector_ring c0 c1
    lassign $base_ring b0 b1
    set far [expr {$pnp_size - $c0}]
    set inner [expr {$pnp_size - $b1}]
    paint_box metal1 [expr {$x + $c0}] [expr {$y + $c0}] [expr {$x + $b1}] [expr {$y + $far}]
    paint_box metal1 [expr {$x + $inner}] [expr {$y + $c0}] [expr {$x + $far}] [expr {$y + $far}]
    paint_box metal1 [expr {$x + $c0}] [expr {$y + $c0}] [expr {$x + $far}] [expr {$y + $b1}]
    paint_box metal1 [expr {$x + $c0}] [expr {$y + $inner}] [expr {$x + $far}] [expr {$y + $far}]

    # collector contacts on the left side only, since the right side is the next unit's left
    set lo [expr {$c0 + 0.07}]
    set hi [expr {$c1 - 0.075}]
    paint_box viali [expr {$x + $lo}] [expr {$y + 0.8}] [expr {$x + $hi}] [expr {$y + 5.9}]

    # base contacts on both sides
    set lo [expr {$b0 + 0.055}]
    set hi [expr {$b1 - 0.055}]
    foreach {x0 x1} [list $lo $hi [expr {$pnp_size - $hi}] [expr {$pnp_size - $lo}]] {
        paint_box viali [expr {$x + $x0}] [expr {$y + 1.9}] [expr {$x + $x1}] [expr {$y + 4.8}]
    }
}

# the pad reaches out over the base rings to the via2 arrays on both sides of the centre column
proc draw_emitter_pad {x y} {
    global emitter pad_reach pnp_size
    lassign $emitter e0 e1
    paint_box metal2 [expr {$x + $pad_reach}] [expr {$y + $e0}] [expr {$x + $pnp_size - $pad_reach}] [expr {$y + $e1}]
    paint_box via1 [expr {$x + $e0 + 0.3}] [expr {$y + $e0 + 0.3}] [expr {$x + $e1 - 0.3}] [expr {$y + $e1 - 0.3}]
}

# two via2 arrays, mirror images about the unit's centre
proc via2_sides {} {
    global via2_side pnp_size
    lassign $via2_side v0 v1
    return [list $v0 $v1 [expr {$pnp_size - $v1}] [expr {$pnp_size - $v0}]]
}

proc draw_via2 {x y} {
    global pnp_size via2_half_height
    set centre [expr {$pnp_size / 2.0}]
    foreach {v0 v1} [via2_sides] {
        paint_box via2 [expr {$x + $v0}] [expr {$y + $centre - $via2_half_height}] \
            [expr {$x + $v1}] [expr {$y + $centre + $via2_half_height}]
    }
}

# metal3 over a unit's via2 arrays, from local x0 to x1
proc draw_plate {x y x0 x1} {
    global pnp_size via2_half_height via2_enclosure
    set centre [expr {$pnp_size / 2.0}]
    set half [expr {$via2_half_height + $via2_enclosure}]
    paint_box metal3 [expr {$x + $x0}] [expr {$y + $centre - $half}] [expr {$x + $x1}] [expr {$y + $centre + $half}]
}

proc build {} {
    global root pnp_map pnp_pitch pnp_size pnp_ratio pnp_cell emitter
    global guard_gap guard_width column_width collector_ring via2_enclosure

    set units [antler::pnp::placement $pnp_map $pnp_pitch]
    set shape [antler::pnp::check $units $pnp_ratio]
    set rows [dict get $shape rows]
    set cols [dict get $shape cols]

    drc off
    snap internal
    load pnp_array -silent

    # units
    foreach unit $units {
        dict with unit {}
        box ${x}um ${y}um ${x}um ${y}um
        getcell $pnp_cell
        identify [string tolower $name]
    }

    # vss mesh, dummies shorted whole
    foreach unit $units {
        dict with unit {}
        draw_frame $x $y
        if {$role eq "dummy"} {
            paint_box metal1 [expr {$x + 1.2}] [expr {$y + 1.2}] \
                [expr {$x + $pnp_size - 1.2}] [expr {$y + $pnp_size - 1.2}]
        } else {
            draw_emitter_pad $x $y
        }
    }

    # emitter columns leave the array at both ends, each on metal3
    set width [expr {($cols - 1) * $pnp_pitch + $pnp_size}]
    set height [expr {($rows - 1) * $pnp_pitch + $pnp_size}]
    set outer [expr {$guard_gap + $guard_width}]
    set columns {}
    foreach unit $units {
        dict with unit {}
        if {$role eq "q1"} {
            dict set columns $col e1
        } elseif {$role eq "q2" && ![dict exists $columns $col]} {
            dict set columns $col e2
        }
    }
    set centre [expr {$pnp_size / 2.0}]
    set ports {}
    dict for {col net} $columns {
        set cx [expr {$col * $pnp_pitch + $centre}]
        set x0 [expr {$cx - $column_width / 2.0}]
        set x1 [expr {$cx + $column_width / 2.0}]
        paint_box metal3 $x0 [expr {-$outer}] $x1 [expr {$height + $outer}]
        if {![dict exists $ports $net]} {
            dict set ports $net [list $x0 $x1]
        }
    }

    # every unit's via2 arrays, on one plate across the unit under a column of its own net. A Q2 under
    # the e1 column has a plate on each side of it instead, each joined to its neighbour's in the row
    set slots {}
    foreach unit $units {
        dict set slots [dict get $unit row],[dict get $unit col] [dict get $unit role]
    }
    lassign [via2_sides] v0 v1 v2 v3
    set plate_x0 [expr {$v0 - $via2_enclosure}]
    set plate_x1 [expr {$v3 + $via2_enclosure}]
    set strapped {}
    foreach unit $units {
        dict with unit {}
        if {$role eq "dummy"} {
            continue
        }
        draw_via2 $x $y
        if {$role eq "q1" || [dict get $columns $col] eq "e2"} {
            draw_plate $x $y $plate_x0 $plate_x1
            continue
        }
        foreach side {-1 1} {
            set next [expr {$col + $side}]
            if {![dict exists $slots $row,$next] || [dict get $slots $row,$next] ne "q2"
                    || [dict get $columns $next] ne "e2"} {
                error "pnp layout: $name under the e1 column has no Q2 of an e2 column beside it"
            }
        }
        draw_plate $x $y [expr {$plate_x1 - $pnp_pitch}] [expr {$v1 + $via2_enclosure}]
        draw_plate $x $y [expr {$v2 - $via2_enclosure}] [expr {$plate_x0 + $pnp_pitch}]
        lappend strapped $row
    }

    # rows of Q2 joined on metal2, for the units under the e1 column
    lassign $emitter e0 e1
    foreach strap [lsort -unique -integer $strapped] {
        set span {}
        set reached 0
        foreach unit $units {
            dict with unit {}
            if {$row != $strap || $role ne "q2"} {
                continue
            }
            lappend span $x
            set strap_y $y
            if {[dict get $columns $col] eq "e2"} {
                set reached 1
            }
        }
        if {!$reached} {
            error "pnp layout: the Q2 units of row $strap have no e2 column to join"
        }
        set span [lsort -real $span]
        paint_box metal2 [expr {[lindex $span 0] + $e0}] [expr {$strap_y + $e0}] \
            [expr {[lindex $span end] + $e1}] [expr {$strap_y + $e1}]
    }

    # guard ring
    set lo [expr {-$outer}]
    set hi_x [expr {$width + $outer}]
    set hi_y [expr {$height + $outer}]
    set in [expr {-$guard_gap}]
    set in_x [expr {$width + $guard_gap}]
    set in_y [expr {$height + $guard_gap}]
    set sides [list \
        [list $lo $lo $hi_x $in] \
        [list $lo $in_y $hi_x $hi_y] \
        [list $lo $lo $in $hi_y] \
        [list $in_x $lo $hi_x $hi_y]]
    antler::magic::guard_ring $sides

    # frame joined to the ring across the whole of each side, so the emitter currents return in metal
    set frame [lindex $collector_ring 0]
    set frame_x [expr {$width - $frame}]
    set frame_y [expr {$height - $frame}]
    foreach bridge [list \
        [list $lo $lo $hi_x $frame] \
        [list $lo $frame_y $hi_x $hi_y] \
        [list $lo $lo $frame $hi_y] \
        [list $frame_x $lo $hi_x $hi_y]] {
        paint_box metal1 {*}$bridge
    }

    # ports
    set index 1
    foreach net {e1 e2} {
        lassign [dict get $ports $net] x0 x1
        label_port $net metal3 $index $x0 [expr {$height + $guard_gap}] $x1 [expr {$height + $outer}]
        incr index
    }

    # vss on the left side, where no emitter column passes over it
    label_port vss metal1 $index $lo [expr {$height / 2.0 - 1.0}] $in [expr {$height / 2.0 + 1.0}]

    return [antler::magic::finish $root pnp_array]
}

antler::magic::run pnp_array
