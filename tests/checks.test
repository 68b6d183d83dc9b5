package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

# compare
test compare-relative {a relative difference in percent} -body {
    set result [antler::checks::compare sheet 101.0 100.0 1.5 ohm]
    list [format %.6f [dict get $result difference]] [dict get $result pass]
} -result {1.000000 1}

test compare-just-past {a difference just past its limit fails, and just inside passes} -body {
    list [dict get [antler::checks::compare vref 1.003001 1.0 0.3 V] pass] \
        [dict get [antler::checks::compare vref 1.002999 1.0 0.3 V] pass] \
        [dict get [antler::checks::compare vref 0.996999 1.0 0.3 V] pass]
} -result {0 1 0}

test compare-absolute {box tc is compared in ppm/C, and 2.001 over 2 fails} -body {
    list [dict get [antler::checks::compare tc 38.001 36.0 2.0 ppm/C absolute] pass] \
        [dict get [antler::checks::compare tc 37.999 36.0 2.0 ppm/C absolute] pass] \
        [dict get [antler::checks::compare tc 33.999 36.0 2.0 ppm/C absolute] pass]
} -result {0 1 0}

test compare-sense {a gain of the wrong sign fails by far} -body {
    set result [antler::checks::compare gain -11.49 11.455 2.0 ""]
    list [dict get $result pass] [expr {round([dict get $result difference])}]
} -result {0 -200}

test compare-garbled {a garbled value fails} -body {
    antler::checks::compare sheet 7x5 715.5 0.5 ohm
} -returnCodes error -result {check sheet: '7x5' is not a number}

test compare-zero-reference {a zero reference fails} -body {
    antler::checks::compare sheet 1.0 0.0 0.5 ohm
} -returnCodes error -result {check sheet: the reference is zero}

test compare-kind {an unknown kind fails} -body {
    antler::checks::compare sheet 1.0 1.0 0.5 ohm squared
} -returnCodes error -result {check sheet: kind 'squared' is not relative or absolute}

# compare_curves
test curves-worst-both-orders {the point of the largest difference is taken wherever it lies} -body {
    set first [antler::checks::compare_curves vref {1.0 1.01 1.0} {1.0 1.0 1.0} 0.3 V]
    set second [antler::checks::compare_curves vref {1.01 1.0 0.999} {1.0 1.0 1.0} 0.3 V]
    set third [antler::checks::compare_curves vref {0.999 1.0 1.01} {1.0 1.0 1.0} 0.3 V]
    list [dict get $first measured] [dict get $second measured] [dict get $third measured] [dict get $first pass]
} -result {1.01 1.01 1.01 0}

test curves-negative-worst {a larger difference below the reference wins over a smaller one above} -body {
    dict get [antler::checks::compare_curves vref {1.002 0.995} {1.0 1.0} 0.3 V] measured
} -result 0.995

test curves-length {curves of unequal length fail} -body {
    antler::checks::compare_curves vref {1.0 1.0} {1.0} 0.3 V
} -returnCodes error -result {check vref: curves of 2 and 1 points cannot be compared}

test curves-empty {empty curves fail} -body {
    antler::checks::compare_curves vref {} {} 0.3 V
} -returnCodes error -result {check vref: curves of 0 and 0 points cannot be compared}

# failed
test failed-names {failed names only the checks that failed} -body {
    set outcome [dict create results [list \
        [antler::checks::compare a 1.0 1.0 1.0 V] [antler::checks::compare b 2.0 1.0 1.0 V]]]
    antler::checks::failed $outcome
} -result b

# hand resistor
set card {rsheet 2000 dw 0.056 dl 0.0592 head_coefficient 188.2 head_offset 1.41 head_tc1 -4.3e-4
    head_tc2 -1.3e-5 tnom 25 substrate {1.2 41.26e-3 8.697e-3 24 39.86} xti 5.0}
set design [dict create res_card $card res_level 0.9 char_current 2.5e-6]

# hand values: weff 2.794 um, sheet 2000 / 2.794 = 715.82 ohm/um before the substrate factor;
# heads 188.2 / 4.204 = 44.767 ohm each, times 1 - 8.6e-4 - 5.2e-5 at 27 C
test hand-resistor {the card's sheet and heads at 2.85 um} -body {
    lassign [antler::checks::hand_resistor $design 2.85] slope intercept
    list [format %.1f $slope] [format %.1f $intercept]
} -result {715.5 47.1}

test hand-resistor-substrate {the substrate factor lowers the sheet by about 0.05% at 0.9 V} -body {
    lassign [antler::checks::hand_resistor $design 2.85] slope
    expr {abs($slope / (2000 / 2.794) - 0.99954) < 2e-5}
} -result 1

test hand-resistor-missing {a card without a sheet resistance fails} -body {
    dict unset card rsheet
    antler::checks::hand_resistor [dict create res_card $card res_level 0.9 char_current 2.5e-6] 2.85
} -returnCodes error -match glob -result {*rsheet*}

# chain
test chain-lengths {a resistor of segments is typed out in series from one node to the other} -body {
    antler::checks::chain r2a vref va 2.85 {2 14.96 1 12.89} dev
} -result {{xr2a_1 vref r2a_1 0 dev w=2.85 l=14.96} {xr2a_2 r2a_1 r2a_2 0 dev w=2.85 l=14.96} {xr2a_3 r2a_2 va 0 dev w=2.85 l=12.89}}

test chain-one {a resistor of one segment joins the two nodes} -body {
    antler::checks::chain r1 vb ve2 2.85 {1 10} dev
} -result {{xr1_1 vb ve2 0 dev w=2.85 l=10}}

cleanupTests
