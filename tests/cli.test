package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set antler [file join $root bin antler]
set cases [file join $root tests cases]
source [file join $root tests common.tcl]

set usage "usage: antler corners\n       antler characterise CORNER\n       antler size\n       antler predictions\n       antler dveb NETLIST\n       antler ratio NETLIST\n       antler amp-runs\n       antler amp-run NAME AMP RES PNP\n       antler amp AMP RES PNP\n       antler block-runs\n       antler block-run NAME NETLIST FULL\n       antler block\n       antler tc-body\n       antler wiring NETLIST\n       antler collapse NETLIST OUTPUT\n       antler sim DECK FIGURE..."

proc antler {args} {
    global antler
    run_command [info nameofexecutable] $antler {*}$args
}

# usage
test cli-usage {no command prints the usage and exits 2} -body {
    antler
} -result [list 2 $usage]

test cli-unknown {an unknown command prints the usage and exits 2} -body {
    antler solve [file join $cases divider.sp]
} -result [list 2 $usage]

test cli-step-arguments {each step with a wrong count of arguments prints the usage and exits 2} -body {
    list [antler corners tt] [antler characterise] [antler characterise tt ss_cold] [antler size tt] [antler predictions tt]
} -result [lrepeat 5 [list 2 $usage]]

# steps
test cli-corners {corners lists the locked corners in file order} -body {
    antler corners
} -result {0 {tt
ss_cold
ss_hot
ff_cold
ff_hot
sf
fs}}

test cli-characterise-unknown {characterise of a corner the limits file lacks exits 1} -body {
    antler characterise nocorner
} -result {1 {antler characterise: corner 'nocorner' is not in the limits file}}

test cli-dveb-arguments {dveb without a netlist or with two prints the usage and exits 2} -body {
    list [antler dveb] [antler dveb [file join $cases pnp_array_1to7.spice] [file join $cases divider.sp]]
} -result [list [list 2 $usage] [list 2 $usage]]

test cli-sim-arguments {sim without a figure prints the usage and exits 2} -body {
    antler sim [file join $cases divider.sp]
} -result [list 2 $usage]

# sim
test sim-divider {sim prints the divider's figure and exits 0} -body {
    antler sim [file join $cases divider.sp] vout
} -result {0 {vout = 4.500000e-01}}

test sim-not-finite {sim of a deck whose figure is not finite exits 1} -body {
    antler sim [file join $cases runner_not_finite.sp] vout
} -match glob -result {1 {antler sim: ngspice run *: figure vout is not finite: '-inf' (see *)}}

# dveb
test dveb-missing-netlist {a missing netlist fails} -body {
    antler dveb [file join $cases nothere.spice]
} -match glob -result {1 {antler dveb: netlist * cannot be read}}

test dveb-cut-netlist {a netlist cut off mid-line fails} -body {
    antler dveb [file join $cases pnp_array_cut.spice]
} -match glob -result {1 {antler dveb: ngspice run *: exit 1, ngspice reports 'Error: Mismatch of .subckt ... .ends statements!', see *}}

test dveb-one-to-seven {a 1:7 array fails the bench at 50.3 mV} -body {
    antler dveb [file join $cases pnp_array_1to7.spice]
} -match glob -result {1 {pnp_array delta VEB: 50.* mV * hand value 53.785 mV, -*: fail}}

# ratio
test amp-arguments {amp with two netlists or four prints the usage and exits 2} -body {
    list [antler amp a b] [antler amp a b c d]
} -result [list [list 2 $usage] [list 2 $usage]]

test amp-runs {the bench's runs are its corners, its sweeps and its samples} -body {
    lassign [antler amp-runs] code text
    set names [split [string trim $text] \n]
    list $code [lrange $names 0 7] [llength $names] [lindex $names end]
} -result {0 {ac_tt ac_ss_cold ac_ss_hot ac_ff_cold ac_ff_hot sweep_tt sweep_ss_cold sweep_ff_cold} 50 sample_40}

test amp-run-unknown {a run the bench does not have fails} -body {
    lassign [antler amp-run ac_nokit [file join $root cells error_amp.spice] [file join $root cells res_array.spice] [file join $root cells pnp_array.spice]] code text
    list $code [string trim $text]
} -result {1 {antler amp-run: amplifier bench: no run named 'ac_nokit'}}

test amp-run-missing-netlist {a run on a netlist that does not exist fails} -body {
    lindex [antler amp-run ac_tt [file join $cases nokit_amp.spice] [file join $cases nokit_res.spice] [file join $cases nokit_pnp.spice]] 0
} -result 1

test amp-missing-netlist {amp on a netlist that does not exist fails and names it} -body {
    lindex [antler amp [file join $cases nokit_amp.spice] [file join $cases nokit_res.spice] [file join $cases nokit_pnp.spice]] 0
} -result 1

test ratio-arguments {ratio without a netlist or with two prints the usage and exits 2} -body {
    list [antler ratio] [antler ratio [file join $cases res_array_short_trim.spice] [file join $cases divider.sp]]
} -result [list [list 2 $usage] [list 2 $usage]]

test ratio-missing-netlist {a missing netlist fails} -body {
    antler ratio [file join $cases nothere.spice]
} -match glob -result {1 {antler ratio: netlist * cannot be read}}

test ratio-short-trim {R2a with its trim 0.3 um short fails the ratio by just over 0.1% and passes the rest} -body {
    lassign [antler ratio [file join $cases res_array_short_trim.spice]] code output
    list $code [regexp -all -line {\| pass \|$} $output] \
        [regexp -line {^\| R2a / R1 against the target ratio \| .* \| -0.1[0-9]*% \| 0.10% \| fail \|$} $output]
} -result {1 5 1}

cleanupTests
