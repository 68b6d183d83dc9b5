package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

set cases [file join $root tests cases]
set work [file join $root build test char]
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# the two-point sweep of the fake logs
set log_temps {-40 -35}
set log_names [antler::char::pnp_names 2]
set log_figures [antler::spice::figures [read_text [file join $cases pnp_log.txt]] $log_names]

# a PNP with every term of the fit, sampled at nine currents a quarter octave apart over the design's sweep
set known {i0 2.5e-6 vg0 1.11 veb0 0.7036 xti 5.6 n 1.0165 n1 0.0096 q 0.0035 q1 0.0023 n2 0.0036 k2 -0.008
    k3 0.0023 c 0.0012}
set terms {vg0 veb0 xti n n1 q q1 n2 k2 k3 c}
set currents [lmap step {-4 -3 -2 -1 0 1 2 3 4} {expr {2.5e-6 * 2.0 ** ($step / 4.0)}}]
set temps [antler::char::sweep_points -40 125 5]

proc pnp_samples_of {fit temps currents} {
    set samples {}
    foreach celsius $temps {
        foreach current $currents {
            lappend samples [list $celsius $current [antler::char::veb $fit $celsius $current]]
        }
    }
    return $samples
}

set samples [pnp_samples_of $known $temps $currents]

# each term of a fit against the known PNP, to a share of its value
proc recovered {fit share} {
    global known terms
    lmap key $terms {
        set value [dict get $known $key]
        expr {abs([dict get $fit $key] - $value) <= $share * abs($value) ? "ok" : "$key [dict get $fit $key]"}
    }
}

# a resistor of slope s27 (1 + a dT + b dT^2) per um and heads h27 (1 + c dT + d dT^2)
set slope_law {1476.5 -2e-5 3e-8}
set intercept_law {48.0 -1.4e-3 -3.7e-5}
set res_temps {-40 27 125}
set res_check 80

proc res_law {length celsius} {
    global slope_law intercept_law
    expr {[antler::char::at_temperature $slope_law $celsius] * $length \
        + [antler::char::at_temperature $intercept_law $celsius]}
}

proc res_table_of {lengths temps} {
    set rows {}
    foreach length $lengths {
        foreach celsius $temps {
            dict set rows $length $celsius [res_law $length $celsius]
        }
    }
    return [dict create 1.41 $rows]
}

# sweep points
test sweep-design {the design's sweep has 34 points from -40 to 125 C} -body {
    set points [antler::char::sweep_points -40 125 5]
    list [llength $points] [lindex $points 0] [lindex $points 1] [lindex $points end]
} -result {34 -40 -35 125}

test sweep-one-point {a sweep that starts where it stops has one point} -body {
    antler::char::sweep_points 27 27 5
} -result 27

test sweep-fraction {a sweep of a fractional step ends on its stop} -body {
    set points [antler::char::sweep_points 0 1 0.1]
    list [llength $points] [near [lindex $points end] 1.0 1e-12]
} -result {11 1}

test sweep-off-step {a sweep that does not end on a step fails} -body {
    antler::char::sweep_points -40 125 7.0
} -returnCodes error -result {temperature sweep '-40 125 7.0' does not end on a step}

test sweep-off-step-whole {a sweep of whole numbers that does not end on a step fails} -body {
    antler::char::sweep_points -40 125 7
} -returnCodes error -result {temperature sweep '-40 125 7' does not end on a step}

test sweep-falling {a falling sweep fails} -body {
    antler::char::sweep_points 125 -40 5
} -returnCodes error -result {temperature sweep '125 -40 5' does not rise}

test sweep-zero-step {a zero step fails} -body {
    antler::char::sweep_points -40 125 0
} -returnCodes error -result {temperature sweep '-40 125 0' does not rise}

test sweep-garbled {a garbled bound fails} -body {
    antler::char::sweep_points -40 125C 5
} -returnCodes error -result {temperature sweep '-40 125C 5' is not three numbers}

test sweep-missing {a missing step fails} -body {
    antler::char::sweep_points -40 125 ""
} -returnCodes error -result {temperature sweep '-40 125 ' is not three numbers}

# PNP deck and its figures
test pnp-levels {nine levels a to i from half to twice the design current, a quarter octave apart} -body {
    set levels $antler::char::levels
    set steps {-4 -3 -2 -1 0 1 2 3 4}
    list [dict keys $levels] [lmap scale [dict values $levels] step $steps {near $scale [expr {2.0 ** ($step / 4.0)}] 5e-5}]
} -result {{a b c d e f g h i} {1 1 1 1 1 1 1 1 1}}

