package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set antler [file join $root bin antler]
set cases [file join $root tests cases]

proc antler {args} {
    global antler
    set status [catch {exec [info nameofexecutable] $antler {*}$args 2>@1} output]
    return [list $status $output]
}

test cli-usage {no command fails} -body {
    lindex [antler] 0
} -result 1

test dveb-missing-netlist {a missing netlist fails} -body {
    antler dveb [file join $cases nothere.spice]
} -match glob -result {1 {antler dveb: netlist * cannot be read*}}

test dveb-cut-netlist {a netlist cut off mid-line fails} -body {
    antler dveb [file join $cases pnp_array_cut.spice]
} -match glob -result {1 {antler dveb: ngspice run *}}

test dveb-one-to-seven {a 1:7 array fails the bench at 50.3 mV} -body {
    antler dveb [file join $cases pnp_array_1to7.spice]
} -match glob -result {1 {pnp_array delta VEB: 50.* mV * hand value 53.785 mV, -*: fail*}}

cleanupTests
