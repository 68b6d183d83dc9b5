package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set k_over_q 8.617333262e-5

# ideal PNPs with N = 1 and no drive or curvature terms, the eight-unit IS eight times the one-unit IS
set one {i0 2.5e-6 vg0 1.12 veb0 0.70 xti 3.0 n 1.0 n1 0.0 q 0.0 q1 0.0 n2 0.0 k2 0.0 k3 0.0 c 0.0}
set eight [dict replace $one veb0 [expr {0.70 - $k_over_q * 300.15 * log(8)}]]
set pnp [dict create fit [dict create 1 $one 8 $eight]]

# VEB of the ideal PNPs
proc veb_ideal {units celsius current} {
    global k_over_q
    set kelvins [expr {$celsius + 273.15}]
    set vt [expr {$k_over_q * $kelvins}]
    set veb0 [expr {$units == 8 ? 0.70 - $k_over_q * 300.15 * log(8) : 0.70}]
    expr {1.12 * (1.0 - $kelvins / 300.15) + $veb0 * $kelvins / 300.15 - 3.0 * $vt * log($kelvins / 300.15) \
        + $vt * log($current / 2.5e-6)}
}

# a resistor of 1000 ohm/um and 40 ohm heads, flat in temperature as ngspice evaluates the kit and flat in its
# foot's level. the tilted one loses 5e-4 of its body per volt of its foot over 0.9 V, as the kit's does
proc resistor_of {per_volt {sheet 1000.0}} {
    dict create level 0.9 fit [dict create 1.41 [dict create slope [list $sheet 0.0 0.0] intercept {40.0 0.0 0.0} \
        voltage $per_volt]]
}
proc data_of {res} {
    global pnp
    dict create tt [dict create pnp $pnp res $res] ff_hot [dict create pnp $pnp res $res]
}
set res [resistor_of 0.0]
set tilted [resistor_of -5e-4]
set data [data_of $res]
set tilted_data [data_of $tilted]
set design {
    res_width_offset 0.056 res_length_offset 0.0592 body_tnom 25 body_tc1_base -1.47e-3 body_tc1_per_ohm -5e-7
    body_tc2 2.7e-6 ratio_tolerance 1e-3 length_grid 0.01 segment_length_min 2 segment_length_max 20
    budget_corner ff_hot budget_core_ff_hot 10e-6 budget_sigma_resistor 3.4e-3 res_widths {1.41}
    res_body_mismatch 0.0464 res_head_mismatch 0.063 tc_sweep {-40 125 5} tc_limit 40
}
set corners {{name tt process tt vdd 1.8 temp 27 res nom cap nom} {name ff_hot process ff vdd 1.98 temp 125 res low cap low}}

# model 1 at 125 C, with rsheet 1000 (1.41 - 0.056) = 1354 ohm: tc1 -2.147e-3, and the body moves by
# -2.147e-3 * 100 + 2.7e-6 * 1e4 of its effective length
set move_125 [expr {-2.147e-3 * 100 + 2.7e-6 * 1e4}]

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

test box-tc-not-finite {a value or a span of NaN or Inf fails} -body {
    list [catch {antler::bandgap::box_tc {1.0 NaN 1.05} 165} nan] $nan \
        [catch {antler::bandgap::box_tc {1.0 1.1} Inf} inf] $inf
} -result {1 {box tc: value 'NaN' is not a number} 1 {box tc: span 'Inf' is not a positive number}}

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

test worst-min-orders {two unequal pairs in both orders give the lesser against a min limit} -body {
    list [antler::bandgap::worst {{tt 12.5} {ss_hot 31.0}} min] [antler::bandgap::worst {{ss_hot 31.0} {tt 12.5}} min]
} -result {{tt 12.5} {tt 12.5}}

test worst-sense {a sense other than min or max fails} -body {
    antler::bandgap::worst {{a 1.0}} least
} -returnCodes error -result {worst: sense 'least' is not min or max}

test worst-empty {an empty list fails} -body {
    antler::bandgap::worst {}
} -returnCodes error -result {worst: nothing to compare}

test worst-garbled {a value that is no number fails} -body {
    antler::bandgap::worst {{tt 12.5} {ss_hot 31,0}}
} -returnCodes error -result {worst: ss_hot has no number but '31,0'}

test worst-missing {a pair without a value fails} -body {
    antler::bandgap::worst {{tt 12.5} ss_hot}
} -returnCodes error -result {worst: ss_hot has no number but ''}

test worst-nan {a NaN fails, first or last} -body {
    list [catch {antler::bandgap::worst {{a NaN} {b 50}}} first] $first \
        [catch {antler::bandgap::worst {{b 50} {a NaN}}} last] $last
} -result {1 {worst: a has no number but 'NaN'} 1 {worst: a has no number but 'NaN'}}

