package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set models {n nmodel p pmodel}
set devices {
    bias n 1 8 8 {cb cb vss vss}
    tail n 2 8 8 {tail cb vss vss}
    pair_p n 2 pair 8 {d1 inp tail vss}
    pair_n n 2 pair 8 {d2 inn tail vss}
    load_p p 2 5 10 {n5 x1 vdd vdd}
    load_n p 2 5 10 {n6 x1 vdd vdd}
}
set groups [antler::amp::groups $devices 1.0]
set currents [antler::amp::currents $groups 2.5e-6 8 1]
set pelgrom {nmodel {avt 8e-3 abeta 0 rho 0} pmodel {avt 15e-3 abeta 0 rho 0}}

# gm/ID of 25 for the pair and 10 for the load at any current, so the load gives
# 10/25 * 15 mV um / sqrt(2 * 5 * 10 um2) = 0.600 mV at the input
proc flat {model length density} {
    expr {$model eq "nmodel" ? 25.0 : 10.0}
}

proc solve {share {pelgrom ""} {width_max 40}} {
    global groups currents models
    if {$pelgrom eq ""} {
        set pelgrom $::pelgrom
    }
    antler::offset::solve $groups $currents $pelgrom $models flat $share 10.0 0.5 $width_max
}

# referred offsets
test referred-hand {threshold and current factor terms with their correlation against a hand value} -body {
    near [antler::offset::referred 8e-3 0.01 -0.9 100 25 25] 8.362e-4 1e-7
} -result 1

test referred-load {a device other than the pair enters through its gm/ID over the pair's} -body {
    near [antler::offset::referred 15e-3 0 0 100 25 10] 6e-4 1e-12
} -result 1

test referred-whole-correlation {whole correlation of equal terms leaves no offset} -body {
    antler::offset::referred 4e-3 0.1 1.0 100 25 25
} -result 0.0

test referred-zero-area {a zero gate area fails} -body {
    antler::offset::referred 8e-3 0 0 0 25 25
} -returnCodes error -match glob -result {*area is '0'}

test referred-correlation-garbled {a correlation past one fails} -body {
    antler::offset::referred 8e-3 0 1.5 100 25 25
} -returnCodes error -match glob -result {*correlation '1.5'*}

# the pair solved from the share
test solve-width {the narrowest grid width whose pair meets the share with the load} -body {
    dict get [solve 10e-3] width
} -result 6.50

test solve-meets-share {the solved pair and load together are within the share} -body {
    set solved [solve 10e-3]
    list [expr {[dict get $solved input] <= 1e-3}] [near [dict get $solved load] 6e-4 1e-12]
} -result {1 1}

test solve-load-just-over {a load just over the share on its own fails} -body {
    solve 5.99e-3
} -returnCodes error -match glob -result {*the load alone gives 0.600 mV at the input, over the share of 0.599 mV}

test solve-load-just-under {a load just under the share leaves too little room for any pair up to the largest width} -body {
    solve 6.01e-3
} -returnCodes error -match glob -result {*no pair unit up to 40 um meets the share}

test solve-width-max-just-under {the largest width just under the solved one fails} -body {
    solve 10e-3 "" 6.0
} -returnCodes error -match glob -result {*no pair unit up to 6.0 um*}

test solve-width-max-at {the largest width at the solved one passes} -body {
    dict get [solve 10e-3 "" 6.5] width
} -result 6.50

test solve-missing-coefficient {a missing Pelgrom coefficient fails} -body {
    solve 10e-3 {nmodel {avt 8e-3 abeta 0 rho 0} pmodel {abeta 0 rho 0}}
} -returnCodes error -result {offset budget: no Pelgrom coefficient avt for pmodel}

test solve-missing-device {a device the characterisation lacks fails} -body {
    solve 10e-3 {nmodel {avt 8e-3 abeta 0 rho 0}}
} -returnCodes error -result {offset budget: no Pelgrom coefficient avt for pmodel}

test solve-garbled-coefficient {a garbled Pelgrom coefficient fails} -body {
    solve 10e-3 {nmodel {avt 8e-3 abeta x rho 0} pmodel {avt 15e-3 abeta 0 rho 0}}
} -returnCodes error -result {offset budget: Pelgrom coefficient abeta of nmodel is 'x'}

test solve-negative-share {a share that is not positive fails} -body {
    solve -1e-3
} -returnCodes error -match glob -result {*share is '-1e-3'}

# the budget's total and its largest share
test total-at-limit {shares whose root sum of squares equals the limit are within it} -body {
    antler::offset::total {a 3e-3 b 4e-3} 5e-3
} -result {total 0.005 verdict within}

test total-just-over {the same shares against a limit just under their total are over} -body {
    dict get [antler::offset::total {a 3e-3 b 4e-3} 4.999e-3] verdict
} -result over

