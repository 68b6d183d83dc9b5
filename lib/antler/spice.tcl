namespace eval ::antler::spice {
    variable seed 1
    variable program ngspice

    # a run is bounded by the deck's own counts; this only ends a hung process, and fails it
    variable guard_seconds 900

    variable kits {sky130A libs.tech/combined/sky130.lib.spice}

    # ngspice's own error lines, anchored as ngspice prints them, so that no title or echo matches.
    # gmin, source stepping and singular matrix warnings are left out, as ngspice often converges after them.
    # an instance line ignored with a warning is an error, since the run then simulates another circuit.
    variable error_patterns {
        {^Error\M}
        {^ERROR: fatal error}
        {^\s+Simulation interrupted due to error!$}
        {^\s+unknown parameter \(\S+\)\s*$}
        {^could not find a valid modelname$}
        {^model name is not found$}
        {^Warning: '.*' is not a valid \w+ instance line, ignored!$}
        {^(DC|Transient) solution failed -$}
        {^doAnalyses: }
        {^\w+ simulation\(s\) aborted$}
        {(?i)^\s*\.?meas(ure)?\s.*\sfailed!$}
    }
}

# model library of a kit under $PDK_ROOT
proc ::antler::spice::models {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "kit '$kit' is not known; known: [dict keys $kits]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit [dict get $kits $kit]]
    if {![file readable $path]} {
        error "kit '$kit' has no model library at $path"
    }
    return $path
}

# replace @name@ fields; a field left over is an error
proc ::antler::spice::fill {text values} {
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Za-z_][A-Za-z0-9_]*@} $text field]} {
        error "deck field $field is not filled"
    }
    return $text
}

# figures printed as "name = number"
proc ::antler::spice::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {$value eq ""} {
            error "figure $name has no value"
        }
        if {![string is double -strict $value]} {
            error "figure $name is garbled: '$value'"
        }

        # tcl reads nan, inf and infinity in any case as doubles, and refuses nan in arithmetic
        if {[catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "figure $name is not finite: '$value'"
        }

        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            error "figure $name is printed twice, as [dict get $found $name] and $value"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name is missing from the ngspice output"
        }
    }
    return $found
}

proc ::antler::spice::errors {text} {
    variable error_patterns
    set lines {}
    foreach line [split $text \n] {
        foreach pattern $error_patterns {
            if {[regexp $pattern $line]} {
                lappend lines [string trim $line]
                break
            }
        }
    }
    return $lines
}

# one deck in its own folder, one thread, fixed seed
proc ::antler::spice::run {folder deck names} {
    variable seed
    variable program
    variable guard_seconds

    if {[auto_execok $program] eq ""} {
        error "ngspice run $folder: '$program' is not on the PATH"
    }
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    # the kit's own spinit settings, as signoff uses them
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    puts $channel "set num_threads=1"
    puts $channel "set rndseed=$seed"
    close $channel

    set status [catch {
        exec sh -c {cd "$1" && exec timeout "$2" "$3" -b deck.sp >run.log 2>&1} \
            sh $folder $guard_seconds $program
    } message options]
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "ngspice run $folder: no log ($message)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set reported ""
    set found [errors $text]
    if {[llength $found] > 0} {
        set reported ", ngspice reports '[lindex $found 0]'"
    }

    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code == 124} {
            error "ngspice run $folder: ended after $guard_seconds s, see $log"
        }
        error "ngspice run $folder: exit $code$reported, see $log"
    }

    # a figure problem is named first, as ngspice's error may not name the figure
    if {[catch {figures $text $names} result]} {
        error "ngspice run $folder: $result$reported (see $log)"
    }
    if {[llength $found] > 0} {
        error "ngspice run $folder: ngspice reports '[lindex $found 0]' (see $log)"
    }
    return $result
}
