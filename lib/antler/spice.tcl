namespace eval ::antler::spice {
    variable seed 1
    variable program ngspice

    # a run is bounded by the deck's own counts; this only ends a hung process, and fails it
    variable guard_seconds 900

    variable kits {sky130A libs.tech/combined/sky130.lib.spice}

    variable error_patterns {
        {(?i)\merror\M}
        {(?i)could not}
        {(?i)not found}
        {(?i)\mfailed\M}
        {(?i)singular matrix}
        {(?i)timestep too small}
        {(?i)simulation interrupted}
        {(?i)no such}
        {(?i)unknown (model|subckt|device|parameter)}
        {(?i)too few}
        {(?i)fatal}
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
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name is garbled: '$value'"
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
    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code == 124} {
            error "ngspice run $folder: ended after $guard_seconds s, see $log"
        }
        error "ngspice run $folder: exit $code, see $log"
    }
    set found [errors $text]
    if {[llength $found] > 0} {
        error "ngspice run $folder: [lindex $found 0] (see $log)"
    }
    if {[catch {figures $text $names} result]} {
        error "ngspice run $folder: $result (see $log)"
    }
    return $result
}
