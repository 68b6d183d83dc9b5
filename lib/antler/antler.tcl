package require Tcl 8.6

namespace eval ::antler {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $library]]
}

source [file join $::antler::library spice.tcl]
source [file join $::antler::library pnp.tcl]
source [file join $::antler::library limits.tcl]
source [file join $::antler::library design.tcl]
source [file join $::antler::library char.tcl]
source [file join $::antler::library bandgap.tcl]
source [file join $::antler::library sizing.tcl]
source [file join $::antler::library checks.tcl]
source [file join $::antler::library resarray.tcl]

package provide antler 0.1