test pnp-names {the count first, then each point's temperature and eighteen VEBs, one unit first} -body {
    set names [antler::char::pnp_names 2]
    list [llength $names] [lrange $names 0 2] [lrange $names 10 12] [lindex $names 20] [lindex $names end]
} -result {39 {points temp_0 veb_e1a_0} {veb_e1i_0 veb_e8a_0 veb_e8b_0} temp_1 veb_e8i_1}

test pnp-deck {the project's PNP deck holds one and eight units at each level, with nothing left over} -body {
    set deck [antler::char::pnp_deck [read_text [file join $root char pnp.sp]] /kit/models.spice \
        sky130_fd_pr__pnp_05v5_W3p40L3p40 2.5e-6 {-40 125 5}]
    list [regexp -line {^\.param idesign=2\.5e-6$} $deck] [regexp -line {^dc temp -40 125 5$} $deck] \
        [regexp -all {sky130_fd_pr__pnp_05v5_W3p40L3p40} $deck] \
        [regexp -line {^ie1a 0 e1a dc \{0\.5000\*idesign\}$} $deck] \
        [regexp -line {^ie8i 0 e8i dc \{2\.0000\*idesign\}$} $deck] \
        [regexp -all -line {^xqe8e_[1-8] 0 0 e8e sky130_fd_pr__pnp_05v5_W3p40L3p40$} $deck] \
        [regexp -all -line {^xqe1e_1 0 0 e1e sky130_fd_pr__pnp_05v5_W3p40L3p40$} $deck] \
        [regexp -line {^\s*foreach node e1a e1b e1c e1d e1e e1f e1g e1h e1i e8a e8b e8c e8d e8e e8f e8g e8h e8i$} $deck] \
        [regexp {@} $deck]
} -result {1 1 81 1 1 8 1 1 0}

test pnp-log {a whole log gives every figure} -body {
    list [dict size $log_figures] [dict get $log_figures points] [dict get $log_figures veb_e8i_1]
} -result {39 2.0000000000e+00 7.8536749880e-01}

test pnp-log-cut {a log cut short fails, naming the first figure it lacks} -body {
    antler::spice::figures [read_text [file join $cases pnp_log_cut.txt]] $log_names
} -returnCodes error -result {figure veb_e8a_1 is missing from the ngspice output}

test pnp-log-cut-mid-line {a log cut after a figure's sign fails} -body {
    antler::spice::figures [read_text [file join $cases pnp_log_no_value.txt]] $log_names
} -returnCodes error -result {figure veb_e8i_1 has no value}

test pnp-log-garbled {a log with a garbled value fails, naming the figure} -body {
    antler::spice::figures [read_text [file join $cases pnp_log_garbled.txt]] $log_names
} -returnCodes error -result {figure veb_e1e_0 is garbled: '0.70.1'}

# PNP samples
test samples-log {the log's figures give eighteen samples of each unit count} -body {
    set rows [antler::char::pnp_samples $log_figures $log_temps 2.5e-6]
    list [dict keys $rows] [llength [dict get $rows 1]] [llength [dict get $rows 8]] \
        [lindex [dict get $rows 1] 0] [lindex [dict get $rows 8] end]
} -result {{1 8} 18 18 {-4.000000000e+01 1.25e-6 8.0865697434e-01} {-3.500000000e+01 5e-6 7.8536749880e-01}}

test samples-points {a point count other than the sweep's fails} -body {
    antler::char::pnp_samples [dict replace $log_figures points 3.0] $log_temps 2.5e-6
} -returnCodes error -result {pnp sweep has 3.0 points, not 2}

test samples-temperature-inside {a temperature 5e-7 C off its place passes} -body {
    set rows [antler::char::pnp_samples [dict replace $log_figures temp_1 -34.9999995] $log_temps 2.5e-6]
    llength [dict get $rows 1]
} -result 18

test samples-temperature-past {a temperature 2e-6 C off its place fails} -body {
    antler::char::pnp_samples [dict replace $log_figures temp_1 -34.999998] $log_temps 2.5e-6
} -returnCodes error -result {pnp sweep point 1 is at -34.999998 C, not -35 C}

test samples-swapped {two temperatures swapped fail} -body {
    antler::char::pnp_samples [dict replace $log_figures temp_0 -35 temp_1 -40] $log_temps 2.5e-6
} -returnCodes error -result {pnp sweep point 0 is at -35 C, not -40 C}

