package require Tcl 8.6

namespace eval ::antler {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $library]]
}

# a finite number. tcl reads nan and inf as doubles, and compares nan as false without an error
proc ::antler::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

# sample standard deviation of finite values
proc ::antler::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma: $count value(s) are too few"
    }
    foreach value $values {
        if {![finite $value]} {
            error "sigma: sample '$value' is not a number"
        }
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

source [file join $::antler::library spice.tcl]
source [file join $::antler::library pnp.tcl]
source [file join $::antler::library limits.tcl]
source [file join $::antler::library design.tcl]
source [file join $::antler::library char.tcl]
source [file join $::antler::library mos.tcl]
source [file join $::antler::library bandgap.tcl]
source [file join $::antler::library sizing.tcl]
source [file join $::antler::library checks.tcl]
source [file join $::antler::library resarray.tcl]
source [file join $::antler::library amp.tcl]
source [file join $::antler::library offset.tcl]
source [file join $::antler::library ampbench.tcl]
source [file join $::antler::library core.tcl]
source [file join $::antler::library extracted.tcl]
source [file join $::antler::library corebench.tcl]

package provide antler 0.1