test worst-inf {Inf and -Inf fail} -body {
    list [catch {antler::bandgap::worst {{a Inf} {b 50}}} inf] $inf \
        [catch {antler::bandgap::worst {{b 50} {a -Inf}}} minus] $minus
} -result {1 {worst: a has no number but 'Inf'} 1 {worst: a has no number but '-Inf'}}

# resistors
test segment-model-0 {a 10 um segment at 125 C as ngspice evaluates the kit} -body {
    antler::bandgap::segment $design $res 1.41 10 125.0 0
} -result 10040.0

test segment-model-1 {the body coefficient at 125 C moves the effective body, 1000 ohm/um over 10 - 0.0592 um} -body {
    near [antler::bandgap::segment $design $res 1.41 10 125.0 1] [expr {10000.0 + 1000.0 * 9.9408 * $move_125 + 40.0}] 1e-6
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

# resistors with their feet off the level
test segment-foot {a foot 0.4 V over the level takes 0.4 * 5e-4 off the sheet, and not off the heads} -body {
    near [antler::bandgap::segment $design $tilted 1.41 10 27.0 0 1.3] [expr {10000.0 * (1 - 0.4 * 5e-4) + 40.0}] 1e-9
} -result 1

test segment-foot-level {a foot at the level gives the segment of no foot} -body {
    expr {[antler::bandgap::segment $design $tilted 1.41 10 27.0 0 0.9] == [antler::bandgap::segment $design $tilted 1.41 10 27.0 0]}
} -result 1

test segment-foot-model-1 {in model 1 the coefficient acts on the moved sheet over the effective length} -body {
    near [antler::bandgap::segment $design $tilted 1.41 10 125.0 1 0.5] \
        [expr {1000.0 * (1 + 0.4 * 5e-4) * (10 + 9.9408 * $move_125) + 40.0}] 1e-9
} -result 1

test segment-foot-garbled {a foot that is no voltage fails} -body {
    antler::bandgap::segment $design $tilted 1.41 10 27.0 0 0.9V
} -returnCodes error -result {segment: foot '0.9V' is not a voltage}

test segment-foot-infinite {an infinite foot fails} -body {
    antler::bandgap::segment $design $tilted 1.41 10 27.0 0 Inf
} -returnCodes error -match glob -result {*Inf*}

test segment-foot-no-voltage {a fit without the body's change with the foot's level fails} -body {
    set bare $res
    dict unset bare fit 1.41 voltage
    antler::bandgap::segment $design $bare 1.41 10 27.0 0 0.5
} -returnCodes error -result {the characterisation of width 1.41 has no change with the foot's level}

test resistor-feet {two 10 um segments from 1.3 to 0.5 V: the upper foot at the level, the lower 0.4 V under it} -body {
    near [antler::bandgap::resistor $design $tilted 1.41 {2 10} 27.0 0 1.3 0.5] [expr {20080.0 + 10000.0 * 0.4 * 5e-4}] 1e-9
} -result 1

test resistor-feet-orders {a 10 and a 5 um segment in both orders, each foot where the drop along the chain puts it} -body {
    set long [expr {1.3 - 0.8 * 10040.0 / 15080.0}]
    set short [expr {1.3 - 0.8 * 5040.0 / 15080.0}]
    set first [expr {15080.0 - 5e-4 * (10000.0 * ($long - 0.9) + 5000.0 * -0.4)}]
    set second [expr {15080.0 - 5e-4 * (5000.0 * ($short - 0.9) + 10000.0 * -0.4)}]
    list [near [antler::bandgap::resistor $design $tilted 1.41 {1 10 1 5} 27.0 0 1.3 0.5] $first 1e-9] \
        [near [antler::bandgap::resistor $design $tilted 1.41 {1 5 1 10} 27.0 0 1.3 0.5] $second 1e-9]
} -result {1 1}

test resistor-feet-one-end {with one end voltage left out every foot is at the level} -body {
    list [antler::bandgap::resistor $design $tilted 1.41 {2 10} 27.0 0 1.3] \
        [antler::bandgap::resistor $design $tilted 1.41 {2 10} 27.0 0 "" 0.5]
} -result {20080.0 20080.0}

test resistor-garbled-segments {segments that are not count and length pairs fail} -body {
    antler::bandgap::resistor $design $tilted 1.41 {2 10 1} 27.0 0 1.3 0.5
} -returnCodes error -result {resistor array: segments '2 10 1' are not count and length pairs}

test level-ratio {R2/R1 with every foot at the level, whatever the change per volt} -body {
    near [antler::bandgap::level_ratio $design $tilted_data {width 1.41 r1 {2 10} r2 {18 10 1 5}}] \
        [expr {185760.0 / 20080.0}] 1e-12
} -result 1

test plan-ratio-feet {R1's feet lie under R2's, so a body that falls with its foot's level lowers R2/R1} -body {
    set plan {width 1.41 r1 {2 10} r2 {18 10 1 5}}
    set core [antler::bandgap::core $design $tilted_data tt $plan 27.0 0]
    set ratio [antler::bandgap::plan_ratio $design $tilted_data $plan]
    list [near $ratio [expr {[dict get $core r2b] / [dict get $core r1]}] 1e-12] \
        [expr {$ratio < [antler::bandgap::level_ratio $design $tilted_data $plan]}]
} -result {1 1}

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

test core-hand {at 27 C the core's nodes meet the circuit's equations, each resistor at its own foot} -body {
    set core [antler::bandgap::core $design $tilted_data tt {width 1.41 r1 {1 10} r2 {1 90}} 27.0 0]
    dict with core {}
    list [near $va [veb_ideal 1 27.0 $i1] 1e-12] [near $ve2 [veb_ideal 8 27.0 $i2] 1e-12] [expr {$vb == $va}] \
        [near [expr {$va - $ve2}] [expr {$i2 * $r1}] 1e-12] [near $vref [expr {$va + $i1 * $r2a}] 1e-12] \
        [near $r1 [expr {10000.0 * (1 - 5e-4 * ($ve2 - 0.9)) + 40.0}] 1e-6] \
        [near $r2a [expr {90000.0 * (1 - 5e-4 * ($va - 0.9)) + 40.0}] 1e-6] [near $r2b $r2a 1e-9]
} -result {1 1 1 1 1 1 1 1}

test core-offset {with an offset vb lies that far under va, R2b sits at vb, and I1 R2a = I2 R2b - offset} -body {
    set core [antler::bandgap::core $design $tilted_data tt {width 1.41 r1 {1 10} r2 {1 90}} 27.0 0 1e-3]
    dict with core {}
    list [near $vb [expr {$va - 1e-3}] 1e-15] [near [expr {$va - $ve2}] [expr {$i2 * $r1 + 1e-3}] 1e-12] \
        [near [expr {$i1 * $r2a}] [expr {$i2 * $r2b - 1e-3}] 1e-12] \
        [near $r2b [expr {90000.0 * (1 - 5e-4 * ($vb - 0.9)) + 40.0}] 1e-6]
} -result {1 1 1 1}

test core-level {with no change per volt every resistor is that of the level} -body {
    set core [antler::bandgap::core $design $data tt {width 1.41 r1 {1 10} r2 {1 90}} 27.0 0]
    list [dict get $core r1] [dict get $core r2a] [dict get $core r2b] \
        [near [dict get $core i2] [expr {$k_over_q * 300.15 * log(8) / 10040.0}] 1e-18]
} -result {10040.0 90040.0 90040.0 1}

test core-corner-missing {a corner not characterised fails} -body {
    antler::bandgap::core $design $data ss_cold {width 1.41 r1 {1 10} r2 {1 90}} 27.0 0
} -returnCodes error -match glob -result {*ss_cold*}

test curve-vref {a curve point is vref and the Q1 current of its resistors} -body {
    set plan {width 1.41 r1 {1 10} r2 {10 10}}
    lassign [lindex [antler::bandgap::curve $design $data tt $plan 0 {27.0}] 0] celsius value current
    set r1 [antler::bandgap::resistor $design $res 1.41 {1 10} 27.0 0]
    set r2 [antler::bandgap::resistor $design $res 1.41 {10 10} 27.0 0]
    list $celsius [near $value [antler::bandgap::vref $pnp 27.0 $r1 $r2 $r2] 1e-12] \
        [near $current [lindex [antler::bandgap::currents $pnp 27.0 $r1 $r2 $r2] 0] 1e-18]
} -result {27.0 1 1}

# parts of vref
test parts-hand {at tt in model 0 the parts are VEB1, VT ln 8 and a rho of one} -body {
    set rows [antler::bandgap::parts $design $data tt {width 1.41 r1 {1 10} r2 {9 10}} 0 {-40.0 27.0 125.0}]
    lmap row $rows celsius {-40.0 27.0 125.0} {
        set dveb [expr {$k_over_q * ($celsius + 273.15) * log(8)}]
        lassign $row veb step rho
        list [near $veb [veb_ideal 1 $celsius [expr {$dveb / 10040.0}]] 1e-12] [near $step $dveb 1e-15] $rho
    }
} -result {{1 1 1.0} {1 1 1.0} {1 1 1.0}}

test parts-corner {at a corner of 1100 ohm/um rho is R2/R1 there over R2/R1 at tt} -body {
    set corner_data [dict replace $data ff_hot [dict create pnp $pnp res [resistor_of 0.0 1100.0]]]
    set rows [antler::bandgap::parts $design $corner_data ff_hot {width 1.41 r1 {1 10} r2 {1 90}} 0 {-40.0 125.0}]
    set hand [expr {(99040.0 / 11040.0) / (90040.0 / 10040.0)}]
    lmap row $rows {near [lindex $row 2] $hand 1e-12}
} -result {1 1}

test parts-missing {a plan without R2 fails} -body {
    antler::bandgap::parts $design $data tt {width 1.41 r1 {1 10}} 0 {27.0}
} -returnCodes error -match glob -result {*r2*}

# resistor sigma: at 27 C with I1 = I2 = I, I R1 = VT ln 8 and I1/I2 = R2b/R2a, so vref moves by
# -(VT + I R2) per unit of ln R1, (VT + I R2)(1 + 1/ln 8) of ln R2b and -VT (1 + 1/ln 8) - I R2 / ln 8 of ln R2a
test sigma-hand {each resistor's relative sigma from the card's mismatch, its sensitivity and the total} -body {
    set sigma [antler::bandgap::resistor_sigma $design $data {width 1.41 r1 {1 10} r2 {9 10}}]
    set vt [expr {$k_over_q * 300.15}]
    set drop [expr {$vt * log(8) / 10040.0 * 90360.0}]
    set segment [expr {hypot(10000.0 * 0.0464 / sqrt(14.1), 40.0 * 0.063 / sqrt(1.41))}]
    set hand [dict create \
        r2a [list [expr {3.0 * $segment / 90360.0}] [expr {-$vt * (1 + 1 / log(8)) - $drop / log(8)}]] \
        r2b [list [expr {3.0 * $segment / 90360.0}] [expr {($vt + $drop) * (1 + 1 / log(8))}]] \
        r1 [list [expr {$segment / 10040.0}] [expr {-($vt + $drop)}]]]
    set total 0.0
    set checks {}
    dict for {name pair} $hand {
        lassign $pair relative sensitivity
        set share [dict get $sigma shares $name]
        lappend checks [near [dict get $share relative] $relative 1e-15] \
            [expr {abs([dict get $share sensitivity] / $sensitivity - 1) < 1e-5}] \
            [expr {abs([dict get $share sigma] / abs($relative * $sensitivity) - 1) < 1e-5}]
        set total [expr {$total + ($relative * $sensitivity) ** 2}]
    }
    lappend checks [expr {abs([dict get $sigma total] / sqrt($total) - 1) < 1e-5}]
} -result {1 1 1 1 1 1 1 1 1 1}

test sigma-missing {a plan without R1 fails} -body {
    antler::bandgap::resistor_sigma $design $data {width 1.41 r2 {9 10}}
} -returnCodes error -match glob -result {*r1*}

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

test offset-gain-infinite {an infinite ratio fails} -body {
    antler::bandgap::offset_gain Inf 0.0544 0.025865
} -returnCodes error -result {offset gain: 'Inf' is not a positive number}

# ratio search
test minimax-orders {the worst of two corners is the same in both orders} -body {
    set a [rows 1.98e-3 2e-4]
    set b [rows 2.02e-3 2e-4]
    list [lindex [antler::bandgap::minimax_tc [dict create {a 0} $a {b 0} $b] 9.0 165] 0] \
        [lindex [antler::bandgap::minimax_tc [dict create {b 0} $b {a 0} $a] 9.0 165] 0] \
        [lindex [antler::bandgap::minimax_tc [dict create {a 0} $a {b 0} $b] 11.0 165] 0] \
        [lindex [antler::bandgap::minimax_tc [dict create {b 0} $b {a 0} $a] 11.0 165] 0]
} -result {{b 0} {b 0} {a 0} {a 0}}

test minimax-corrections {a block's measured difference added to one corner makes it the worst, in either order} -body {
    set a [rows 1.98e-3 2e-4]
    set b [rows 2.02e-3 2e-4]
    set corrections {{a 0} 50.0}
    list [lindex [antler::bandgap::minimax_tc [dict create {a 0} $a {b 0} $b] 9.0 165 $corrections] 0] \
        [lindex [antler::bandgap::minimax_tc [dict create {b 0} $b {a 0} $a] 9.0 165 $corrections] 0]
} -result {{a 0} {a 0}}

test best-ratio-corrections {a correction that raises one corner moves the least ratio toward that corner's own} -body {
    set a [rows 1.98e-3 2e-4]
    set b [rows 2.02e-3 2e-4]
    set table [dict create {a 0} $a {b 0} $b]
    set own [lindex [antler::bandgap::best_ratio [dict create {b 0} $b] 165 6.0 14.0] 0]
    set plain [lindex [antler::bandgap::best_ratio $table 165 6.0 14.0] 0]
    set moved [lindex [antler::bandgap::best_ratio $table 165 6.0 14.0 {{b 0} 1.0}] 0]
    expr {abs($moved - $own) + 1e-4 < abs($plain - $own)}
} -result 1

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

test grid-zero {a zero grid fails, and the least grid of 1e-4 um passes} -body {
    list [catch {antler::bandgap::on_grid 14.951 0 up} zero] $zero [antler::bandgap::on_grid 14.95123 1e-4 up]
} -result {1 {on grid: grid '0' is not a positive number} 14.9513}

test grid-not-finite {a length or a grid of NaN or Inf fails} -body {
    list [catch {antler::bandgap::on_grid NaN 0.01}] [catch {antler::bandgap::on_grid 14.951 Inf}]
} -result {1 1}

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
    set per [expr {1000.0 * (1 + $move_125)}]
    set heads [expr {40.0 - 1000.0 * 0.0592 * $move_125}]
    lassign [antler::bandgap::size_r1 $design $data $corners 1.41] count length
    list $count [near $length [expr {ceil(($r1_target - $heads) / $per * 100.0) / 100.0}] 1e-9]
} -result {1 1}

test size-r1-body-rising {a coefficient that raises the body at 125 C leaves the length to model 0} -body {
    antler::bandgap::size_r1 [dict replace $design body_tc1_base 2e-3 body_tc1_per_ohm 0.0] $data $corners 1.41
} -result {1 14.2300}

test size-r1-short {segments under the least length fail} -body {
    antler::bandgap::size_r1 [dict replace $flat segment_length_min 15] $data $corners 1.41
} -returnCodes error -result {R1 of width 1.41 needs segments of 14.2300 um, under the least 15 um}

test size-r1-least-inside {segments at the least length pass} -body {
    antler::bandgap::size_r1 [dict replace $flat segment_length_min 14.23] $data $corners 1.41
} -result {1 14.2300}

test size-r1-least-past {segments 0.01 um under the least length fail} -body {
    antler::bandgap::size_r1 [dict replace $flat segment_length_min 14.24] $data $corners 1.41
} -returnCodes error -result {R1 of width 1.41 needs segments of 14.2300 um, under the least 14.24 um}

test size-r1-longest-inside {segments at the longest length keep R1 in one} -body {
    antler::bandgap::size_r1 [dict replace $flat segment_length_max 14.23] $data $corners 1.41
} -result {1 14.2300}

test size-r1-longest-past {a longest length 0.01 um short splits R1 in two} -body {
    antler::bandgap::size_r1 [dict replace $flat segment_length_max 14.22] $data $corners 1.41
} -result {2 7.1000}

# on a 0.001 um grid R1 needs 64 segments of 0.183 um and 63 of 0.187 um
test size-r1-count-inside {64 segments pass} -body {
    antler::bandgap::size_r1 [dict replace $flat length_grid 0.001 segment_length_min 0.1 segment_length_max 0.183] \
        $data $corners 1.41
} -result {64 0.1830}

test size-r1-count-past {more than 64 segments fail} -body {
    antler::bandgap::size_r1 [dict replace $flat length_grid 0.001 segment_length_min 0.1 segment_length_max 0.182] \
        $data $corners 1.41
} -returnCodes error -result {R1 of width 1.41 needs more than 64 segments}

test size-r1-width {a width not characterised fails} -body {
    antler::bandgap::size_r1 $flat $data $corners 0.69
} -returnCodes error -result {the characterisation has no res_xhigh_po of width 0.69}

test size-r1-no-corner {a budget corner not in the corners fails} -body {
    antler::bandgap::size_r1 $flat $data [lrange $corners 0 0] 1.41
} -returnCodes error -result {corner 'ff_hot' is not in the limits file}

test size-r2-whole {a whole ratio needs no trim} -body {
    antler::bandgap::size_r2 $design $data 1.41 {2 10} 9.0
} -result {18 10}

test size-r2-trim {half a segment over is one trim segment} -body {
    antler::bandgap::size_r2 $design $data 1.41 {2 10} 9.25
} -result {18 10 1 4.9800}

test size-r2-trim-nearest {trims of 4.984 and 4.986 um round to the nearest grid step} -body {
    list [antler::bandgap::size_r2 $design $data 1.41 {2 10} [expr {185744.0 / 20080.0}]] \
        [antler::bandgap::size_r2 $design $data 1.41 {2 10} [expr {185746.0 / 20080.0}]]
} -result {{18 10 1 4.9800} {18 10 1 4.9900}}

test size-r2-short-trim {a trim under the least length takes one whole segment with it} -body {
    antler::bandgap::size_r2 $design $data 1.41 {2 10} 9.05
} -result {17 10 1 11.0000}

test size-r2-tolerance-inside {a ratio 0.44e-3 over a whole count needs no trim} -body {
    antler::bandgap::size_r2 $design $data 1.41 {2 10} 9.004
} -result {18 10}

test size-r2-tolerance-past {a ratio 0.56e-3 over a whole count takes a trim} -body {
    antler::bandgap::size_r2 $design $data 1.41 {2 10} 9.005
} -result {17 10 1 10.1000}

# whole sizing at one width. ideal PNPs on flat resistors give vref = VEB1 + G VT ln 8 with I in proportion
# to T, which is concave in T, so the least box tc is at the ratio that makes the ends of the sweep equal
proc ends_ratio {r1} {
    global k_over_q
    set ends [lmap celsius {-40.0 125.0} {
        veb_ideal 1 $celsius [expr {$k_over_q * ($celsius + 273.15) * log(8) / $r1}]
    }]
    expr {([lindex $ends 0] - [lindex $ends 1]) / ($k_over_q * 165.0 * log(8))}
}

proc drawn_of {plan} {
    set r2 0.0
    foreach {count length} [dict get $plan r2] {
        set r2 [expr {$r2 + $count * ($length * 1000.0 + 40.0)}]
    }
    lassign [dict get $plan r1] count length
    expr {$r2 / ($count * ($length * 1000.0 + 40.0))}
}

test size-width-flat {the target levels the sweep's ends, and R2 of R1's segments and one trim is drawn within the tolerance} -body {
    set plan [antler::bandgap::size_width $flat $data $corners 1.41]
    set lengths [lsort -unique [lmap {count length} [lrange [dict get $plan r2] 0 end-2] {set length}]]
    list [dict get $plan r1] [near [dict get $plan target] [ends_ratio 14270.0] 1e-6] $lengths \
        [expr {[llength [dict get $plan r2]] <= 4}] [near [dict get $plan drawn] [drawn_of $plan] 1e-12] \
        [expr {abs([dict get $plan drawn] / [dict get $plan target] - 1) <= 1e-3}]
} -result {{1 14.2300} 1 14.2300 1 1 1}

test size-width-tolerance {a drawn ratio just inside the tolerance passes, and just past it fails} -body {
    set plan [antler::bandgap::size_width $flat $data $corners 1.41]
    set error [expr {abs([dict get $plan drawn] / [dict get $plan target] - 1)}]
    set inside [antler::bandgap::size_width [dict replace $flat ratio_tolerance [expr {$error * 1.01}]] $data $corners 1.41]
    list [expr {[dict get $inside r2] eq [dict get $plan r2]}] \
        [catch {antler::bandgap::size_width [dict replace $flat ratio_tolerance [expr {$error * 0.99}]] $data $corners 1.41} past] \
        [string match {width 1.41: the drawn ratio * is *% off its target *} $past]
} -result {1 1 1}

# a body that loses 5e-3 per volt puts the core's ratio about 1.3e-3 under the level's, past the tolerance
test size-width-feet {R2 is counted at the level against a target moved by the feet, and the drawn ratio meets it} -body {
    set steep [data_of [resistor_of -5e-3]]
    set plan [antler::bandgap::size_width $flat $steep $corners 1.41]
    set level [antler::bandgap::level_ratio $flat $steep $plan]
    list [expr {abs([dict get $plan drawn] / [dict get $plan target] - 1) <= 1e-3}] \
        [expr {abs($level / [dict get $plan target] - 1) > 1e-3}] \
        [near [dict get $plan drawn] [antler::bandgap::plan_ratio $flat $steep $plan] 1e-12]
} -result {1 1 1}

test size-width-passes-inside {two passes settle R2} -setup {
    set saved $antler::bandgap::plan_iterations
    set antler::bandgap::plan_iterations 2
} -body {
    dict get [antler::bandgap::size_width $flat $data $corners 1.41] r1
} -cleanup {
    set antler::bandgap::plan_iterations $saved
} -result {1 14.2300}

test size-width-passes-past {one pass does not settle R2, and fails} -setup {
    set saved $antler::bandgap::plan_iterations
    set antler::bandgap::plan_iterations 1
} -body {
    antler::bandgap::size_width $flat $data $corners 1.41
} -cleanup {
    set antler::bandgap::plan_iterations $saved
} -returnCodes error -result {width 1.41: the segments of R2 did not settle in 1 passes}

test size-width-no-sweep {a design without its tc sweep fails} -body {
    antler::bandgap::size_width [dict remove $flat tc_sweep] $data $corners 1.41
} -returnCodes error -match glob -result {*tc_sweep*}

# size over widths: 2.85 um of 500 ohm/um and 30 ohm heads beside 1.41 um
set wide $res
dict set wide fit 2.85 {slope {500.0 0.0 0.0} intercept {30.0 0.0 0.0} voltage 0.0}
set two_widths [data_of $wide]
proc narrow_sigma {} {
    global flat two_widths corners
    dict get [antler::bandgap::resistor_sigma $flat $two_widths [antler::bandgap::size_width $flat $two_widths $corners 1.41]] total
}

test size-narrowest {the narrowest width within the budget is taken, in both orders of the widths} -body {
    lmap widths {{1.41 2.85} {2.85 1.41}} {
        set plan [antler::bandgap::size [dict replace $flat res_widths $widths budget_sigma_resistor 1.0] $two_widths $corners]
        list [dict get $plan width] [llength [dict get $plan tried]]
    }
} -result {{1.41 1} {1.41 1}}

test size-budget-inside {a budget just over the narrow width's sigma takes it} -body {
    set budget [expr {[narrow_sigma] * (1 + 1e-9)}]
    dict get [antler::bandgap::size [dict replace $flat res_widths {2.85 1.41} budget_sigma_resistor $budget] \
        $two_widths $corners] width
} -result 1.41

test size-budget-past {a budget just under the narrow width's sigma takes the next width} -body {
    set budget [expr {[narrow_sigma] * (1 - 1e-9)}]
    set plan [antler::bandgap::size [dict replace $flat res_widths {2.85 1.41} budget_sigma_resistor $budget] \
        $two_widths $corners]
    list [dict get $plan width] [lmap pair [dict get $plan tried] {lindex $pair 0}] \
        [expr {[dict get $plan sigma total] <= $budget}]
} -result {2.85 {1.41 2.85} 1}

test size-none {a budget under every width's sigma fails} -body {
    antler::bandgap::size [dict replace $flat res_widths {1.41 2.85} budget_sigma_resistor 1e-9] $two_widths $corners
} -returnCodes error -match glob -result {no width meets the resistor share of the vref sigma budget: {1.41 *} {2.85 *}}

test size-garbled-width {a width not characterised fails} -body {
    antler::bandgap::size [dict replace $flat res_widths {1.41 0.69} budget_sigma_resistor 1e-9] $two_widths $corners
} -returnCodes error -result {the characterisation has no res_xhigh_po of width 0.69}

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

test verdict-nan {a NaN value or limit fails} -body {
    list [catch {antler::sizing::verdict NaN 40} value] $value [catch {antler::sizing::verdict 39.0 NaN} limit] $limit
} -result {1 {verdict: 'NaN' against '40' is not two numbers} 1 {verdict: '39.0' against 'NaN' is not two numbers}}

test verdict-inf {an infinite value fails, either sign} -body {
    list [catch {antler::sizing::verdict Inf 40}] [catch {antler::sizing::verdict -Inf 40}]
} -result {1 1}

# the report's verdict of each corner, with every box tc at 30 ppm/C but one at ff_hot
set report_data $data
foreach name {tt ff_hot} {
    foreach unit {1 8} {
        dict set report_data $name pnp fit $unit is 1e-17
        dict set report_data $name pnp fit $unit residual 1e-6
    }
    dict set report_data $name res fit 1.41 residual 1e-5
}

proc report_of {source model value} {
    global design report_data corners
    set plan {width 1.41 r1 {1 10} r2 {9 10} target 9.0 drawn 9.0 tried {{1.41 1e-3}}
        sigma {total 1e-3 shares {r1 {relative 1e-3 sensitivity 1.0 sigma 1e-3}}}}
    set row {vref0 1.2 vref1 1.2 current0 5e-6 current1 5e-6 current_corner0 5e-6 current_corner1 5e-6
        tc0 30 tc1 30 best_ratio0 9.0 best_ratio1 9.0}
    set equations [dict create tt $row ff_hot $row]
    set ngspice {tt {tc0 30 tc1 30} ff_hot {tc0 30 tc1 30}}
    dict set $source ff_hot tc$model $value
    antler::sizing::report [dict merge $design {amp_share_solved 0.85 budget_sigma_amplifier 6e-3}] \
        $report_data $corners $plan $equations $ngspice $::report_amplifier
}

set report_amplifier {
    solved {width 30.00 pair 3e-4 load 2.5e-4 input 3.905e-4 limit 4.45e-4 pair_gmid 24.0 load_gmid 8.5}
    currents {bias 6.3e-7 tail 1.9e-6 side 9.5e-7}
    shares {{resistor ratio} 3e-3 {amplifier input pair} 4e-3}
    limit 0.010 total {total 0.005 verdict within} largest {{amplifier input pair} 4e-3} share 5.2e-4
}

proc verdicts {text} {
    lmap name {tt ff_hot} {
        regexp -line "^\\| $name \\|(?:\[^|\]*\\|){8} (\\w+) \\|" $text -> verdict
        set verdict
    }
}

test report-verdict-past {40.001 ppm/C in either model, from the equations or ngspice, puts its corner over} -body {
    lmap {source model} {equations 0 equations 1 ngspice 0 ngspice 1} {verdicts [report_of $source $model 40.001]}
} -result [lrepeat 4 {within over}]

test report-verdict-inside {40 ppm/C in any place leaves every corner within} -body {
    lmap {source model} {equations 0 equations 1 ngspice 0 ngspice 1} {verdicts [report_of $source $model 40.0]}
} -result [lrepeat 4 {within within}]

test report-worst {the report names the worst of the equations and of ngspice apart} -body {
    set text [report_of ngspice 1 38.5]
    list [regexp -line {^\| worst box tc, equations \| 30\.00 ppm/C at tt, as ngspice evaluates the kit \|$} $text] \
        [regexp -line {^\| worst box tc, ngspice \| 38\.50 ppm/C at ff_hot, with the card's body coefficient \|$} $text]
} -result {1 1}

test report-budget {the report prints each share of the vref sigma budget, the total against the limit and the pair} -body {
    set text [report_of equations 0 30.0]
    list [regexp -line {^\| resistor ratio \| 3\.000 \|$} $text] [regexp -line {^\| amplifier input pair \| 4\.000 \|$} $text] \
        [regexp -line {^\| all, root sum of squares \| 5\.000, limit 10\.0, within \|$} $text] \
        [regexp {The largest share is the amplifier input pair\. The pair's units are 30\.00 um wide} $text]
} -result {1 1 1 1}

test report-garbled {a box tc that is no number fails} -body {
    report_of ngspice 0 3O.0
} -returnCodes error -match glob -result {*3O.0*}

# measure, with ngspice replaced by curves that rise by 1 mV at tt and 2 mV at ff_hot, 1 mV more in model 1
proc fake_run_core {root design corner sizes name {model 0}} {
    lappend ::fake_calls [list [dict get $corner name] $name $model $sizes]
    set rise [expr {([dict get $corner name] eq "tt" ? 1 : 2) + $model}]
    set temps [antler::char::sweep_points -40 125 5]
    dict create temps $temps vref [lmap celsius $temps {expr {1.2 + $rise * 1e-3 * ($celsius + 40) / 165.0}}]
}

test measure-fake {each corner and model is run on the plan's sizes and takes the box tc of its vref} -setup {
    rename ::antler::checks::run_core ::antler::checks::real_run_core
    interp alias {} ::antler::checks::run_core {} fake_run_core
    set ::fake_calls {}
} -body {
    set rows [antler::sizing::measure $root $design $corners {width 1.41 r1 {2 10} r2 {18 10 1 5}}]
    set checks {}
    foreach {name rise} {tt 1 ff_hot 2} {
        foreach model {0 1} {
            set step [expr {($rise + $model) * 1e-3}]
            lappend checks [near [dict get $rows $name tc$model] [expr {1e6 * $step / ((1.2 + $step / 2) * 165)}] 1e-9]
        }
    }
    list $checks [lmap call $::fake_calls {lrange $call 0 2}] [lindex $::fake_calls 0 3]
} -cleanup {
    interp alias {} ::antler::checks::run_core {}
    rename ::antler::checks::real_run_core ::antler::checks::run_core
} -result {{1 1 1 1} {{tt size_tt_0 0} {tt size_tt_1 1} {ff_hot size_ff_hot_0 0} {ff_hot size_ff_hot_1 1}} {res_width 1.41 r1_segments {2 10} r2_segments {18 10 1 5}}}

test measure-garbled {a run whose vref holds no number fails} -setup {
    rename ::antler::checks::run_core ::antler::checks::real_run_core
    proc ::antler::checks::run_core {args} {
        dict create vref {1.2 1.2O 1.21}
    }
} -body {
    antler::sizing::measure $root $design $corners {width 1.41 r1 {2 10} r2 {18 10 1 5}}
} -cleanup {
    rename ::antler::checks::run_core {}
    rename ::antler::checks::real_run_core ::antler::checks::run_core
} -returnCodes error -result {box tc: value '1.2O' is not a number}

# one real corner: ngspice runs the core on the committed sizes and the characterisation of tt
test measure-ngspice-tt {at tt the ngspice box tc of each model is within the check's limit of the equations} -body {
    set scratch [file join $root build test measure]
    file delete -force $scratch
    file mkdir [file join $scratch char]
    file copy [file join $root char core_ideal.sp] [file join $scratch char]
    set real [antler::design::load [file join $root design bandgap.tcl]]
    set tt [antler::limits::corner [antler::limits::corners [file join $root [dict get $real limits_file]]] tt]
    set sizes [antler::design::load [file join $root design bandgap.sizes.tcl]]
    set plan [dict create width [dict get $sizes res_width] r1 [dict get $sizes r1_segments] r2 [dict get $sizes r2_segments]]
    set measured [antler::sizing::measure $scratch $real [list $tt] $plan]
    set data [antler::char::load [file join $root build char] tt]
    set temps [antler::char::sweep_points {*}[dict get $real tc_sweep]]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    lmap model {0 1} {
        set vrefs [lmap point [antler::bandgap::curve $real $data tt $plan $model $temps] {lindex $point 1}]
        expr {abs([dict get $measured tt tc$model] - [antler::bandgap::box_tc $vrefs $span]) <= [dict get $real predict_tc_ppm]}
    }
} -result {1 1}

cleanupTests