test samples-veb-top {a VEB of 1.5 V passes} -body {
    set rows [antler::char::pnp_samples [dict replace $log_figures veb_e8e_1 1.5] $log_temps 2.5e-6]
    lindex [dict get $rows 8] 13
} -result {-3.500000000e+01 2.5e-6 1.5}

test samples-veb-high {a VEB just over 1.5 V fails} -body {
    antler::char::pnp_samples [dict replace $log_figures veb_e8e_1 1.5001] $log_temps 2.5e-6
} -returnCodes error -result {pnp sweep: VEB of 8 unit(s) at -3.500000000e+01 C is 1.5001 V}

test samples-veb-zero {a VEB of zero fails} -body {
    antler::char::pnp_samples [dict replace $log_figures veb_e1a_0 0.0] $log_temps 2.5e-6
} -returnCodes error -result {pnp sweep: VEB of 1 unit(s) at -4.000000000e+01 C is 0.0 V}

test samples-veb-garbled {a garbled VEB fails} -body {
    antler::char::pnp_samples [dict replace $log_figures veb_e1e_0 0.70.1] $log_temps 2.5e-6
} -returnCodes error -match glob -result {*0.70.1*}

test samples-missing {a figure missing from the dictionary fails} -body {
    antler::char::pnp_samples [dict remove $log_figures veb_e8i_1] $log_temps 2.5e-6
} -returnCodes error -match glob -result {*veb_e8i_1*}

# PNP fit
test basis-reference {at 27 C and I0 only the VEB0 term of the eleven is left} -body {
    lmap value [antler::char::pnp_basis 27.0 2.5e-6 2.5e-6] {expr {abs($value) < 1e-15 ? 0 : $value}}
} -result {0 1.0 0 0 0 0 0 0 0 0 0}

test veb-reference {VEB at 27 C and I0 is VEB0} -body {
    antler::char::veb $known 27.0 2.5e-6
} -result 0.7036

test veb-hand {VEB at 27 C and twice I0 adds VT (N ln 2 + Q ln 2 squared + C ln 2 cubed)} -body {
    set vt [expr {8.617333262e-5 * 300.15}]
    set x [expr {log(2)}]
    set hand [expr {0.7036 + $vt * (1.0165 * $x + 0.0035 * $x ** 2 + 0.0012 * $x ** 3)}]
    near [antler::char::veb $known 27.0 5e-6] $hand 1e-15
} -result 1

test veb-hand-hot {VEB at 125 C and half I0 takes every term} -body {
    set kelvins 398.15
    set vt [expr {8.617333262e-5 * $kelvins}]
    set x [expr {log(0.5)}]
    set d [expr {($kelvins - 300.15) / 300.15}]
    set hand [expr {1.11 * (1 - $kelvins / 300.15) + 0.7036 * $kelvins / 300.15 - 5.6 * $vt * log($kelvins / 300.15) \
        + $vt * (1.0165 * $x + 0.0096 * $x * $d + 0.0035 * $x ** 2 + 0.0023 * $x ** 2 * $d + 0.0036 * $x * $d ** 2 \
        + 0.0012 * $x ** 3) - 0.008 * $d ** 2 + 0.0023 * $d ** 3}]
    near [antler::char::veb $known 125.0 1.25e-6] $hand 1e-15
} -result 1

test veb-zero-current {a zero current fails} -body {
    antler::char::veb $known 27.0 0
} -returnCodes error -result {veb: current 0 is not positive}

test veb-missing-term {a fit without one of the eleven terms fails} -body {
    antler::char::veb [dict remove $known k3] 27.0 2.5e-6
} -returnCodes error -result {veb: the fit has no term k3}

test fit-recovers {the fit recovers the eleven terms the samples were made from} -body {
    recovered [antler::char::fit_pnp $samples 2.5e-6] 1e-6
} -result [lrepeat 11 ok]

test fit-residual {the fit of exact samples leaves a residual under 1 nV} -body {
    expr {[dict get [antler::char::fit_pnp $samples 2.5e-6] residual] < 1e-9}
} -result 1

test fit-saturation {IS is I0 exp(-VEB0 / (N VT0))} -body {
    set hand [expr {2.5e-6 * exp(-0.7036 / (1.0165 * 8.617333262e-5 * 300.15))}]
    expr {abs([dict get [antler::char::fit_pnp $samples 2.5e-6] is] / $hand - 1.0) < 1e-9}
} -result 1

