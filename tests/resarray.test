package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler
source [file join $root design res_array.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set sizes {r1_segments {2 10.0} r2_segments {4 10.0 1 4.0}}
set limit 0.05

# a small row: R1 in the centre, R2b the mirror of R2a, and both R2 centred
set small {d a1 b2 b4 a5 a3 r1 r2 b3 b5 a4 a2 b1 d}
proc slots {order} {
    global sizes
    antler::resarray::segments $order 3.0 $sizes
}
proc names {slots} {
    lmap segment $slots {dict get $segment name}
}

# segments
test segments-lengths {each segment takes its length from its place in the chain} -body {
    lmap segment [slots $small] {dict get $segment length}
} -result {10.0 10.0 10.0 10.0 4.0 10.0 10.0 10.0 10.0 4.0 10.0 10.0 10.0 10.0}

test segments-garbled {a token that names no segment fails} -body {
    slots {d a1 x2 d}
} -returnCodes error -result {resistor array: slot 2 holds 'x2', which names no segment}

test segments-twice {a segment in two slots fails} -body {
    slots {d a1 a1 d}
} -returnCodes error -result {resistor array: a1 is in slots 1 and 2}

test segments-past-chain {a segment past the sized count fails} -body {
    slots {d a6 d}
} -returnCodes error -result {resistor array: a6 is past the 5 segments of r2a}

test segments-missing {a sized segment without a slot fails} -body {
    slots {d a1 b2 b4 a3 r1 r2 b3 b5 a4 a2 b1 d}
} -returnCodes error -result {resistor array: a5 of r2a has no slot}

test segments-garbled-sizes {a sizes list that is not count and length pairs fails} -body {
    antler::resarray::segments $small 3.0 {r1_segments {2 10.0 1} r2_segments {4 10.0}}
} -returnCodes error -result {resistor array: segments '2 10.0 1' are not count and length pairs}

# check
test check-small {the small row passes with R1 on the centre} -body {
    set offsets [antler::resarray::check [slots $small] $limit]
    list [llength $offsets] [dict get $offsets r1]
} -result {6 0.0}

test check-end {a row that does not end in a dummy fails} -body {
    antler::resarray::check [slots {d a1 b2 b4 a5 a3 r1 r2 b3 b5 a4 a2 b1}] $limit
} -returnCodes error -result {resistor array: slot 12 at the end of the row is b1, not a dummy}

test check-mirror {R2b that does not mirror R2a fails} -body {
    antler::resarray::check [slots {d a1 b2 b4 a5 a3 r1 r2 b5 b3 a4 a2 b1 d}] $limit
} -returnCodes error -result {resistor array: b5 is in slot 8, not in slot 9 that mirrors a5}

test check-centroid {R2a off the centre fails, in both directions} -body {
    list [catch {antler::resarray::check [slots {d a1 b2 b5 a4 a3 r1 r2 b3 b4 a5 a2 b1 d}] $limit} left] $left \
        [catch {antler::resarray::check [slots {d b1 a2 a5 b4 b3 r1 r2 a3 a4 b5 b2 a1 d}] $limit} right] $right
} -result {1 {resistor array: the centroid of r2a is -2.4545 um from the row's centre, over 0.05 um} 1 {resistor array: the centroid of r2a is 2.4545 um from the row's centre, over 0.05 um}}

test check-committed {the committed order passes for the committed sizes} -body {
    set committed [antler::design::load [file join $root design bandgap.sizes.tcl]]
    set offsets [antler::resarray::check [antler::resarray::segments $res_order $res_pitch $committed] \
        $res_centroid_limit]
    expr {abs([dict get $offsets r2a]) <= 0.05 && abs([dict get $offsets r2a] + [dict get $offsets r2b]) < 1e-9}
} -result 1

test check-limit {the committed order fails with its limit just under R2a's offset, and passes just over} -body {
    set committed [antler::design::load [file join $root design bandgap.sizes.tcl]]
    set slots [antler::resarray::segments $res_order $res_pitch $committed]
    set offset [dict get [antler::resarray::check $slots $res_centroid_limit] r2a]
    list [expr {abs($offset) > 0}] \
        [catch {antler::resarray::check $slots [expr {abs($offset) * 0.999}]} message] \
        [string match "resistor array: the centroid of r2a is *" $message] \
        [catch {antler::resarray::check $slots [expr {abs($offset) * 1.001}]}]
} -result {1 1 1 0}

# heads
test heads-chain {R2a runs from vref on top to va, its inner nodes named by the segments they join} -body {
    set heads [antler::resarray::heads [slots $small]]
    list [dict get $heads a1] [dict get $heads a2] [dict get $heads a3] [dict get $heads a5]
} -result {{vref a_1_2} {a_2_3 a_1_2} {a_2_3 a_3_4} {a_4_5 va}}

test heads-r1 {R1 starts on the side where R2b ends, so vb joins heads of one channel} -body {
    set heads [antler::resarray::heads [slots $small]]
    list [dict get $heads b5] [dict get $heads r1] [dict get $heads r2] [dict get $heads d0]
} -result {{b_4_5 vb} {r_1_2 vb} {r_1_2 ve2} {vss vss}}

test heads-even {with an even count R2 ends on top, and R1 starts there} -body {
    set heads [antler::resarray::heads [antler::resarray::segments {d a1 b2 r1 r2 a2 b1 d} 3.0 \
        {r1_segments {2 10.0} r2_segments {2 10.0}}]]
    list [dict get $heads b2] [dict get $heads r1]
} -result {{vb b_1_2} {vb r_1_2}}
# tracks
test tracks-mirror {R2b's nets take the tracks of their R2a mirrors, and nets that overlap take different tracks} -body {
    set committed [antler::design::load [file join $root design bandgap.sizes.tcl]]
    set slots [antler::resarray::segments $res_order $res_pitch $committed]
    set tracks [antler::resarray::tracks $slots [antler::resarray::heads $slots] 1.0 2.0 1.0]
    set span [expr {[dict get [lindex $slots end] x] + [dict get [lindex $slots 0] x]}]
    set a [dict get $tracks a_1_2]
    set b [dict get $tracks b_1_2]
    set mirror [expr {abs([dict get $a x0] + [dict get $b x1] - $span) < 1e-9}]
    set overlaps 0
    dict for {net track} $tracks {
        dict for {other taken} $tracks {
            if {$net ne $other && [dict get $track channel] eq [dict get $taken channel]
                    && [dict get $track track] == [dict get $taken track]
                    && [dict get $track x0] < [dict get $taken x1] + 1.0 && [dict get $track x1] > [dict get $taken x0] - 1.0} {
                incr overlaps
            }
        }
    }
    list [expr {[dict get $a track] == [dict get $b track]}] $mirror [dict get $tracks vref channel] $overlaps
} -result {1 1 top 0}

test tracks-crossing {a mirrored pair that crosses the centre takes two tracks} -body {
    set slots [slots $small]
    set tracks [antler::resarray::tracks $slots [antler::resarray::heads $slots] 1.0 2.0 1.0]
    expr {[dict get $tracks a_1_2 track] != [dict get $tracks b_1_2 track]}
} -result 1

test tracks-short-net {a net of one head spans the port length} -body {
    set slots [slots $small]
    set va [dict get [antler::resarray::tracks $slots [antler::resarray::heads $slots] 1.0 2.0 1.0] va]
    expr {[dict get $va x1] - [dict get $va x0]}
} -result 2.0

test tracks-both-sides {a net with heads on both sides of the row fails} -body {
    set slots {{name d0 x 0.0} {name a1 x 3.0} {name d2 x 6.0}}
    antler::resarray::tracks $slots {d0 {vss vss} a1 {vref vref} d2 {vss vss}} 1.0 2.0 1.0
} -returnCodes error -result {resistor array: net vref has heads on both sides of the row}

test netlist-ports {the netlist's ports are the resistors' ends and vss, and each segment's heads its nodes} -body {
    set lines [split [antler::resarray::netlist [slots $small] sky130_fd_pr__res_xhigh_po_2p85 test] \n]
    list [lindex $lines 1] [lsearch -inline $lines "xr_a2 *"] [lindex $lines end-1]
} -result {{.subckt res_array vref va vb ve2 vss} {xr_a2 a_2_3 a_1_2 vss sky130_fd_pr__res_xhigh_po_2p85 l=10.0} {.ends res_array}}

# netlist, read on its own: each res_xhigh_po line as {end end width length}, the dummies left out
proc netlist_segments {path} {
    set segments {}
    foreach line [split [antler::char::read_text $path] \n] {
        if {[regexp {^xr_\w+ (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po_(\d+)p(\d+) l=(\S+)$} $line -> a b whole part length]
                && $a ne "vss"} {
            lappend segments [list $a $b $whole.$part $length]
        }
    }
    return $segments
}

# every path of segments from one node to another that passes no node twice
proc walks {segments from to {seen {}}} {
    if {$from eq $to} {
        return [list {}]
    }
    set found {}
    foreach segment $segments {
        lassign $segment a b
        if {$a eq $from} {
            set next $b
        } elseif {$b eq $from} {
            set next $a
        } else {
            continue
        }
        if {$next in $seen} {
            continue
        }
        foreach rest [walks $segments $next $to [concat $seen [list $from]]] {
            lappend found [concat [list $segment] $rest]
        }
    }
    return $found
}

proc total_length {segments} {
    set sum 0.0
    foreach segment $segments {
        set sum [expr {$sum + [lindex $segment 3]}]
    }
    return $sum
}

test netlist-committed {the committed netlist's resistors, walked from vref to va, vref to vb and vb to ve2, match the sizes} -body {
    set committed [antler::design::load [file join $root design bandgap.sizes.tcl]]
    set segments [netlist_segments [file join $root cells res_array.spice]]
    set found {}
    foreach {from to key} {vref va r2_segments vref vb r2_segments vb ve2 r1_segments} {
        set paths [walks $segments $from $to]
        set path [lindex $paths 0]
        set count 0
        set length 0.0
        foreach {n l} [dict get $committed $key] {
            incr count $n
            set length [expr {$length + $n * $l}]
        }
        lappend found [llength $paths] [expr {[llength $path] == $count}] [near [total_length $path] $length 1e-9] \
            [lsort -unique [lmap segment $path {lindex $segment 2}]]
    }
    set found
} -result {1 1 1 2.85 1 1 1 2.85 1 1 1 2.85}

# ratio_drawn takes each segment's foot at its own node voltage, so the characterised sheet moves by its change
# per volt at each foot. the nodes follow from ve2, the eight-unit VEB at 27 C, and the committed branch current
test netlist-committed-ratio {R2/R1 of the committed netlist, heads included, from the characterisation at tt is ratio_drawn} -body {
    set committed [antler::design::load [file join $root design bandgap.sizes.tcl]]
    set segments [netlist_segments [file join $root cells res_array.spice]]
    set res [antler::design::load [file join $root build char tt res.tcl] {level fit}]
    set pnp [antler::design::load [file join $root build char tt pnp.tcl] {samples}]
    set fit [dict get $res fit [dict get $committed res_width]]
    set sheet [lindex [dict get $fit slope] 0]
    set heads [lindex [dict get $fit intercept] 0]
    set per_volt [dict get $fit voltage]
    set level [dict get $res level]
    set current [dict get $committed branch_current]

    foreach sample [dict get $pnp samples 8] {
        lassign $sample celsius amps veb
        if {abs($amps / [dict get $pnp current] - 1) < 1e-9} {
            dict set veb8 [expr {round($celsius)}] $veb
        }
    }
    set ve2 [expr {[dict get $veb8 25] + 0.4 * ([dict get $veb8 30] - [dict get $veb8 25])}]

    set r1 [lindex [walks $segments vb ve2] 0]
    set r2 [lindex [walks $segments vref vb] 0]
    set vb [expr {$ve2 + $current * ($sheet * [total_length $r1] + $heads * [llength $r1])}]
    set vref [expr {$vb + $current * ($sheet * [total_length $r2] + $heads * [llength $r2])}]
    set ohms {}
    foreach path [list $r1 $r2] top [list $vb $vref] {
        set node $top
        set sum 0.0
        foreach segment $path {
            set length [lindex $segment 3]
            set node [expr {$node - $current * ($sheet * $length + $heads)}]
            set sum [expr {$sum + $sheet * (1.0 + $per_volt * ($node - $level)) * $length + $heads}]
        }
        lappend ohms $sum
    }
    set ratio [expr {[lindex $ohms 1] / [lindex $ohms 0]}]
    expr {abs($ratio - [dict get $committed ratio_drawn]) <= 1e-4 ? "ok" : $ratio}
} -result ok

test device-name {the kit's device name carries the width} -body {
    list [antler::resarray::device 2.85] [antler::resarray::device 0.35]
} -result {sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_0p35}

# judge
set predicted {r1 21500.0 r2 202750.0 ratio 9.43023 segment 10750.0}
proc verdicts {measured} {
    global predicted
    lmap result [antler::resarray::judge $measured $predicted 2 0.1 1.0] {dict get $result pass}
}

test judge-pass {resistances at their predictions pass every check} -body {
    verdicts {r2a 202750.0 r2b 202750.0 r1 21500.0}
} -result {1 1 1 1 1 1}

test judge-ratio-just-past {a ratio 0.101% off fails, and 0.099% passes, in both senses} -body {
    list [verdicts {r2a 202954.75 r2b 202750.0 r1 21500.0}] [verdicts {r2a 202750.0 r2b 202545.0 r1 21500.0}] \
        [verdicts {r2a 202950.0 r2b 202550.0 r1 21500.0}]
} -result {{1 1 1 0 1 1} {1 1 1 1 0 1} {1 1 1 1 1 1}}

test judge-resistance-just-past {each resistance 1.01% off fails, and 0.99% passes} -body {
    list [lindex [verdicts {r2a 204800.0 r2b 204800.0 r1 21717.0}] 0] \
        [lindex [verdicts {r2a 204760.0 r2b 204760.0 r1 21717.0}] 0] \
        [lindex [verdicts {r2a 200700.0 r2b 200700.0 r1 21283.0}] 2] \
        [lindex [verdicts {r2a 200750.0 r2b 200750.0 r1 21290.0}] 2]
} -result {0 1 0 1}

test judge-segment {half of R1 is the segment, so R1 at twice its value fails the hand check} -body {
    lindex [verdicts {r2a 405500.0 r2b 405500.0 r1 43000.0}] 5
} -result 0

test judge-missing {a missing figure fails} -body {
    antler::resarray::judge {r2a 202750.0 r1 21500.0} $predicted 2 0.1 1.0
} -returnCodes error -result {resistor array: no measured r2b}

test judge-garbled {a garbled or negative figure fails} -body {
    list [catch {antler::resarray::judge {r2a 2027x0 r2b 202750.0 r1 21500.0} $predicted 2 0.1 1.0} garbled] $garbled \
        [catch {antler::resarray::judge {r2a 202750.0 r2b 202750.0 r1 -21500.0} $predicted 2 0.1 1.0} negative] $negative
} -result {1 {resistor array: measured r2a '2027x0' is not a positive number} 1 {resistor array: measured r1 '-21500.0' is not a positive number}}

cleanupTests
