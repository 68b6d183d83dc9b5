package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib antler pnp.tcl]

set map {
    d d d d d
    d 2 2 2 d
    d 2 1 2 d
    d 2 2 2 d
    d d d d d
}

proc unit_named {units name} {
    foreach unit $units {
        if {[dict get $unit name] eq $name} {
            return $unit
        }
    }
    error "no unit $name"
}

proc replace_unit {units name key value} {
    set result {}
    foreach unit $units {
        if {[dict get $unit name] eq $name} {
            dict set unit $key $value
        }
        lappend result $unit
    }
    return $result
}

# placement of the design's map
test placement-counts {25 units: one Q1, eight Q2, sixteen dummies} -body {
    set units [antler::pnp::placement $map 6.44]
    set roles {}
    foreach unit $units {
        dict incr roles [dict get $unit role]
    }
    list [llength $units] [dict get $roles q1] [dict get $roles q2] [dict get $roles dummy]
} -result {25 1 8 16}

test placement-q1-centre {Q1 sits in the centre slot} -body {
    set q1 [unit_named [antler::pnp::placement $map 6.44] Q1]
    list [dict get $q1 row] [dict get $q1 col] [dict get $q1 x] [dict get $q1 y]
} -result {2 2 12.88 12.88}

test placement-top-row-high {row 0 is drawn at the top} -body {
    set units [antler::pnp::placement $map 6.44]
    dict get [lindex $units 0] y
} -result 25.76

test check-design {the design's map passes} -body {
    antler::pnp::check [antler::pnp::placement $map 6.44] 8
} -result {rows 5 cols 5 units 25}

test check-reversed {the same units in reverse order give the same shape} -body {
    antler::pnp::check [lreverse [antler::pnp::placement $map 6.44]] 8
} -result {rows 5 cols 5 units 25}

test check-dummy-ring {dummies fill the ring and nothing else} -body {
    set inner 0
    foreach unit [antler::pnp::placement $map 6.44] {
        dict with unit {}
        set edge [expr {$row == 0 || $col == 0 || $row == 4 || $col == 4}]
        if {$edge != ($role eq "dummy")} {
            incr inner
        }
    }
    set inner
} -result 0

# garbled and missing maps
test map-empty {a missing map fails} -body {
    antler::pnp::placement "" 6.44
} -returnCodes error -result {pnp map: no rows}

test map-unknown-letter {a garbled slot fails} -body {
    antler::pnp::placement [string map {"2 1 2" "2 x 2"} $map] 6.44
} -returnCodes error -result {pnp map: unknown slot 'x' at row 2 column 2}

test map-ragged {a short row fails} -body {
    antler::pnp::placement "d d d\nd 1 d\nd d" 6.44
} -returnCodes error -result {pnp map: row 2 has 2 slots, row 0 has 3}

test map-unbalanced-brace {an unreadable row fails} -body {
    antler::pnp::placement "d d \{" 6.44
} -returnCodes error -match glob -result {pnp map: row 0 cannot be read*}

test pitch-garbled {a pitch that is no number fails} -body {
    antler::pnp::placement $map 6.44um
} -returnCodes error -result {pnp placement: pitch '6.44um' is not a positive number}

test pitch-zero {a zero pitch fails} -body {
    antler::pnp::placement $map 0
} -returnCodes error -result {pnp placement: pitch '0' is not a positive number}

# bad placements
test check-no-units {an empty placement fails} -body {
    antler::pnp::check {} 8
} -returnCodes error -result {pnp placement: no units}

test check-two-in-slot {two units in one slot fail} -body {
    set units [antler::pnp::placement $map 6.44]
    set units [replace_unit $units D1 col 1]
    antler::pnp::check $units 8
} -returnCodes error -result {pnp placement: slot 0,1 holds D1 and D2}

test check-empty-slot {a slot left empty fails} -body {
    set units [antler::pnp::placement $map 6.44]
    antler::pnp::check [lrange $units 1 end] 8
} -returnCodes error -result {pnp placement: slot 0,0 is empty}

test check-missing-key {a unit with no role fails} -body {
    set units [antler::pnp::placement $map 6.44]
    set first [dict remove [lindex $units 0] role]
    antler::pnp::check [lreplace $units 0 0 $first] 8
} -returnCodes error -match glob -result {pnp placement: unit * has no role}

test check-garbled-x {a unit with a garbled x fails} -body {
    antler::pnp::check [replace_unit [antler::pnp::placement $map 6.44] Q1 x 12,88] 8
} -returnCodes error -result {pnp placement: Q1 has x '12,88'}

test check-garbled-unit {a unit that is no dictionary fails} -body {
    antler::pnp::check [list {name Q1 role}] 8
} -returnCodes error -match glob -result {pnp placement: unit * cannot be read}

test check-seven-q2 {a 1:7 array fails} -body {
    set units [antler::pnp::placement [string map {"d 2 2 2 d" "d 2 d 2 d"} $map] 6.44]
    antler::pnp::check $units 8
} -returnCodes error -result {pnp placement: 6 Q2 units, not 8}

