package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set k_over_q 8.617333262e-5

# ideal PNPs with N = 1 and no drive terms, the eight-unit IS eight times the one-unit IS
set one {i0 2.5e-6 vg0 1.12 veb0 0.70 xti 3.0 n 1.0 n1 0.0 q 0.0}
set eight [dict replace $one veb0 [expr {0.70 - $k_over_q * 300.15 * log(8)}]]
set pnp [dict create fit [dict create 1 $one 8 $eight]]

# a resistor of 1000 ohm/um and 40 ohm heads, flat in temperature as ngspice evaluates the kit
set res {fit {1.41 {slope {1000.0 0.0 0.0} intercept {40.0 0.0 0.0}}}}
set data [dict create tt [dict create pnp $pnp res $res] ff_hot [dict create pnp $pnp res $res]]
set design {
    res_width_offset 0.056 body_tnom 25 body_tc1_base -1.47e-3 body_tc1_per_ohm -5e-7 body_tc2 2.7e-6
    ratio_tolerance 1e-3 length_grid 0.01 segment_length_min 2 segment_length_max 20
    budget_corner ff_hot budget_core_ff_hot 10e-6
}
set corners {{name tt process tt vdd 1.8 temp 27 res nom cap nom} {name ff_hot process ff vdd 1.98 temp 125 res low cap low}}

# rows {VEB1 dVEB rho} of a core whose vref is flat at the ratio b / c
proc rows {b c} {
    set rows {}
    foreach celsius [antler::char::sweep_points -40 125 5] {
        lappend rows [list [expr {0.8 - $b * $celsius}] [expr {$c * ($celsius + 273.15)}] 1.0]
    }
    return $rows
}

# box tc
test box-tc-hand {1.0, 1.1 and 1.05 over 165 C} -body {
    near [antler::bandgap::box_tc {1.0 1.1 1.05} 165] [expr {1e6 * 0.1 / (1.05 * 165)}] 1e-9
} -result 1

test box-tc-orders {the extremes first and last in both orders give the same figure} -body {
    set rising [antler::bandgap::box_tc {1.0 1.05 1.1} 165]
    set falling [antler::bandgap::box_tc {1.1 1.05 1.0} 165]
    list [near $rising $falling 1e-9] [near $rising 577.2005772 1e-6]
} -result {1 1}

test box-tc-flat {equal values give zero} -body {
    antler::bandgap::box_tc {1.2 1.2} 165
} -result 0.0

test box-tc-one-value {one value fails} -body {
    antler::bandgap::box_tc {1.2} 165
} -returnCodes error -result {box tc: 1 values are too few}

test box-tc-no-values {no values fail} -body {
    antler::bandgap::box_tc {} 165
} -returnCodes error -result {box tc: 0 values are too few}

test box-tc-garbled {a value that is no number fails} -body {
    antler::bandgap::box_tc {1.0 1.1V 1.05} 165
} -returnCodes error -result {box tc: value '1.1V' is not a number}

test box-tc-zero-span {a zero span fails} -body {
    antler::bandgap::box_tc {1.0 1.1} 0
} -returnCodes error -result {box tc: span '0' is not a positive number}

test box-tc-negative-span {a negative span fails} -body {
    antler::bandgap::box_tc {1.0 1.1} -165
} -returnCodes error -result {box tc: span '-165' is not a positive number}

test box-tc-garbled-span {a garbled span fails} -body {
    antler::bandgap::box_tc {1.0 1.1} 165C
} -returnCodes error -result {box tc: span '165C' is not a positive number}

test box-tc-negative-mean {values of negative mean fail} -body {
    antler::bandgap::box_tc {-1.0 -1.1} 165
} -returnCodes error -result {box tc: the mean -1.05 is not positive}

# worst
test worst-orders {two unequal pairs in both orders give the greater} -body {
    list [antler::bandgap::worst {{tt 12.5} {ss_hot 31.0}}] [antler::bandgap::worst {{ss_hot 31.0} {tt 12.5}}]
} -result {{ss_hot 31.0} {ss_hot 31.0}}

test worst-negative {the greatest of negative values is the one nearest zero} -body {
    list [antler::bandgap::worst {{a -3.0} {b -1.0}}] [antler::bandgap::worst {{b -1.0} {a -3.0}}]
} -result {{b -1.0} {b -1.0}}

test worst-tie {a tie goes to the first named} -body {
    list [antler::bandgap::worst {{a 2.0} {b 2.0}}] [antler::bandgap::worst {{b 2.0} {a 2.0}}]
} -result {{a 2.0} {b 2.0}}