test total-each-share-just-over {raising either share by a little takes the total over} -body {
    list [dict get [antler::offset::total {a 3.001e-3 b 4e-3} 5e-3] verdict] \
        [dict get [antler::offset::total {a 3e-3 b 4.001e-3} 5e-3] verdict]
} -result {over over}

test total-garbled {a garbled share fails} -body {
    antler::offset::total {a 3e-3 b nan} 5e-3
} -returnCodes error -result {offset budget: share b is 'nan'}

test total-empty {no shares fail} -body {
    antler::offset::total {} 5e-3
} -returnCodes error -result {offset budget: no shares}

# the largest share, picked as the sizing picks it
proc largest {shares} {
    antler::bandgap::worst [lmap {name sigma} $shares {list $name $sigma}]
}

test largest-first {the largest share is found when listed first} -body {
    largest {b 2e-3 a 1e-3}
} -result {b 2e-3}

test largest-second {the largest share is found when listed second} -body {
    largest {a 1e-3 b 2e-3}
} -result {b 2e-3}

test largest-garbled {a garbled share fails} -body {
    largest {a 1e-3 b x}
} -returnCodes error -result {worst: b has no number but 'x'}

# the amplifier's device groups and currents
test groups-pair-width {the pair's width stands in for "pair"} -body {
    dict get [antler::amp::groups $devices 33.0] pair_n width
} -result 33.0

test groups-bad-type {a device type other than n or p fails} -body {
    antler::amp::groups {bias q 1 8 8 {cb cb vss vss}} 1.0
} -returnCodes error -result {amplifier: device bias has type 'q', not n or p}

test groups-no-units {a device of no units fails} -body {
    antler::amp::groups {bias n 0 8 8 {cb cb vss vss}} 1.0
} -returnCodes error -result {amplifier: device bias has '0' units}

test groups-three-terminals {a device with three terminals fails} -body {
    antler::amp::groups {bias n 1 8 8 {cb cb vss}} 1.0
} -returnCodes error -result {amplifier: device bias has 3 terminals, not 4}

test groups-twice {a device listed twice fails} -body {
    antler::amp::groups {bias n 1 8 8 {cb cb vss vss} bias n 1 8 8 {cb cb vss vss}} 1.0
} -returnCodes error -result {amplifier: device bias is listed twice}

test currents-hand {the bias takes one eighth of both branches, the tail twice that, each side half the tail} -body {
    lmap value [dict values $currents] {format %.4g $value}
} -result {6.25e-07 1.25e-06 6.25e-07}

test currents-unequal-units {tail and bias units of different sizes fail} -body {
    antler::amp::currents [antler::amp::groups {bias n 1 8 8 {a a b b} tail n 2 4 8 {c a b b}} 1.0] 2.5e-6 8 1
} -returnCodes error -match glob -result {*differ in size*}

test per-square {a side's current per square is its current over its whole W/L} -body {
    near [antler::amp::per_square $groups load_p 6.25e-7] 6.25e-7 1e-18
} -result 1

test netlist-dummies {dummies of an n group sit on vss and of a p group on vdd, after the devices} -body {
    set text [antler::amp::netlist $groups {pair_p 1 load_p 1} $models {vdd vss inp inn} test]
    lrange [split [string trim $text] \n] end-2 end
} -result {{xpair_p_dummy_1 vss vss vss vss nmodel w=1.00 l=8.00} {xload_p_dummy_1 vdd vdd vdd vdd pmodel w=5.00 l=10.00} {.ends error_amp}}

test netlist-port-on-no-device {a port on no device fails} -body {
    antler::amp::netlist $groups {} $models {vdd vss inp spare} test
} -returnCodes error -result {amplifier: port spare is on no device}

# the spec row the budget is held to
test spec-max {the vref_sigma row's max is read from the project's limits file} -body {
    antler::limits::spec_max [file join $root signoff bandgap.limits.toml] vref_sigma
} -result 0.010

test spec-max-missing {a row the file does not have fails} -body {
    antler::limits::spec_max [file join $root signoff bandgap.limits.toml] nokit_row
} -returnCodes error -match glob -result {*has 0 spec rows named nokit_row}

test spec-max-no-max {a row without a max fails} -body {
    antler::limits::spec_max [file join $root signoff bandgap.limits.toml] psrr
} -returnCodes error -match glob -result {*spec row psrr has no max}

test spec-max-garbled {a garbled max fails} -body {
    set path [makeFile "\[\[spec\]\]\nname = \"vref_sigma\"\nmax = ten\n" garbled_max.toml]
    antler::limits::spec_max $path vref_sigma
} -returnCodes error -match glob -result {*the max of spec row vref_sigma is 'ten'}

cleanupTests