test fit-count-inside {twenty-two samples, twice the terms, pass} -body {
    set few [lrange [pnp_samples_of $known {-40 0 27 60 90 125} [lrange $currents 0 3]] 0 21]
    recovered [antler::char::fit_pnp $few 2.5e-6] 1e-6
} -result [lrepeat 11 ok]

test fit-count-past {twenty-one samples fail} -body {
    antler::char::fit_pnp [lrange [pnp_samples_of $known {-40 0 27 60 90 125} [lrange $currents 0 3]] 0 20] 2.5e-6
} -returnCodes error -result {pnp fit: 21 samples are too few}

test fit-four-currents {four currents over the sweep recover every term} -body {
    recovered [antler::char::fit_pnp [pnp_samples_of $known $temps {1.25e-6 2.5e-6 3.5e-6 5e-6}] 2.5e-6] 1e-6
} -result [lrepeat 11 ok]

test fit-three-currents {three currents fail} -body {
    antler::char::fit_pnp [pnp_samples_of $known $temps {1.25e-6 2.5e-6 5e-6}] 2.5e-6
} -returnCodes error -result {pnp fit: the samples hold 3 currents, and four are needed}

test fit-three-currents-spelt-four-ways {three currents, one written two ways, fail} -body {
    antler::char::fit_pnp [pnp_samples_of $known $temps {1.25e-6 2.5e-6 5e-6 5.0e-6}] 2.5e-6
} -returnCodes error -result {pnp fit: the samples hold 3 currents, and four are needed}

test fit-five-temperatures {five temperatures at the nine currents recover every term} -body {
    recovered [antler::char::fit_pnp [pnp_samples_of $known {-40 0 27 60 125} $currents] 2.5e-6] 1e-6
} -result [lrepeat 11 ok]

test fit-four-temperatures {four temperatures fail, since five terms depend on temperature alone} -body {
    antler::char::fit_pnp [pnp_samples_of $known {-40 0 60 125} $currents] 2.5e-6
} -returnCodes error -result {pnp fit: the samples hold 4 temperatures, and five are needed}

test fit-four-temperatures-spelt-five-ways {four temperatures, one written two ways, fail} -body {
    antler::char::fit_pnp [pnp_samples_of $known {-40 -40.0 0 60 125} $currents] 2.5e-6
} -returnCodes error -result {pnp fit: the samples hold 4 temperatures, and five are needed}

test fit-garbled {a sample with a garbled VEB fails} -body {
    antler::char::fit_pnp [lreplace $samples 5 5 {-40 5e-6 0.70.1}] 2.5e-6
} -returnCodes error -result {pnp fit: sample '-40 5e-6 0.70.1' is not numeric}

test fit-short-sample {a sample of two numbers fails} -body {
    antler::char::fit_pnp [lreplace $samples 5 5 {-40 5e-6}] 2.5e-6
} -returnCodes error -result {pnp fit: sample '-40 5e-6' is not {celsius current veb}}

test fit-long-sample {a sample of four numbers fails} -body {
    antler::char::fit_pnp [lreplace $samples 5 5 {-40 5e-6 0.8 0.8}] 2.5e-6
} -returnCodes error -result {pnp fit: sample '-40 5e-6 0.8 0.8' is not {celsius current veb}}

# residual limit of the PNP fit
test residual-inside {a residual of 2.99 uV passes a 3 uV limit} -body {
    antler::char::check_residual {residual 2.99e-6} 3e-6 8 tt
} -result 2.99e-6

test residual-at {a residual at the limit passes} -body {
    antler::char::check_residual {residual 3e-6} 3e-6 8 tt
} -result 3e-6

test residual-past {a residual of 3.01 uV fails a 3 uV limit, naming the units and the corner} -body {
    antler::char::check_residual {residual 3.01e-6} 3e-6 8 ss_hot
} -returnCodes error -result {pnp fit of 8 unit(s) at ss_hot is 3.01 uV off a sample, over 3.00 uV}

