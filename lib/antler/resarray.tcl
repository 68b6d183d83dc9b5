namespace eval ::antler::resarray {
    variable resistors {a r2a b r2b r r1}
}

# segment lengths in order from the first node, from a sizes pair list {count length ...}
proc ::antler::resarray::lengths {segments} {
    if {[catch {llength $segments} count] || $count == 0 || $count % 2} {
        error "resistor array: segments '$segments' are not count and length pairs"
    }
    set lengths {}
    foreach {count length} $segments {
        if {![string is integer -strict $count] || $count < 1} {
            error "resistor array: count '$count' is not a positive integer"
        }
        if {![string is double -strict $length] || $length <= 0} {
            error "resistor array: length '$length' is not a positive number"
        }
        lappend lengths {*}[lrepeat $count $length]
    }
    return $lengths
}

# slots of the order, left to right, each with its resistor, place in the chain and length
proc ::antler::resarray::segments {order pitch sizes} {
    variable resistors
    if {![string is double -strict $pitch] || $pitch <= 0} {
        error "resistor array: pitch '$pitch' is not a positive number"
    }
    set chains [dict create \
        a [lengths [dict get $sizes r2_segments]] \
        b [lengths [dict get $sizes r2_segments]] \
        r [lengths [dict get $sizes r1_segments]]]
    set dummy [lindex [dict get $chains a] 0]
    set seen {}
    set slots {}
    set slot 0
    foreach token $order {
        if {$token eq "d"} {
            lappend slots [dict create name d$slot resistor dummy index 0 slot $slot \
                x [expr {$slot * $pitch}] length $dummy]
            incr slot
            continue
        }
        if {![regexp {^([abr])([1-9][0-9]*)$} $token -> letter index]} {
            error "resistor array: slot $slot holds '$token', which names no segment"
        }
        if {[dict exists $seen $token]} {
            error "resistor array: $token is in slots [dict get $seen $token] and $slot"
        }
        set chain [dict get $chains $letter]
        if {$index > [llength $chain]} {
            error "resistor array: $token is past the [llength $chain] segments of [dict get $resistors $letter]"
        }
        dict set seen $token $slot
        lappend slots [dict create name $token resistor [dict get $resistors $letter] index $index slot $slot \
            x [expr {$slot * $pitch}] length [lindex $chain $index-1]]
        incr slot
    }
    dict for {letter chain} $chains {
        for {set index 1} {$index <= [llength $chain]} {incr index} {
            if {![dict exists $seen $letter$index]} {
                error "resistor array: $letter$index of [dict get $resistors $letter] has no slot"
            }
        }
    }
    return $slots
}

# length-weighted centre of some segments, in um
proc ::antler::resarray::centroid {slots} {
    set sum 0.0
    set weight 0.0
    foreach segment $slots {
        set sum [expr {$sum + [dict get $segment length] * [dict get $segment x]}]
        set weight [expr {$weight + [dict get $segment length]}]
    }
    if {$weight == 0} {
        error "resistor array: no segments to take a centroid of"
    }
    return [expr {$sum / $weight}]
}

proc ::antler::resarray::pick {slots resistor} {
    set picked {}
    foreach segment $slots {
        if {[dict get $segment resistor] eq $resistor} {
            lappend picked $segment
        }
    }
    return $picked
}

# dummies at both ends, R2b the mirror of R2a, and every centroid on the row's centre
proc ::antler::resarray::check {slots limit} {
    set count [llength $slots]
    if {$count < 3} {
        error "resistor array: $count slots"
    }
    foreach end [list 0 [expr {$count - 1}]] {
        if {[dict get [lindex $slots $end] resistor] ne "dummy"} {
            error "resistor array: slot $end at the end of the row is [dict get [lindex $slots $end] name], not a dummy"
        }
    }
    set names {}
    foreach segment $slots {
        dict set names [dict get $segment name] [dict get $segment slot]
    }
    foreach segment [pick $slots r2a] {
        set index [dict get $segment index]
        set mirror [expr {$count - 1 - [dict get $segment slot]}]
        if {[dict get $names b$index] != $mirror} {
            error "resistor array: b$index is in slot [dict get $names b$index], not in slot $mirror that mirrors a$index"
        }
    }

    set centre [expr {([dict get [lindex $slots 0] x] + [dict get [lindex $slots end] x]) / 2.0}]
    set offsets {}
    foreach resistor {r1 r2a r2b} {
        set offset [expr {[centroid [pick $slots $resistor]] - $centre}]
        if {abs($offset) > $limit} {
            error [format "resistor array: the centroid of %s is %.4f um from the row's centre, over %s um" \
                $resistor $offset $limit]
        }
        dict set offsets $resistor $offset
    }
    return $offsets
}

