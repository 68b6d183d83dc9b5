namespace eval ::antler::limits {
    variable corner_keys {name process vdd temp res cap}
}

# every [[TABLE]] table of a limits file, in file order, each as {line N pairs {{key value line} ...}},
# every value as it is written
proc ::antler::limits::tables {path table} {
    if {![file readable $path]} {
        error "limits file $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set tables {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [expr {$name eq $table ? [dict create line $number pairs {}] : ""}]
            continue
        }
        if {[string index $line 0] eq "\["} {
            error "$path:$number: header cannot be read: '$line'"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: line cannot be read: '$line'"
        }
        if {$current eq ""} {
            continue
        }
        dict lappend current pairs [list $key $value $number]
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}

# the [[corner]] tables of a limits file, in file order.
# only the forms the locked file uses are read: a quoted string, a number, or a list of strings.
proc ::antler::limits::corners {path} {
    variable corner_keys
    set corners {}
    foreach table [tables $path corner] {
        set current [dict create line [dict get $table line]]
        foreach pair [dict get $table pairs] {
            lassign $pair key value number
            if {$key ni $corner_keys} {
                error "$path:$number: corner key '$key' is not known"
            }
            if {[dict exists $current $key]} {
                error "$path:$number: corner key '$key' is given twice"
            }
            if {[regexp {^"([^"]*)"$} $value -> text]} {
                dict set current $key $text
            } elseif {[string is double -strict $value]} {
                dict set current $key $value
            } else {
                error "$path:$number: value of '$key' cannot be read: '$value'"
            }
        }
        lappend corners [finish_corner $current $path]
    }
    if {[llength $corners] == 0} {
        error "limits file $path has no corners"
    }
    set names {}
    foreach corner $corners {
        if {[dict get $corner name] in $names} {
            error "limits file $path names corner '[dict get $corner name]' twice"
        }
        lappend names [dict get $corner name]
    }
    return $corners
}

proc ::antler::limits::finish_corner {corner path} {
    set line [dict get $corner line]
    dict unset corner line
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path:$line: corner has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path:$line: corner $key is not a number"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key nom
        }
        if {[dict get $corner $key] ni {nom low high}} {
            error "$path:$line: corner $key '[dict get $corner $key]' is not nom, low or high"
        }
    }
    if {([dict get $corner res] eq "nom") != ([dict get $corner cap] eq "nom")} {
        error "$path:$line: corner sets one of res and cap without the other"
    }
    return $corner
}

proc ::antler::limits::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "corner '$name' is not in the limits file"
}

# the max of one [[spec]] row of a limits file
proc ::antler::limits::spec_max {path name} {
    set found {}
    foreach table [tables $path spec] {
        set row {}
        foreach pair [dict get $table pairs] {
            lassign $pair key value
            regexp {^"([^"]*)"$} $value -> value
            dict set row $key $value
        }
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "limits file $path has [llength $found] spec rows named $name"
    }
    set row [lindex $found 0]
    if {![dict exists $row max]} {
        error "limits file $path: spec row $name has no max"
    }
    set value [dict get $row max]
    if {![::antler::finite $value]} {
        error "limits file $path: the max of spec row $name is '$value'"
    }
    return $value
}