test residual-fit {a fit of the known PNP passes the design's limit, and a sample 10 uV off fails it} -body {
    set design [antler::design::load [file join $root design bandgap.tcl] pnp_fit_residual_max]
    set limit [dict get $design pnp_fit_residual_max]
    set off [lreplace $samples 100 100 [lreplace [lindex $samples 100] 2 2 [expr {[lindex $samples 100 2] + 10e-6}]]]
    list [expr {[antler::char::check_residual [antler::char::fit_pnp $samples 2.5e-6] $limit 1 tt] < 1e-9}] \
        [catch {antler::char::check_residual [antler::char::fit_pnp $off 2.5e-6] $limit 1 tt}]
} -result {1 1}

test residual-not-finite {a residual of NaN or Inf fails} -body {
    lmap value {NaN Inf} {catch {antler::char::check_residual [list residual $value] 3e-6 1 tt}}
} -result {1 1}

test residual-missing {a fit without a residual fails} -body {
    antler::char::check_residual {veb0 0.7} 3e-6 1 tt
} -returnCodes error -result {pnp fit of 1 unit(s) at tt has no residual}

# resistor deck and its figures
test res-names {lengths outermost, then temperatures, then widths, and each level last} -body {
    antler::char::res_names {0.35 1.41} {2 5} {-40 27} {0.5 0.9 1.3}
} -result {r_w0p35_0_0 r_w1p41_0_0 r_w0p35_0_1 r_w1p41_0_1 r_w0p35_1_0 r_w1p41_1_0 r_w0p35_1_1 r_w1p41_1_1 r_w0p35_v0 r_w1p41_v0 r_w0p35_v1 r_w1p41_v1 r_w0p35_v2 r_w1p41_v2}

test res-deck {the project's resistor deck holds each width's foot at the level and sweeps the level} -body {
    set deck [antler::char::res_deck [read_text [file join $root char res.sp]] /kit/models.spice \
        sky130_fd_pr__res_xhigh_po 2.5e-6 0.9 {0.35 1.41} {2 5 10 20} {-40 27 125 80} {0.5 0.9 1.3} 20]
    list [regexp -line {^\.param idesign=2\.5e-6 level=0\.9 len=1$} $deck] \
        [regexp -line {^iw0p35 0 top_w0p35 dc \{idesign\}$} $deck] \
        [regexp -line {^xw1p41 top_w1p41 foot_w1p41 0 sky130_fd_pr__res_xhigh_po w=1\.41 l=\{len\}$} $deck] \
        [regexp -line {^vw0p35 foot_w0p35 0 \{level\}$} $deck] \
        [regexp -line {^foreach length 2 5 10 20$} $deck] [regexp -line {^\s+foreach width w0p35 w1p41$} $deck] \
        [regexp -line {^alterparam len = 20$} $deck] [regexp -line {^foreach volts 0\.5 0\.9 1\.3$} $deck] \
        [regexp {@} $deck]
} -result {1 1 1 1 1 1 1 1 0}

test res-table {figures become width, length and temperature} -body {
    set figures {r_w1p41_0_0 3001.0 r_w1p41_0_1 3002.0 r_w1p41_1_0 7430.0 r_w1p41_1_1 7431.0}
    antler::char::res_table $figures {1.41} {2 5} {27 80}
} -result {1.41 {2 {27 3001.0 80 3002.0} 5 {27 7430.0 80 7431.0}}}

test res-table-zero {a resistance of zero fails} -body {
    set figures {r_w1p41_0_0 3001.0 r_w1p41_0_1 0.0 r_w1p41_1_0 7430.0 r_w1p41_1_1 7431.0}
    antler::char::res_table $figures {1.41} {2 5} {27 80}
} -returnCodes error -result {resistor sweep: w 1.41 l 2 at 80 C gives 0.0 ohm}

test res-table-garbled {a garbled resistance fails} -body {
    set figures {r_w1p41_0_0 3001.0 r_w1p41_0_1 3e3x r_w1p41_1_0 7430.0 r_w1p41_1_1 7431.0}
    antler::char::res_table $figures {1.41} {2 5} {27 80}
} -returnCodes error -match glob -result {*3e3x*}

test res-table-missing {a figure missing from the dictionary fails} -body {
    antler::char::res_table {r_w1p41_0_0 3001.0} {1.41} {2 5} {27 80}
} -returnCodes error -match glob -result {*r_w1p41_0_1*}

# change of the body with the foot's level: 20 um of 1476.5 ohm/um with 48 ohm heads, k per volt from 0.9 V
set level_fits {1.41 {slope {1476.5 0.0 0.0} intercept {48.0 0.0 0.0}}}
proc level_figures {k {levels {0.5 0.9 1.3}}} {
    set figures {}
    set v 0
    foreach volts $levels {
        dict set figures r_w1p41_v$v [expr {29578.0 + 29530.0 * $k * ($volts - 0.9)}]
        incr v
    }
    return $figures
}

