package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib antler spice.tcl]

set cases [file join $root tests cases]
set runs [file join $root build test spice]

proc deck {name} {
    global cases
    set channel [open [file join $cases $name.sp] r]
    set text [read $channel]
    close $channel
    return $text
}

# a real run, against the hand value 1.8 V * 1k / 4k
test run-divider {the divider prints 0.45 V} -body {
    dict get [antler::spice::run [file join $runs divider] [deck divider] {vout}] vout
} -result 4.500000e-01

test run-folder {the run folder holds the deck, its log and one thread} -body {
    set folder [file join $runs divider]
    set channel [open [file join $folder .spiceinit] r]
    set init [read $channel]
    close $channel
    list [file exists [file join $folder deck.sp]] [file exists [file join $folder run.log]] \
        [regexp {set num_threads=1} $init] [regexp {set rndseed=1\M} $init] \
        [regexp {set ngbehavior=hsa} $init]
} -result {1 1 1 1 1}

test run-no-mode {a run without a compatibility mode writes none} -body {
    set folder [file join $runs divider_plain]
    set vout [dict get [antler::spice::run $folder [deck divider] {vout} "" ""] vout]
    set channel [open [file join $folder .spiceinit] r]
    set init [read $channel]
    close $channel
    list [expr {abs($vout - 0.45) < 1e-9}] [regexp {ngbehavior} $init]
} -result {1 0}

test run-unknown-mode {a compatibility mode other than hsa or none fails} -body {
    antler::spice::run [file join $runs divider_mode] [deck divider] {vout} "" ps
} -returnCodes error -match glob -result {*compatibility mode 'ps' is not hsa or none}

test run-alarm-words {a title and echo lines with alarming words pass} -body {
    dict get [antler::spice::run [file join $runs alarm_words] [deck runner_alarm_words] {vout}] vout
} -result 4.500000e-01

# the root of 2.8 = c/1k + atan(c - 5) + atan(5) is 11.376 V
test run-gmin-stepping {a run that fails gmin stepping and converges by source stepping passes} -body {
    set vout [dict get [antler::spice::run [file join $runs gmin] [deck runner_gmin_stepping] {vout}] vout]
    set channel [open [file join $runs gmin run.log] r]
    set log [read $channel]
    close $channel
    list [regexp -line {^Warning: Dynamic gmin stepping failed$} $log] \
        [regexp -line {^Warning: singular matrix: } $log] \
        [regexp -line {^Note: Source stepping completed$} $log] \
        [expr {abs($vout - 11.376) < 0.005}]
} -result {1 1 1 1}

