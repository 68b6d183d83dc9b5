namespace eval ::antler::pnp {
    variable roles {1 q1 2 q2 d dummy}
}

# map of slot letters, one text line a row, top row first
proc ::antler::pnp::parse_map {map} {
    variable roles
    set grid {}
    set width -1
    set row 0
    foreach line [split $map \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count == 0} {
            error "pnp map: row $row cannot be read: '$line'"
        }
        if {$width < 0} {
            set width $count
        } elseif {$count != $width} {
            error "pnp map: row $row has $count slots, row 0 has $width"
        }
        set cells {}
        set col 0
        foreach letter $line {
            if {![dict exists $roles $letter]} {
                error "pnp map: unknown slot '$letter' at row $row column $col"
            }
            lappend cells [dict get $roles $letter]
            incr col
        }
        lappend grid $cells
        incr row
    }
    if {[llength $grid] == 0} {
        error "pnp map: no rows"
    }
    return $grid
}

# units in map order, with slot and lower-left corner in um
proc ::antler::pnp::placement {map pitch} {
    if {![string is double -strict $pitch] || $pitch <= 0} {
        error "pnp placement: pitch '$pitch' is not a positive number"
    }
    set grid [parse_map $map]
    set rows [llength $grid]
    set counts {q1 0 q2 0 dummy 0}
    set units {}
    for {set row 0} {$row < $rows} {incr row} {
        set col 0
        foreach role [lindex $grid $row] {
            dict incr counts $role
            set index [dict get $counts $role]
            switch -- $role {
                q1 {set name Q1}
                q2 {set name Q2_$index}
                dummy {set name D$index}
            }
            set x [expr {$col * $pitch}]
            set y [expr {($rows - 1 - $row) * $pitch}]
            lappend units [dict create name $name role $role row $row col $col x $x y $y]
            incr col
        }
    }
    return $units
}

# one Q1 at the centroid of ratio Q2 units, dummies filling the outer ring
proc ::antler::pnp::check {units ratio} {
    set tolerance 1e-6
    if {[llength $units] == 0} {
        error "pnp placement: no units"
    }
    set slots {}
    set rows 0
    set cols 0
    set found {q1 {} q2 {} dummy {}}
    foreach unit $units {
        if {[catch {dict size $unit}]} {
            error "pnp placement: unit '$unit' cannot be read"
        }
        foreach key {name role row col x y} {
            if {![dict exists $unit $key]} {
                error "pnp placement: unit '$unit' has no $key"
            }
        }
        dict with unit {}
        foreach key {row col} {
            if {![string is integer -strict [set $key]] || [set $key] < 0} {
                error "pnp placement: $name has $key '[set $key]'"
            }
        }
        foreach key {x y} {
            if {![string is double -strict [set $key]]} {
                error "pnp placement: $name has $key '[set $key]'"
            }
        }
        if {![dict exists $found $role]} {
            error "pnp placement: $name has unknown role '$role'"
        }
        if {[dict exists $slots $row,$col]} {
            error "pnp placement: slot $row,$col holds [dict get $slots $row,$col] and $name"
        }
        dict set slots $row,$col $name
        dict lappend found $role $unit
        set rows [expr {max($rows, $row + 1)}]
        set cols [expr {max($cols, $col + 1)}]
    }

    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            if {![dict exists $slots $row,$col]} {
                error "pnp placement: slot $row,$col is empty"
            }
        }
    }

    if {[llength [dict get $found q1]] != 1} {
        error "pnp placement: [llength [dict get $found q1]] Q1 units, not 1"
    }
    if {[llength [dict get $found q2]] != $ratio} {
        error "pnp placement: [llength [dict get $found q2]] Q2 units, not $ratio"
    }

    set ring [expr {$rows > 2 && $cols > 2 ? 2 * ($rows + $cols) - 4 : $rows * $cols}]
    if {[llength [dict get $found dummy]] != $ring} {
        error "pnp placement: [llength [dict get $found dummy]] dummies, the ring has $ring slots"
    }
    foreach unit [dict get $found dummy] {
        dict with unit {}
        if {$row != 0 && $col != 0 && $row != $rows - 1 && $col != $cols - 1} {
            error "pnp placement: dummy $name at $row,$col is inside the ring"
        }
    }

    set q1 [lindex [dict get $found q1] 0]
    foreach key {x y} {
        set sum 0.0
        foreach unit [dict get $found q2] {
            set sum [expr {$sum + [dict get $unit $key]}]
        }
        set centroid [expr {$sum / $ratio}]
        set offset [expr {[dict get $q1 $key] - $centroid}]
        if {abs($offset) > $tolerance} {
            error [format "pnp placement: Q1 %s is %.6f um from the Q2 centroid" $key $offset]
        }
    }
    return [dict create rows $rows cols $cols units [llength $units]]
}