test check-dummy-inside {a dummy in the core fails} -body {
    set units [antler::pnp::placement [string map {"2 1 2" "d 1 2"} $map] 6.44]
    antler::pnp::check $units 7
} -returnCodes error -result {pnp placement: 17 dummies, the ring has 16 slots}

test check-ring-not-dummy {a core unit on the ring fails} -body {
    set grid "d d d d d\nd 2 2 2 d\nd 2 1 2 2\nd 2 2 2 d\nd d d d d"
    antler::pnp::check [antler::pnp::placement $grid 6.44] 9
} -returnCodes error -result {pnp placement: 15 dummies, the ring has 16 slots}

test check-two-q1 {two Q1 units fail} -body {
    set units [replace_unit [antler::pnp::placement $map 6.44] Q2_1 role q1]
    antler::pnp::check $units 7
} -returnCodes error -result {pnp placement: 2 Q1 units, not 1}

# centroid just inside and just past the tolerance, in both directions
test centroid-inside {Q1 0.9 nm off the Q2 centroid passes} -body {
    set units [replace_unit [antler::pnp::placement $map 6.44] Q1 x 12.8800009]
    dict get [antler::pnp::check $units 8] units
} -result 25

test centroid-past-plus {Q1 1.1 nm right of the Q2 centroid fails} -body {
    antler::pnp::check [replace_unit [antler::pnp::placement $map 6.44] Q1 x 12.8800011] 8
} -returnCodes error -result {pnp placement: Q1 x is 0.000001 um from the Q2 centroid}

test centroid-past-minus {Q1 1.1 nm below the Q2 centroid fails} -body {
    antler::pnp::check [replace_unit [antler::pnp::placement $map 6.44] Q1 y 12.8799989] 8
} -returnCodes error -result {pnp placement: Q1 y is -0.000001 um from the Q2 centroid}

test centroid-q2-moved {one Q2 unit moved off its slot fails} -body {
    antler::pnp::check [replace_unit [antler::pnp::placement $map 6.44] Q2_1 x 6.5] 8
} -returnCodes error -result {pnp placement: Q1 x is -0.007500 um from the Q2 centroid}

# netlist
test netlist-instances {one instance a unit, dummies on vss} -body {
    set text [antler::pnp::netlist [antler::pnp::placement $map 6.44] pnpdev test]
    list [regexp -all {\mpnpdev\M} $text] [regexp -all { e2 pnpdev} $text] \
        [regexp -all { e1 pnpdev} $text] [regexp -all {vss vss vss pnpdev} $text] \
        [regexp -all {(?i)\mm\s*=|mult} $text]
} -result {25 8 1 16 0}

test netlist-title {the title line says it is generated and by what} -body {
    lindex [split [antler::pnp::netlist [antler::pnp::placement $map 6.44] pnpdev cells/x.tcl] \n] 0
} -result {* pnp_array, generated by cells/x.tcl; do not edit}

# delta VEB against the hand value, just inside and just past 3% both ways
set hand [expr {8.617333262e-5 * 300.15 * log(8)}]

test dveb-hand {the hand value at 27 C is 53.8 mV} -body {
    format %.1f [expr {1e3 * [dict get [antler::pnp::judge_dveb 0.05 27 8 3] hand]}]
} -result 53.8

test dveb-inside-high {2.99% high passes} -body {
    dict get [antler::pnp::judge_dveb [expr {$hand * 1.0299}] 27 8 3] pass
} -result 1

test dveb-past-high {3.01% high fails} -body {
    dict get [antler::pnp::judge_dveb [expr {$hand * 1.0301}] 27 8 3] pass
} -result 0

test dveb-inside-low {2.99% low passes} -body {
    dict get [antler::pnp::judge_dveb [expr {$hand * 0.9701}] 27 8 3] pass
} -result 1

test dveb-past-low {3.01% low fails} -body {
    dict get [antler::pnp::judge_dveb [expr {$hand * 0.9699}] 27 8 3] pass
} -result 0

test dveb-one-to-seven {a 1:7 array's 50.3 mV fails} -body {
    set seven [expr {8.617333262e-5 * 300.15 * log(7)}]
    dict get [antler::pnp::judge_dveb $seven 27 8 3] pass
} -result 0

test dveb-swapped {a swapped sign fails} -body {
    dict get [antler::pnp::judge_dveb [expr {-$hand}] 27 8 3] pass
} -result 0

test dveb-garbled {a garbled figure fails} -body {
    antler::pnp::judge_dveb 5.4e-2mV 27 8 3
} -returnCodes error -result {delta VEB check: measured '5.4e-2mV' is not a number}

test dveb-missing {a missing figure fails} -body {
    antler::pnp::judge_dveb "" 27 8 3
} -returnCodes error -result {delta VEB check: measured '' is not a number}

test dveb-ratio-one {a ratio of 1 has no hand value and fails} -body {
    antler::pnp::judge_dveb 0.05 27 1 3
} -returnCodes error -result {delta VEB check: ratio 1 is not above 1}

test dveb-garbled-ratio {a garbled ratio fails} -body {
    antler::pnp::judge_dveb 0.05 27 8x 3
} -returnCodes error -result {delta VEB check: ratio '8x' is not a number}

cleanupTests