# the nets of each segment's two heads, top and bottom: R2a and R2b start at vref on top,
# and R1 starts on the side where R2b ends, so that vb joins heads of one channel
proc ::antler::resarray::heads {slots} {
    set ends {r2a {vref va} r2b {vref vb} r1 {vb ve2}}
    set counts {}
    foreach resistor {r2a r2b r1} {
        dict set counts $resistor [llength [pick $slots $resistor]]
    }
    set r1_top [expr {[dict get $counts r2b] % 2 == 0}]
    set heads {}
    foreach segment $slots {
        dict with segment {}
        if {$resistor eq "dummy"} {
            dict set heads $name {vss vss}
            continue
        }
        lassign [dict get $ends $resistor] start end
        set last [dict get $counts $resistor]
        set prefix [string index $name 0]
        set from [expr {$index == 1 ? $start : "${prefix}_[expr {$index - 1}]_$index"}]
        set to [expr {$index == $last ? $end : "${prefix}_${index}_[expr {$index + 1}]"}]
        set from_top [expr {$resistor eq "r1" ? $r1_top : 1}]
        if {$index % 2 == 0} {
            set from_top [expr {!$from_top}]
        }
        dict set heads $name [expr {$from_top ? [list $from $to] : [list $to $from]}]
    }
    return $heads
}

# the kit's device of one res_xhigh_po width, which Magic extracts with l only
proc ::antler::resarray::device {width} {
    if {![string is double -strict $width]} {
        error "resistor array: width '$width' is not a number"
    }
    return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $width]]
}

# schematic netlist of the array, one instance a segment, with the substrate on vss
proc ::antler::resarray::netlist {slots device source} {
    set heads [heads $slots]
    set lines [list "* res_array, generated by $source; do not edit" \
        ".subckt res_array vref va vb ve2 vss"]
    foreach segment $slots {
        set name [dict get $segment name]
        lassign [dict get $heads $name] top bottom
        lappend lines "xr_$name $top $bottom vss $device l=[dict get $segment length]"
    }
    lappend lines ".ends res_array"
    return "[join $lines \n]\n"
}

# a track for each net in the channel of its heads, R2b's nets on the tracks of their R2a mirrors.
# Each net spans its heads plus half a stub, at least length long, and keeps gap from its neighbours
proc ::antler::resarray::tracks {slots heads stub length gap} {
    set spans {}
    set places {}
    foreach segment $slots {
        set x [dict get $segment x]
        foreach channel {top bottom} net [dict get $heads [dict get $segment name]] {
            if {$net eq "vss"} {
                continue
            }
            if {[dict exists $spans $net] && [dict get $spans $net channel] ne $channel} {
                error "resistor array: net $net has heads on both sides of the row"
            }
            dict set spans $net channel $channel
            dict lappend places $net $x
        }
    }
    dict for {net span} $spans {
        set xs [lsort -real [dict get $places $net]]
        dict set spans $net xs $xs
        set x0 [expr {[lindex $xs 0] - $stub / 2.0}]
        set x1 [expr {[lindex $xs end] + $stub / 2.0}]
        set short [expr {$length - ($x1 - $x0)}]
        if {$short > 0} {
            set x0 [expr {$x0 - $short / 2.0}]
            set x1 [expr {$x1 + $short / 2.0}]
        }
        dict set spans $net x0 $x0
        dict set spans $net x1 $x1
    }

    # mirrored pairs first, so that the tracks stay symmetric, then the nets of R1.
    # A pair that crosses the centre cannot share a track and takes two
    set units {}
    set rest {}
    dict for {net span} $spans {
        if {[regexp {^a(_.*)$} $net -> tail] && [dict exists $spans b$tail]} {
            set pair [list $net b$tail]
        } elseif {$net eq "va" && [dict exists $spans vb]} {
            set pair {va vb}
        } elseif {[regexp {^b(_.*)$} $net] || $net eq "vb"} {
            continue
        } elseif {$net eq "vref"} {
            lappend units [list [dict get $span x0] $net]
            continue
        } else {
            lappend rest [list [dict get $span x0] $net]
            continue
        }
        lassign $pair first second
        if {[dict get $spans $first x0] < [dict get $spans $second x1] + $gap
                && [dict get $spans $first x1] > [dict get $spans $second x0] - $gap} {
            lappend units [list [dict get $spans $first x0] $first] [list [dict get $spans $second x0] $second]
        } else {
            lappend units [list [dict get $span x0] {*}$pair]
        }
    }
    set occupied {}
    set placed {}
    foreach unit [concat [lsort -real -index 0 $units] [lsort -real -index 0 $rest]] {
        set nets [lrange $unit 1 end]
        set channel [dict get $spans [lindex $nets 0] channel]
        for {set track 0} {1} {incr track} {
            set free 1
            foreach net $nets {
                set x0 [dict get $spans $net x0]
                set x1 [dict get $spans $net x1]
                if {[dict exists $occupied $channel,$track]} {
                    foreach taken [dict get $occupied $channel,$track] {
                        lassign $taken a0 a1
                        if {$x0 < $a1 + $gap && $x1 > $a0 - $gap} {
                            set free 0
                        }
                    }
                }
            }
            if {$free} {
                break
            }
        }
        foreach net $nets {
            dict lappend occupied $channel,$track [list [dict get $spans $net x0] [dict get $spans $net x1]]
            dict set placed $net [dict create channel $channel track $track \
                x0 [dict get $spans $net x0] x1 [dict get $spans $net x1] xs [dict get $spans $net xs]]
        }
    }
    return $placed
}