test res-voltage-hand {a straight line in the level gives back k, its slope over the body of 20 um} -body {
    set fits [antler::char::res_voltage [level_figures -5.3e-4] $level_fits 1.41 {0.5 0.9 1.3} 20 2e-3]
    list [near [dict get $fits 1.41 voltage] -5.3e-4 1e-12] [dict get $fits 1.41 slope]
} -result {1 {1476.5 0.0 0.0}}

test res-voltage-widths {each width takes its own change} -body {
    set fits [dict set level_fits 0.35 {slope {7372.3 0.0 0.0} intercept {-212.4 0.0 0.0}}]
    set figures [level_figures -5e-4]
    foreach v {0 1 2} volts {0.5 0.9 1.3} {
        dict set figures r_w0p35_v$v [expr {147233.6 + 147446.0 * -4e-4 * ($volts - 0.9)}]
    }
    set fits [antler::char::res_voltage $figures $fits {1.41 0.35} {0.5 0.9 1.3} 20 2e-3]
    list [near [dict get $fits 1.41 voltage] -5e-4 1e-12] [near [dict get $fits 0.35 voltage] -4e-4 1e-12]
} -result {1 1}

test res-voltage-two-levels {two levels fail} -body {
    antler::char::res_voltage [level_figures -5e-4 {0.5 1.3}] $level_fits 1.41 {0.5 1.3} 20 2e-3
} -returnCodes error -result {resistor levels: 2 levels are too few, and three are needed}

# adding d (1, -2, 1) at the three levels leaves the line where it was, so the middle point is 2d off it
proc off_level {share} {
    set figures [level_figures -5e-4]
    set offset [expr {$share * 29578.0 / (2.0 * (1.0 + $share))}]
    foreach v {0 1 2} sign {1 -2 1} {
        dict set figures r_w1p41_v$v [expr {[dict get $figures r_w1p41_v$v] + $sign * $offset}]
    }
    return $figures
}

test res-voltage-line-inside {a level 1.9e-3 off a straight line passes a 2e-3 limit} -body {
    set fits [antler::char::res_voltage [off_level 1.9e-3] $level_fits 1.41 {0.5 0.9 1.3} 20 2e-3]
    near [dict get $fits 1.41 voltage] -5e-4 1e-12
} -result 1

test res-voltage-line-past {a level 2.1e-3 off a straight line fails a 2e-3 limit} -body {
    antler::char::res_voltage [off_level 2.1e-3] $level_fits 1.41 {0.5 0.9 1.3} 20 2e-3
} -returnCodes error -result {resistor levels: width 1.41 at 0.9 V is 0.0021 off a straight line in level}

test res-voltage-missing {a level missing from the figures fails} -body {
    antler::char::res_voltage [dict remove [level_figures -5e-4] r_w1p41_v2] $level_fits 1.41 {0.5 0.9 1.3} 20 2e-3
} -returnCodes error -result {resistor levels: w 1.41 has no figure r_w1p41_v2}

test res-voltage-garbled {a garbled or zero resistance fails} -body {
    list [catch {antler::char::res_voltage [dict replace [level_figures -5e-4] r_w1p41_v1 2.9e4x] $level_fits 1.41 \
            {0.5 0.9 1.3} 20 2e-3} garbled] $garbled \
        [catch {antler::char::res_voltage [dict replace [level_figures -5e-4] r_w1p41_v1 0.0] $level_fits 1.41 \
            {0.5 0.9 1.3} 20 2e-3} zero] $zero
} -result {1 {resistor levels: w 1.41 at 0.9 V gives '2.9e4x' ohm} 1 {resistor levels: w 1.41 at 0.9 V gives '0.0' ohm}}

# quadratic temperature law
test quadratic-recovers {five points on a known law give back p27, a and b} -body {
    set points [lmap celsius {-40 0 27 80 125} {list $celsius [antler::char::at_temperature {100.0 1e-3 2e-6} $celsius]}]
    lassign [antler::char::quadratic $points 27.0] p27 a b
    list [near $p27 100.0 1e-9] [near $a 1e-3 1e-12] [near $b 2e-6 1e-15]
} -result {1 1 1}