test worst-empty {an empty list fails} -body {
    antler::bandgap::worst {}
} -returnCodes error -result {worst: nothing to compare}

test worst-garbled {a value that is no number fails} -body {
    antler::bandgap::worst {{tt 12.5} {ss_hot 31,0}}
} -returnCodes error -result {worst: ss_hot has no number but '31,0'}

test worst-missing {a pair without a value fails} -body {
    antler::bandgap::worst {{tt 12.5} ss_hot}
} -returnCodes error -result {worst: ss_hot has no number but ''}

# resistors
test segment-model-0 {a 10 um segment at 125 C as ngspice evaluates the kit} -body {
    antler::bandgap::segment $design $res 1.41 10 125.0 0
} -result 10040.0

test segment-model-1 {the body coefficient at 125 C scales the body by 1 - 100 * 2.147e-3 + 1e4 * 2.7e-6} -body {
    near [antler::bandgap::segment $design $res 1.41 10 125.0 1] [expr {10000.0 * 0.8123 + 40.0}] 1e-6
} -result 1

test segment-model-1-tnom {at the card's 25 C both models agree} -body {
    near [antler::bandgap::segment $design $res 1.41 10 25.0 1] [antler::bandgap::segment $design $res 1.41 10 25.0 0] 1e-9
} -result 1

test segment-model-2 {an unknown model fails} -body {
    antler::bandgap::segment $design $res 1.41 10 27.0 2
} -returnCodes error -result {resistor model '2' is not 0 or 1}

test segment-width {a width not characterised fails} -body {
    antler::bandgap::segment $design $res 0.69 10 27.0 0
} -returnCodes error -result {the characterisation has no res_xhigh_po of width 0.69}

test resistor-series {two 10 um segments and one of 5 um} -body {
    antler::bandgap::resistor $design $res 1.41 {2 10 1 5} 27.0 0
} -result 25120.0

test plan-ratio {R2/R1 with the heads counted} -body {
    near [antler::bandgap::plan_ratio $design $data {width 1.41 r1 {2 10} r2 {18 10 1 5}}] \
        [expr {185760.0 / 20080.0}] 1e-12
} -result 1

# core
test currents-hand {with no offset both branches carry VT ln 8 / R1} -body {
    lassign [antler::bandgap::currents $pnp 27.0 10e3 100e3 100e3] i1 i2
    set hand [expr {$k_over_q * 300.15 * log(8) / 10e3}]
    list [near $i1 $hand 1e-15] [near $i2 $hand 1e-15]
} -result {1 1}

test vref-hand {vref is VEB1 + R2 dVEB / R1 at -40, 27 and 125 C} -body {
    lmap celsius {-40.0 27.0 125.0} {
        set kelvins [expr {$celsius + 273.15}]
        set vt [expr {$k_over_q * $kelvins}]
        set current [expr {$vt * log(8) / 10e3}]
        set veb [expr {1.12 * (1.0 - $kelvins / 300.15) + 0.70 * $kelvins / 300.15 \
            - 3.0 * $vt * log($kelvins / 300.15) + $vt * log($current / 2.5e-6)}]
        near [antler::bandgap::vref $pnp $celsius 10e3 100e3 100e3] [expr {$veb + 100e3 * $vt * log(8) / 10e3}] 1e-12
    }
} -result {1 1 1}

test vref-offset-sign {vref falls as va - vb rises} -body {
    expr {[antler::bandgap::vref $pnp 27.0 10e3 100e3 100e3 1e-4] < [antler::bandgap::vref $pnp 27.0 10e3 100e3 100e3]}
} -result 1

test vref-offset-gain {the slope of vref against the offset is the offset gain within 1%} -body {
    set plus [antler::bandgap::vref $pnp 27.0 10e3 100e3 100e3 1e-4]
    set minus [antler::bandgap::vref $pnp 27.0 10e3 100e3 100e3 -1e-4]
    set vt [expr {$k_over_q * 300.15}]
    set gain [antler::bandgap::offset_gain 10 [expr {$vt * log(8)}] $vt]
    expr {abs(abs(($plus - $minus) / 2e-4) / $gain - 1.0) < 0.01}
} -result 1

test currents-offset-too-large {an offset that leaves no current in Q1 fails} -body {
    antler::bandgap::currents $pnp 27.0 10e3 100e3 100e3 1.0
} -returnCodes error -result {core at 27.0 C: the offset 1.0 V leaves no current in Q1}