# the drawn resistances against the sizing, and one segment against the card:
# measured holds r2a r2b r1, predicted holds r1 r2 ratio segment, segments the count of R1's
proc ::antler::resarray::judge {measured predicted segments ratio_pct resistance_pct} {
    foreach name {r2a r2b r1} {
        if {![dict exists $measured $name]} {
            error "resistor array: no measured $name"
        }
        if {![string is double -strict [dict get $measured $name]] || [dict get $measured $name] <= 0} {
            error "resistor array: measured $name '[dict get $measured $name]' is not a positive number"
        }
    }
    dict with measured {}
    set results {}
    lappend results [::antler::checks::compare "R2a against the sizing" $r2a [dict get $predicted r2] $resistance_pct ohm]
    lappend results [::antler::checks::compare "R2b against the sizing" $r2b [dict get $predicted r2] $resistance_pct ohm]
    lappend results [::antler::checks::compare "R1 against the sizing" $r1 [dict get $predicted r1] $resistance_pct ohm]
    lappend results [::antler::checks::compare "R2a / R1 against the target ratio" [expr {$r2a / $r1}] \
        [dict get $predicted ratio] $ratio_pct ""]
    lappend results [::antler::checks::compare "R2b / R1 against the target ratio" [expr {$r2b / $r1}] \
        [dict get $predicted ratio] $ratio_pct ""]
    lappend results [::antler::checks::compare "one segment of R1 against the card" [expr {$r1 / $segments}] \
        [dict get $predicted segment] $resistance_pct ohm]
    return $results
}

# the bench on an extracted array at tt and 27 C, biased as the core with an ideal amplifier
proc ::antler::resarray::run_ratio {root netlist} {
    set design [::antler::design::load [file join $root design bandgap.tcl]]
    set sizes [::antler::design::load [file join $root design bandgap.sizes.tcl] \
        {res_width r1_segments r2_segments ratio_target}]
    if {![file readable $netlist]} {
        error "netlist $netlist cannot be read"
    }
    set data [::antler::char::load [file join $root build char] tt]
    set width [dict get $sizes res_width]
    set plan [dict create width $width r1 [dict get $sizes r1_segments] r2 [dict get $sizes r2_segments]]
    set celsius 27.0
    set core [::antler::bandgap::core $design $data tt $plan $celsius 0]
    dict with core {}
    set r2 $r2b

    set lengths [lengths [dict get $sizes r1_segments]]
    if {[llength [lsort -unique $lengths]] != 1} {
        error "resistor array: R1 has segments of more than one length, $lengths"
    }
    lassign [::antler::checks::hand_resistor $design $width] slope intercept
    set segment [expr {$slope * [lindex $lengths 0] + $intercept}]

    set deck [::antler::spice::fill [::antler::char::read_text [file join $root benches res_ratio.sp]] \
        [dict create models [::antler::spice::models [dict get $design kit]] netlist [file normalize $netlist] \
        temp [format %g $celsius] vref [format %.6f $vref] va [format %.6f $va] vb [format %.6f $vb] \
        ve2 [format %.6f $ve2]]]
    set folder [file join $root build run ratio_[file rootname [file tail $netlist]]]
    set measured [::antler::spice::run $folder $deck {r2a r2b r1}]
    set predicted [dict create r1 $r1 r2 $r2 ratio [dict get $sizes ratio_target] segment $segment]
    set pct [expr {100.0 * [dict get $design ratio_tolerance]}]
    return [dict create bias [dict create vref $vref va $va ve2 $ve2] \
        results [judge $measured $predicted [llength $lengths] $pct [dict get $design ratio_resistance_pct]]]
}