# runs that must fail
# a run of the same deck twice, each with a gauss draw in its netlist
test run-seed {a netlist's mismatch draw repeats from run to run} -body {
    set first [dict get [antler::spice::run [file join $runs seed_1] [deck runner_seed] {value}] value]
    set second [dict get [antler::spice::run [file join $runs seed_2] [deck runner_seed] {value}] value]
    set channel [open [file join $runs seed_1 deck.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    list [expr {$first == $second}] [lindex $lines 1]
} -result {1 {.option seed=1}}

test run-sample-seeds {two samples draw apart, each repeats, and the default seed is left as it was} -body {
    set two [dict get [antler::spice::run [file join $runs sample_2] [deck runner_seed] {value} 2] value]
    set three [dict get [antler::spice::run [file join $runs sample_3] [deck runner_seed] {value} 3] value]
    set again [dict get [antler::spice::run [file join $runs sample_2] [deck runner_seed] {value} 2] value]
    set default [dict get [antler::spice::run [file join $runs sample_default] [deck runner_seed] {value}] value]
    set first [dict get [antler::spice::run [file join $runs seed_1] [deck runner_seed] {value}] value]
    list [expr {$two != $three}] [expr {$two == $again}] [expr {$default == $first}] $antler::spice::seed
} -result {1 1 1 1}

test run-sample-seed-garbled {a sample seed that is not a positive integer fails} -body {
    list [catch {antler::spice::run [file join $runs sample_zero] [deck runner_seed] {value} 0} zero] $zero \
        [catch {antler::spice::run [file join $runs sample_text] [deck runner_seed] {value} two} text] $text
} -result [list 1 "ngspice run [file join $runs sample_zero]: seed '0' is not a positive integer" \
    1 "ngspice run [file join $runs sample_text]: seed 'two' is not a positive integer"]

test run-title-only {a deck of a title line alone fails} -body {
    antler::spice::run [file join $runs title_only] "title alone" {value}
} -returnCodes error -match glob -result {*the deck has no line after its title}

test run-empty-title {a deck whose first line is blank or spaces fails} -body {
    list [catch {antler::spice::run [file join $runs empty_title] "\n[deck divider]" {vout}} blank] $blank \
        [catch {antler::spice::run [file join $runs empty_title] " \t\n[deck divider]" {vout}} spaces] $spaces
} -result [list 1 "ngspice run [file join $runs empty_title]: the deck's title line is empty" \
    1 "ngspice run [file join $runs empty_title]: the deck's title line is empty"]

test run-short-title {a title of one character runs} -body {
    set text [deck divider]
    dict get [antler::spice::run [file join $runs short_title] "x[string range $text [string first \n $text] end]" {vout}] vout
} -result 4.500000e-01

test run-silent {a run that prints no figure fails} -body {
    antler::spice::run [file join $runs silent] [deck silent] {vout}
} -returnCodes error -match glob -result {*figure vout is missing from the ngspice output*}

test run-garbled {a run that prints a word for its figure fails} -body {
    antler::spice::run [file join $runs garbled] [deck garbled] {vout}
} -returnCodes error -match glob -result {*figure vout is garbled: 'half'*}

test run-missing-include {a missing include fails} -body {
    antler::spice::run [file join $runs include] [deck missing_include] {vout}
} -returnCodes error -match glob -result {*exit 1*}

test run-unknown-subckt {an unknown subcircuit fails} -body {
    antler::spice::run [file join $runs subckt] [deck unknown_subckt] {vout}
} -returnCodes error -match glob -result {*exit 1*}

test run-error-exit-zero {an error that ngspice exits 0 on still fails} -body {
    antler::spice::run [file join $runs vector] [deck missing_vector] {vout}
} -returnCodes error -match glob -result {*Error: RHS "v(nonode)" invalid*}

test run-not-finite {a run whose figure is minus infinity fails} -body {
    antler::spice::run [file join $runs not_finite] [deck runner_not_finite] {vout}
} -returnCodes error -match glob -result {*figure vout is not finite: '-inf'*}

test run-no-convergence {a run with no operating point fails} -body {
    antler::spice::run [file join $runs convergence] [deck runner_no_convergence] {vout}
} -returnCodes error -match glob \
    -result {*exit 1, ngspice reports 'Note: Transient op started'*}

test run-failed-measure {a failed measure fails though the figure is printed} -body {
    antler::spice::run [file join $runs measure] [deck runner_failed_measure] {vout}
} -returnCodes error -match glob \
    -result {*: ngspice reports 'Error: measure  tx  when(WHEN) : out of interval'*}

test run-no-value {a figure printed without a value fails, naming the figure} -body {
    antler::spice::run [file join $runs no_value] [deck runner_no_value] {vout}
} -returnCodes error -match glob \
    -result {*: figure vout has no value, ngspice reports 'Error: &nothere: no such variable.'*}

test run-ignored-line {an instance line that ngspice ignores fails} -body {
    antler::spice::run [file join $runs ignored] [deck runner_ignored_line] {vout}
} -returnCodes error -match glob \
    -result {*: ngspice reports 'Warning: 'r1 in 3k' is not a valid resistor instance line, ignored!'*}

test run-no-program {a missing ngspice fails} -setup {
    set saved $antler::spice::program
    set antler::spice::program [file join $root tests cases no-ngspice-here]
} -body {
    antler::spice::run [file join $runs program] [deck divider] {vout}
} -cleanup {
    set antler::spice::program $saved
} -returnCodes error -match glob -result {*is not on the PATH}

test run-time-out {a run past its guard fails} -setup {
    set saved $antler::spice::guard_seconds
    set antler::spice::guard_seconds 1
} -body {
    antler::spice::run [file join $runs long] [deck long] {vout}
} -cleanup {
    set antler::spice::guard_seconds $saved
} -returnCodes error -match glob -result {*ended after 1 s*}

# figures
test figures-pick {only the names asked for are read} -body {
    antler::spice::figures "a = 1\nb = 2.5e-3\nc = x" {a b}
} -result {a 1 b 2.5e-3}

test figures-twice {a figure printed twice with two values fails} -body {
    antler::spice::figures "a = 1\na = 2" {a}
} -returnCodes error -result {figure a is printed twice, as 1 and 2}

test figures-empty {empty output fails} -body {
    antler::spice::figures "" {a}
} -returnCodes error -result {figure a is missing from the ngspice output}

test figures-cut {a line cut after the sign fails} -body {
    antler::spice::figures "a = " {a}
} -returnCodes error -result {figure a has no value}

test figures-nan {nan fails} -body {
    antler::spice::figures "a = nan" {a}
} -returnCodes error -result {figure a is not finite: 'nan'}

test figures-minus-nan {-nan fails} -body {
    antler::spice::figures "a = -nan" {a}
} -returnCodes error -result {figure a is not finite: '-nan'}

test figures-inf {inf fails} -body {
    antler::spice::figures "a = inf" {a}
} -returnCodes error -result {figure a is not finite: 'inf'}

test figures-minus-inf {-inf fails} -body {
    antler::spice::figures "a = -inf" {a}
} -returnCodes error -result {figure a is not finite: '-inf'}

test figures-other-spellings {other spellings of nan and inf, and an overflow, fail} -body {
    lmap value {NaN Inf -Infinity 1e400} {
        catch {antler::spice::figures "a = $value" {a}} message
        set message
    }
} -result {{figure a is not finite: 'NaN'} {figure a is not finite: 'Inf'} {figure a is not finite: '-Infinity'} {figure a is not finite: '1e400'}}

# error lines, as ngspice 45 prints them
test errors-ngspice {each of ngspice's error lines is found} -body {
    set lines {
        {Error: Could not find include file nothere.spice}
        {ERROR: fatal error in ngspice, exit(1)}
        {Error: unknown subckt: x2 out 0 nosuchcell}
        {    Simulation interrupted due to error!}
        {Error: incomplete or empty netlist}
        {Error on line 3 or its substitute:}
        {  unknown parameter (foo) }
        {could not find a valid modelname}
        {model name is not found}
        {Warning: 'r1 in 3k' is not a valid resistor instance line, ignored!}
        {Error: Transient op failed, timestep too small}
        {doAnalyses: OP:  Timestep too small; trouble with node "b"}
        {op simulation(s) aborted}
        {DC solution failed -}
        {Transient solution failed -}
        {Error: measure  tx  when(WHEN) : out of interval}
        { meas tran tx when v(a)=2 rise=1 failed!}
        { .meas tran tx when v(a)=2 rise=1 failed!}
        {Error: &nothere: no such variable.}
        {Error: RHS "v(nonode)" invalid}
        {Note: Transient op started}
    }
    lmap line $lines {
        expr {[llength [antler::spice::errors $line]] == 1 ? "found" : "missed: $line"}
    }
} -result [lrepeat 21 found]

test errors-warnings {stepping warnings, notes, titles and echoes are not errors} -body {
    antler::spice::errors [join {
        {Warning: Dynamic gmin stepping failed}
        {Warning: True gmin stepping failed}
        {Warning: source stepping failed}
        {Warning: singular matrix:  check node b}
        {Note: vnov: has no value, DC 0 assumed}
        {Note: Transient op finished successfully}
        {Circuit: amplifier offset error bench}
        {offset error budget: no trim step failed}
        {trim code not found in this bench}
    } \n]
} -result {}

# deck fields
test fill-fields {fields are filled} -body {
    antler::spice::fill ".lib @models@ tt\n.temp @temp@" {models /m/lib.spice temp 27}
} -result ".lib /m/lib.spice tt\n.temp 27"

test fill-left-over {a field left unfilled fails} -body {
    antler::spice::fill ".include @netlist@" {models x}
} -returnCodes error -result {deck field @netlist@ is not filled}

# kits
test models-kit {the kit's combined library is found} -body {
    file tail [antler::spice::models sky130A]
} -result sky130.lib.spice

test models-nokit {an unknown kit is refused} -body {
    antler::spice::models nokit
} -returnCodes error -result {kit 'nokit' is not known; known: sky130A}

test models-no-root {a missing PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    antler::spice::models sky130A
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test models-wrong-root {a PDK_ROOT without the kit fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $cases
} -body {
    antler::spice::models sky130A
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit 'sky130A' has no model library at *}

cleanupTests