# schematic netlist of the array, one instance a unit
proc ::antler::pnp::netlist {units device source} {
    set lines [list "* pnp_array, generated by $source; do not edit" \
        ".subckt pnp_array e1 e2 vss"]
    foreach unit $units {
        set name [string tolower [dict get $unit name]]
        switch -- [dict get $unit role] {
            q1 {set emitter e1}
            q2 {set emitter e2}
            dummy {set emitter vss}
        }
        lappend lines "x$name vss vss $emitter $device"
    }
    lappend lines ".ends pnp_array"
    return "[join $lines \n]\n"
}

# delta VEB at equal emitter currents against (kT/q) ln(ratio)
proc ::antler::pnp::judge_dveb {measured temp_c ratio limit_pct} {
    foreach {name value} [list measured $measured temperature $temp_c ratio $ratio limit $limit_pct] {
        if {![string is double -strict $value]} {
            error "delta VEB check: $name '$value' is not a number"
        }
    }
    if {$ratio <= 1} {
        error "delta VEB check: ratio $ratio is not above 1"
    }
    set k_over_q 8.617333262e-5
    set hand [expr {$k_over_q * ($temp_c + 273.15) * log($ratio)}]
    set error_pct [expr {100.0 * ($measured - $hand) / $hand}]
    return [dict create measured $measured hand $hand error_pct $error_pct \
        limit_pct $limit_pct pass [expr {abs($error_pct) <= $limit_pct}]]
}

# units as drawn in a saved .mag, with roles from their instance names
proc ::antler::pnp::read_mag {path cell pitch} {
    if {![file readable $path]} {
        error "pnp layout: $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {![regexp {^magscale (\d+) (\d+)$} [lsearch -inline -regexp $lines {^magscale }] -> num den]} {
        error "pnp layout: $path has no magscale line"
    }

    # sky130A has a lambda of 10 nm
    set unit_um [expr {0.01 * $num / $den}]

    set found {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![regexp "^use $cell\\s+(\\S+)" $line -> name]} {
            continue
        }
        set transform [lsearch -inline -regexp [lrange $lines $i+1 $i+3] {^transform }]
        if {![regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $transform -> a b c d e f]} {
            error "pnp layout: $name has no transform that can be read"
        }
        if {$a != 1 || $b != 0 || $d != 0 || $e != 1} {
            error "pnp layout: $name is turned or mirrored"
        }
        if {[regexp {^q1$} $name]} {
            set role q1
        } elseif {[regexp {^q2_\d+$} $name]} {
            set role q2
        } elseif {[regexp {^d\d+$} $name]} {
            set role dummy
        } else {
            error "pnp layout: unit $name has no role"
        }
        set x [expr {$c * $unit_um}]
        set y [expr {$f * $unit_um}]
        foreach key {x y} {
            set steps [expr {[set $key] / $pitch}]
            if {abs($steps - round($steps)) > 1e-6} {
                error [format "pnp layout: %s has %s = %.3f um, off the %s um pitch" $name $key [set $key] $pitch]
            }
        }
        lappend found [list $name $role [expr {round($x / $pitch)}] [expr {round($y / $pitch)}] $x $y]
    }
    if {[llength $found] == 0} {
        error "pnp layout: $path holds no $cell"
    }

    set top 0
    foreach unit $found {
        set top [expr {max($top, [lindex $unit 3])}]
    }
    set units {}
    foreach unit $found {
        lassign $unit name role col step x y
        lappend units [dict create name $name role $role row [expr {$top - $step}] col $col x $x y $y]
    }
    return $units
}