test curve-vref {a curve point is vref and the Q1 current of its resistors} -body {
    set plan {width 1.41 r1 {1 10} r2 {10 10}}
    lassign [lindex [antler::bandgap::curve $design $data tt $plan 0 {27.0}] 0] celsius value current
    set r1 [antler::bandgap::resistor $design $res 1.41 {1 10} 27.0 0]
    set r2 [antler::bandgap::resistor $design $res 1.41 {10 10} 27.0 0]
    list $celsius [near $value [antler::bandgap::vref $pnp 27.0 $r1 $r2 $r2] 1e-12] \
        [near $current [lindex [antler::bandgap::currents $pnp 27.0 $r1 $r2 $r2] 0] 1e-18]
} -result {27.0 1 1}

# offset gain
test offset-gain-hand {ratio 10, dVEB 54.4 mV, VT 25.865 mV} -body {
    format %.6f [antler::bandgap::offset_gain 10 0.0544 0.025865]
} -result [format %.6f [expr {(1.0 + 10 + 0.025865 / 0.0544) * (1.0 + 0.025865 / (10 * 0.0544))}]]

test offset-gain-value {the hand value is about 12.021} -body {
    format %.3f [antler::bandgap::offset_gain 10 0.0544 0.025865]
} -result 12.021

test offset-gain-zero-ratio {a zero ratio fails} -body {
    antler::bandgap::offset_gain 0 0.0544 0.025865
} -returnCodes error -result {offset gain: '0' is not a positive number}

test offset-gain-negative-dveb {a negative dVEB fails} -body {
    antler::bandgap::offset_gain 10 -0.0544 0.025865
} -returnCodes error -result {offset gain: '-0.0544' is not a positive number}

test offset-gain-garbled-vt {a garbled VT fails} -body {
    antler::bandgap::offset_gain 10 0.0544 25.865mV
} -returnCodes error -result {offset gain: '25.865mV' is not a positive number}

# ratio search
test minimax-orders {the worst of two corners is the same in both orders} -body {
    set a [rows 1.98e-3 2e-4]
    set b [rows 2.02e-3 2e-4]
    list [lindex [antler::bandgap::minimax_tc [dict create {a 0} $a {b 0} $b] 9.0 165] 0] \
        [lindex [antler::bandgap::minimax_tc [dict create {b 0} $b {a 0} $a] 9.0 165] 0] \
        [lindex [antler::bandgap::minimax_tc [dict create {a 0} $a {b 0} $b] 11.0 165] 0] \
        [lindex [antler::bandgap::minimax_tc [dict create {b 0} $b {a 0} $a] 11.0 165] 0]
} -result {{b 0} {b 0} {a 0} {a 0}}

test best-ratio-flat {one corner flat at a ratio of 10 is found} -body {
    lassign [antler::bandgap::best_ratio [dict create {tt 0} [rows 2e-3 2e-4]] 165 6.0 14.0] ratio worst
    list [near $ratio 10.0 1e-6] [expr {[lindex $worst 1] < 0.01}] [lindex $worst 0]
} -result {1 1 {tt 0}}

test best-ratio-orders {two corners give the same ratio in both orders, between their own} -body {
    set a [rows 1.98e-3 2e-4]
    set b [rows 2.02e-3 2e-4]
    set first [lindex [antler::bandgap::best_ratio [dict create {a 0} $a {b 0} $b] 165 6.0 14.0] 0]
    set second [lindex [antler::bandgap::best_ratio [dict create {b 0} $b {a 0} $a] 165 6.0 14.0] 0]
    list [near $first $second 1e-9] [expr {$first > 9.9 && $first < 10.1}]
} -result {1 1}

test best-ratio-low-inside {a least ratio of 6.1 is found} -body {
    near [lindex [antler::bandgap::best_ratio [dict create {tt 0} [rows 1.22e-3 2e-4]] 165 6.0 14.0] 0] 6.1 1e-6
} -result 1

test best-ratio-low-edge {a least ratio of 5.99 lies at the edge and fails} -body {
    antler::bandgap::best_ratio [dict create {tt 0} [rows 1.198e-3 2e-4]] 165 6.0 14.0
} -returnCodes error -result {ratio search: the least worst box tc lies at the edge of 6.000 to 14.000}

test best-ratio-high-edge {a least ratio of 14.01 lies at the edge and fails} -body {
    antler::bandgap::best_ratio [dict create {tt 0} [rows 2.802e-3 2e-4]] 165 6.0 14.0
} -returnCodes error -result {ratio search: the least worst box tc lies at the edge of 6.000 to 14.000}

