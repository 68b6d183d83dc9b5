package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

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

test compare-not-finite {a measured value, reference or limit of NaN or Inf fails} -body {
    lmap values {{NaN 715.5 0.5} {715.5 Inf 0.5} {715.5 715.5 NaN} {-Inf 715.5 0.5}} {
        catch {antler::checks::compare sheet {*}$values ohm} message
        set message
    }
} -result {{check sheet: 'NaN' is not a number} {check sheet: 'Inf' is not a number} {check sheet: 'NaN' is not a number} {check sheet: '-Inf' is not a number}}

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

test curves-tie {of two points equally far off, the first is taken, in both orders} -body {
    list [dict get [antler::checks::compare_curves vref {1.5 0.5} {1.0 1.0} 60 V] measured] \
        [dict get [antler::checks::compare_curves vref {0.5 1.5} {1.0 1.0} 60 V] measured]
} -result {1.5 0.5}

test curves-garbled {a garbled point fails} -body {
    antler::checks::compare_curves vref {1.0 1.0l} {1.0 1.0} 0.3 V
} -returnCodes error -result {check vref: '1.0l' is not a number}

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

# the card's substrate factor of the body at a foot voltage, over its value at zero
proc card_factor {foot} {
    lassign {1.2 41.26e-3 8.697e-3 24 39.86} s1 s2 s3 s4 s5
    expr {($s1 + $s2 * tanh($s3 * (min(-2.0 * $foot, $s4) + $s5))) / ($s1 + $s2 * tanh($s3 * $s5))}
}

test hand-resistor-per-volt {the body's change per volt at 0.9 V is the card factor's slope over its value} -body {
    lassign [antler::checks::hand_resistor $design 2.85] slope intercept per_volt
    set hand [expr {(([card_factor 0.9001] - [card_factor 0.8999]) / 2e-4) / [card_factor 0.9]}]
    list [expr {abs($per_volt / $hand - 1) < 1e-5}] [expr {$per_volt < 0}]
} -result {1 1}

test hand-resistor-level {the sheet at another level takes the card's factor there} -body {
    set slope [lindex [antler::checks::hand_resistor [dict replace $design res_level 0.5] 2.85] 0]
    near $slope [expr {2000.0 / 2.794 * [card_factor 0.5]}] 1e-9
} -result 1

test substrate-factor {one at zero, and the card factor at 0.9 V} -body {
    set substrate {1.2 41.26e-3 8.697e-3 24 39.86}
    list [antler::checks::substrate_factor $substrate 0.0] \
        [near [antler::checks::substrate_factor $substrate 0.9] [card_factor 0.9] 1e-15]
} -result {1.0 1}

test substrate-factor-clip {the factor stands still from -12 V down, where -2 V reaches 24, and moves just above it} -body {
    set substrate {1.2 41.26e-3 8.697e-3 24 39.86}
    set clip [antler::checks::substrate_factor $substrate -12.0]
    list [expr {[antler::checks::substrate_factor $substrate -12.01] == $clip}] \
        [expr {[antler::checks::substrate_factor $substrate -11.99] != $clip}]
} -result {1 1}

test substrate-factor-short {a substrate of four numbers fails} -body {
    antler::checks::substrate_factor {1.2 41.26e-3 8.697e-3 24} 0.9
} -returnCodes error -match glob -result *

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

# core resistors
set core_design [dict create res_card $card body_tc1_base -1.47e-3 body_tc1_per_ohm -5e-7 body_tc2 2.7e-6 body_tnom 25]
set core_sizes {res_width 2.85 r1_segments {2 10} r2_segments {1 90}}

test core-resistors-model-0 {in model 0 the three resistors are plain chains} -body {
    expr {[antler::checks::core_resistors $core_sizes dev] eq [join [concat \
        [antler::checks::chain r2a vref va 2.85 {1 90} dev] [antler::checks::chain r2b vref vb 2.85 {1 90} dev] \
        [antler::checks::chain r1 vb ve2 2.85 {2 10} dev]] \n]}
} -result 1

test core-resistors-model-1-nodes {in model 1 each resistor is read through its own 0 V source, and a b source follows each segment} -body {
    set lines [split [antler::checks::core_resistors $core_sizes dev $core_design 1] \n]
    lmap line $lines {lrange $line 0 2}
} -result {{vr2a_body vref r2a_top} {xr2a_1 r2a_top r2a_1_body} {br2a_1 r2a_1_body va} {vr2b_body vref r2b_top} {xr2b_1 r2b_top r2b_1_body} {br2b_1 r2b_1_body vb} {vr1_body vb r1_top} {xr1_1 r1_top r1_1_body} {br1_1 r1_1_body r1_1} {xr1_2 r1_1 r1_2_body} {br1_2 r1_2_body ve2}}

test core-resistors-model-1-source {each b source is the current times the body, the substrate factor at its foot and the coefficient, each brace in its own brackets} -body {
    set current {i\(vr1_body\)}
    set body {\(\{sw_sky130_fd_pr__res_xhigh_po_rs \* \(10 - 0\.0592\) / \(2\.85 - 0\.056 \+ 2 \* sw_polycd\)\}\)}
    set factor {\(1\.2 \+ 41\.26e-3 \* tanh\(8\.697e-3 \* \(min\(-2 \* v\(r1_2_body\), 24\) \+ 39\.86\)\)\) / \(1\.2 \+ 41\.26e-3 \* tanh\(8\.697e-3 \* 39\.86\)\)}
    set tc1 {\(\{-1\.47e-3 \+ -5e-7 \* sw_sky130_fd_pr__res_xhigh_po_rs\}\)}
    set coefficient "\\($tc1 \\* \\(temper - 25\\) \\+ 2\\.7e-6 \\* \\(temper - 25\\) \\* \\(temper - 25\\)\\)"
    set line [lindex [split [antler::checks::core_resistors $core_sizes dev $core_design 1] \n] end]
    list [regexp "^br1_2 r1_2_body ve2 v = $current \\* $body \\* $factor \\* $coefficient\$" $line] \
        [regexp -all {\{} $line] [regexp -all {\(\{[^{}]*\}\)} $line]
} -result {1 2 2}

test core-resistors-model-2 {an unknown model fails} -body {
    antler::checks::core_resistors $core_sizes dev $core_design 2
} -returnCodes error -result {core resistors: model '2' is not 0 or 1}

test core-resistors-no-card {model 1 without the card fails} -body {
    antler::checks::core_resistors $core_sizes dev [dict remove $core_design res_card] 1
} -returnCodes error -match glob -result {*res_card*}

cleanupTests