test quadratic-order {the same points in reverse order give the same law} -body {
    set points [lmap celsius {-40 0 27 80 125} {list $celsius [antler::char::at_temperature {100.0 1e-3 2e-6} $celsius]}]
    lassign [antler::char::quadratic $points 27.0] p27 a b
    lassign [antler::char::quadratic [lreverse $points] 27.0] q27 c d
    list [near $p27 $q27 1e-9] [near $a $c 1e-14] [near $b $d 1e-17]
} -result {1 1 1}

test quadratic-two-points {two points fail} -body {
    antler::char::quadratic {{-40 99.0} {125 101.0}} 27.0
} -returnCodes error -result {quadratic: 2 points are too few}

test at-temperature-hand {a law at 127 C is p27 (1 + 100 a + 1e4 b)} -body {
    near [antler::char::at_temperature {100.0 1e-3 2e-6} 127.0] 112.0 1e-12
} -result 1

test resistance-hand {resistance is slope times length plus the heads} -body {
    antler::char::resistance {slope {1000.0 0.0 0.0} intercept {50.0 0.0 0.0}} 10 27.0
} -result 10050.0

# resistor fit
test res-fit-recovers {straight lines in length recover slope, intercept and their laws} -body {
    set fit [dict get [antler::char::fit_res [res_table_of {2 5 10 20 40} [concat $res_temps $res_check]] \
        $res_temps $res_check 2e-3] 1.41]
    set slope [dict get $fit slope]
    set intercept [dict get $fit intercept]
    list [near [lindex $slope 0] 1476.5 1e-6] [near [lindex $slope 1] -2e-5 1e-12] [near [lindex $slope 2] 3e-8 1e-14] \
        [near [lindex $intercept 0] 48.0 1e-6] [near [lindex $intercept 1] -1.4e-3 1e-10] \
        [near [lindex $intercept 2] -3.7e-5 1e-12] [expr {[dict get $fit residual] < 1e-12}]
} -result {1 1 1 1 1 1 1}

test res-fit-four {four lengths pass} -body {
    set fits [antler::char::fit_res [res_table_of {2 5 10 20} [concat $res_temps $res_check]] \
        $res_temps $res_check 2e-3]
    near [lindex [dict get $fits 1.41 slope] 0] 1476.5 1e-6
} -result 1

test res-fit-three {three lengths fail} -body {
    antler::char::fit_res [res_table_of {2 5 10} [concat $res_temps $res_check]] $res_temps $res_check 2e-3
} -returnCodes error -result {resistor fit: width 1.41 has 3 lengths, and four are needed}

# adding d (-1, 1, 1, -1) at lengths 1 to 4 leaves the least-squares line where it was, so each
# point is d off it and the largest relative error, d / (R(1) - d), is at length 1
proc off_line {table celsius share} {
    set low [dict get $table 1.41 1 $celsius]
    set offset [expr {$share * $low / (1.0 + $share)}]
    foreach length {1 2 3 4} sign {-1 1 1 -1} {
        dict set table 1.41 $length $celsius [expr {[dict get $table 1.41 $length $celsius] + $sign * $offset}]
    }
    return $table
}

test res-fit-line-inside {points 1.9e-3 off a straight line pass a 2e-3 limit} -body {
    set table [off_line [res_table_of {1 2 3 4} [concat $res_temps $res_check]] 125 1.9e-3]
    set fit [dict get [antler::char::fit_res $table $res_temps $res_check 2e-3] 1.41]
    near [dict get $fit residual] 1.9e-3 1e-9
} -result 1

test res-fit-line-past {points 2.1e-3 off a straight line fail a 2e-3 limit} -body {
    set table [off_line [res_table_of {1 2 3 4} [concat $res_temps $res_check]] 125 2.1e-3]
    antler::char::fit_res $table $res_temps $res_check 2e-3
} -returnCodes error -result {resistor fit: width 1.41 at 125 C is 0.0021 off a straight line in length}

test res-fit-one-point-off {one length 1% off fails} -body {
    set table [res_table_of {2 5 10 20 40} [concat $res_temps $res_check]]
    dict set table 1.41 10 27 [expr {[dict get $table 1.41 10 27] * 1.01}]
    antler::char::fit_res $table $res_temps $res_check 2e-3
} -returnCodes error -match glob -result {resistor fit: width 1.41 at 27 C is * off a straight line in length}

# scaling every length at the check temperature by 1 / (1 - e) keeps the line straight and
# puts each measured value e off the quadratic
proc off_law {table share} {
    global res_check
    dict for {length row} [dict get $table 1.41] {
        dict set table 1.41 $length $res_check [expr {[dict get $row $res_check] / (1.0 - $share)}]
    }
    return $table
}