# grid
test grid-up {14.951 rounds up to 14.96} -body {
    antler::bandgap::on_grid 14.951 0.01 up
} -result 14.9600

test grid-down {14.951 rounds down to 14.95} -body {
    antler::bandgap::on_grid 14.951 0.01 down
} -result 14.9500

test grid-nearest {14.951 rounds to the nearest, 14.95} -body {
    list [antler::bandgap::on_grid 14.951 0.01] [antler::bandgap::on_grid 14.951 0.01 nearest] \
        [antler::bandgap::on_grid 14.956 0.01 nearest]
} -result {14.9500 14.9500 14.9600}

test grid-on {a length on the grid stays in every direction} -body {
    lmap direction {up down nearest} {antler::bandgap::on_grid 14.95 0.01 $direction}
} -result {14.9500 14.9500 14.9500}

test grid-garbled-direction {a misspelt direction fails} -body {
    antler::bandgap::on_grid 14.951 0.01 upward
} -returnCodes error -match glob -result {*upward*}

test grid-negative {a negative grid fails} -body {
    antler::bandgap::on_grid 14.951 -0.01 up
} -returnCodes error -match glob -result {*-0.01*}

# sizing of R1 and R2
set flat [dict replace $design body_tc1_base 0.0 body_tc1_per_ohm 0.0 body_tc2 0.0]

# R1 carries half the ff_hot budget with dVEB = VT ln 8 at 125 C
set r1_target [expr {$k_over_q * 398.15 * log(8) / 5e-6}]

test size-r1-one {one segment long enough for the budget, rounded up} -body {
    lassign [antler::bandgap::size_r1 $flat $data $corners 1.41] count length
    list $count $length [expr {$length * 1000.0 + 40.0 >= $r1_target}] \
        [expr {($length - 0.01) * 1000.0 + 40.0 < $r1_target}]
} -result {1 14.2300 1 1}

test size-r1-two {a shorter longest segment splits R1 in two} -body {
    antler::bandgap::size_r1 [dict replace $flat segment_length_max 10] $data $corners 1.41
} -result {2 7.1000}

test size-r1-body {the body coefficient's lower resistance at 125 C sets the length} -body {
    lassign [antler::bandgap::size_r1 $design $data $corners 1.41] count length
    list $count [near $length [expr {ceil(($r1_target - 40.0) / 812.3 * 100.0) / 100.0}] 1e-9]
} -result {1 1}

test size-r1-short {segments under the least length fail} -body {
    antler::bandgap::size_r1 [dict replace $flat segment_length_min 15] $data $corners 1.41
} -returnCodes error -result {R1 of width 1.41 needs segments of 14.2300 um, under the least 15 um}

test size-r2-whole {a whole ratio needs no trim} -body {
    antler::bandgap::size_r2 $design $data 1.41 {2 10} 9.0
} -result {18 10}

test size-r2-trim {half a segment over is one trim segment} -body {
    antler::bandgap::size_r2 $design $data 1.41 {2 10} 9.25
} -result {18 10 1 4.9800}

test size-r2-short-trim {a trim under the least length takes one whole segment with it} -body {
    antler::bandgap::size_r2 $design $data 1.41 {2 10} 9.05
} -result {17 10 1 11.0000}

test size-r2-tolerance-inside {a ratio 0.44e-3 over a whole count needs no trim} -body {
    antler::bandgap::size_r2 $design $data 1.41 {2 10} 9.004
} -result {18 10}

test size-r2-tolerance-past {a ratio 0.56e-3 over a whole count takes a trim} -body {
    antler::bandgap::size_r2 $design $data 1.41 {2 10} 9.005
} -result {17 10 1 10.1000}

# verdict
test verdict-over {40.001 against 40 is over} -body {
    antler::sizing::verdict 40.001 40
} -result over

test verdict-within {39.999 against 40 is within} -body {
    antler::sizing::verdict 39.999 40
} -result within

test verdict-at {40 against 40 is within} -body {
    antler::sizing::verdict 40 40
} -result within

test verdict-garbled {a garbled value fails} -body {
    antler::sizing::verdict 4O.0 40
} -returnCodes error -result {verdict: '4O.0' against '40' is not two numbers}

test verdict-missing-limit {a missing limit fails} -body {
    antler::sizing::verdict 39.0 ""
} -returnCodes error -result {verdict: '39.0' against '' is not two numbers}

cleanupTests
