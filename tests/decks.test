package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

# every deck of the project takes its models from the runner, which reads the kit's combined
# library, the one signoff loads (review finding RV8)
set decks [lsort [concat [glob -directory [file join $root char] *.sp] [glob -directory [file join $root benches] *.sp]]]
set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# the sign-off benches, whose models and cells signoff itself supplies
set signed {}
foreach {- path} [regexp -all -inline {deck = "([^"]+)"} [antler::char::read_text [file join $root signoff bandgap.toml]]] {
    lappend signed [file join $root $path]
}

# lines of a deck that load models or netlists, each as it is written
proc loads {path} {
    set found {}
    foreach line [split [antler::char::read_text $path] \n] {
        if {[regexp -nocase {^\s*\.(lib|include|inc)\M} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

test decks-found {the project has decks in char and benches} -body {
    expr {[llength $decks] >= 8}
} -result 1

test models-combined {the runner's library is the kit's combined library} -body {
    expr {[antler::spice::models sky130A] eq $combined}
} -result 1

test models-nokit {a kit the runner does not know fails} -body {
    antler::spice::models nokit
} -returnCodes error -match glob -result {kit 'nokit' is not known*}

test signed-found {signoff runs the tc and vref benches} -body {
    lmap path $signed {file tail $path}
} -result {tc.sp vref.sp}

test signed-loads-nothing {a sign-off bench loads no models and no netlist of its own} -body {
    set wrong {}
    foreach deck $signed {
        set text [antler::char::read_text $deck]
        if {[regexp {@\w+@} $text]} {
            lappend wrong "[file tail $deck]: a field"
        }
        foreach line [loads $deck] {
            lappend wrong "[file tail $deck]: $line"
        }
    }
    set wrong
} -result {}

test decks-models-field {every deck of the project's own has the models field, and loads nothing but its fields} -body {
    set wrong {}
    foreach deck $decks {
        if {$deck in $signed} {
            continue
        }
        set text [antler::char::read_text $deck]
        if {[regexp -all {@models@} $text] != 1} {
            lappend wrong "[file tail $deck]: [regexp -all {@models@} $text] models fields"
        }
        foreach line [loads $deck] {
            if {![regexp {^\.(lib @models@ tt|include @\w+@)$} $line]} {
                lappend wrong "[file tail $deck]: $line"
            }
        }
    }
    set wrong
} -result {}

test corner-models-combined {every file a corner's models include lies in the combined library's folder} -body {
    set wrong {}
    foreach {process res cap} {tt nom nom ss high high ff low low sf nom nom fs nom nom tt_mm nom nom} {
        foreach line [split [antler::spice::corner_models sky130A $process $res $cap] \n] {
            if {[regexp {^\.include (\S+)$} $line -> path]
                    && [string first [file dirname $combined]/ $path] != 0} {
                lappend wrong "$process: $path"
            }
        }
    }
    set wrong
} -result {}

test loads-caught {the scan finds a deck that loads the kit's other library} -body {
    set path [makeFile "title\n.lib /somewhere/libs.tech/ngspice/sky130.lib.spice tt\n.end\n" other_library.sp]
    loads $path
} -result {{.lib /somewhere/libs.tech/ngspice/sky130.lib.spice tt}}

cleanupTests