test res-fit-check-inside {a check temperature 1.9e-3 off the quadratic passes a 2e-3 limit} -body {
    set table [off_law [res_table_of {2 5 10 20 40} [concat $res_temps $res_check]] 1.9e-3]
    dict keys [antler::char::fit_res $table $res_temps $res_check 2e-3]
} -result 1.41

test res-fit-check-past {a check temperature 2.1e-3 off the quadratic fails a 2e-3 limit} -body {
    set table [off_law [res_table_of {2 5 10 20 40} [concat $res_temps $res_check]] 2.1e-3]
    antler::char::fit_res $table $res_temps $res_check 2e-3
} -returnCodes error -match glob -result {resistor fit: width 1.41 length 2 at 80 C is * ohm, and the fit gives *}

test res-fit-no-check {a table without the check temperature fails} -body {
    antler::char::fit_res [res_table_of {2 5 10 20} $res_temps] $res_temps $res_check 2e-3
} -returnCodes error -result {resistor fit: width 1.41 length 2 has no value at 80 C}

# design and data files
test design-load {the project's design file reads, with the PNP array file it sources} -body {
    set design [antler::design::load [file join $root design bandgap.tcl] {kit char_temps res_widths}]
    list [dict get $design kit] [dict get $design char_temps] [dict exists $design limits_file]
} -result {sky130A {-40 125 5} 1}

test design-load-arrays {arrays are left out} -body {
    lsort -stride 2 [antler::design::load [file join $cases design_array.tcl]]
} -result {char_current 2.5e-6 kit sky130A}

test design-load-missing {a missing file fails} -body {
    antler::design::load [file join $cases nothere.tcl]
} -returnCodes error -result "file [file join $cases nothere.tcl] cannot be read"

test design-load-garbled {a file that does not parse fails} -body {
    antler::design::load [file join $cases design_garbled.tcl]
} -returnCodes error -match glob -result "file [file join $cases design_garbled.tcl] cannot be read: *"

test design-load-required {a required name the file does not set fails} -body {
    antler::design::load [file join $cases design_array.tcl] {kit levels}
} -returnCodes error -result "file [file join $cases design_array.tcl] does not set levels"

test design-write-read {written values read back unchanged} -body {
    set values [dict create plain 1.41 spaced {2 10.5} braced "a \{ b" empty "" slashed "c:\\x\\" quoted {"q" $x [y]}]
    antler::design::write [file join $work values.tcl] "written by the char tests" $values
    set read [antler::design::load [file join $work values.tcl]]
    list [lmap name [dict keys $values] {expr {[dict get $read $name] eq [dict get $values $name]}}] \
        [dict size $read] [file exists [file join $work values.tcl.part]]
} -result {{1 1 1 1 1 1} 6 0}

test design-write-first-line {the first line is a comment} -body {
    antler::design::write [file join $work first.tcl] "written by the char tests" {a 1}
    read_text [file join $work first.tcl]
} -result "# written by the char tests\nset a 1\n"

# characterisation files
test load-tt {a corner's two files read} -body {
    set data [antler::char::load [file join $cases char] tt]
    list [dict keys $data] [dict keys [dict get $data tt]] [dict get $data tt pnp fit 8 veb0] \
        [dict get $data tt res fit 1.41 slope]
} -result {tt {pnp res} 0.6491 {1476.5 0.0 0.0}}

test load-missing {a corner never characterised fails, naming the file} -body {
    antler::char::load [file join $cases char] {tt fs}
} -returnCodes error \
    -result "characterisation file [file join $cases char fs pnp.tcl] is missing; run 'make characterise'"

test load-other-corner {a file of another corner fails} -body {
    antler::char::load [file join $cases char] ss_hot
} -returnCodes error -result "characterisation file [file join $cases char ss_hot pnp.tcl] is of corner 'ss_cold'"

test load-no-eight {a file without the fit of eight units fails} -body {
    antler::char::load [file join $cases char] ff_hot
} -returnCodes error -result "characterisation file [file join $cases char ff_hot pnp.tcl] has no fit of 8 unit(s)"

test load-no-table {a resistor file without its table fails} -body {
    antler::char::load [file join $cases char] sf
} -returnCodes error -result "file [file join $cases char sf res.tcl] does not set table"

cleanupTests
