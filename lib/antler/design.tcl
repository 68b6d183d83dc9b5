namespace eval ::antler::design {}

# the variables a design or data file sets, read in an interpreter of its own
proc ::antler::design::load {path {required {}}} {
    if {![file readable $path]} {
        error "file $path cannot be read"
    }
    set reader [interp create]
    set status [catch {
        $reader eval [list source [file normalize $path]]
        set values {}
        foreach name [$reader eval {info globals}] {
            if {$name in {argv argv0 argc env tcl_interactive tcl_library tcl_patchLevel tcl_pkgPath
                    tcl_platform tcl_version auto_path auto_index errorCode errorInfo tcl_rcFileName}} {
                continue
            }
            if {[$reader eval [list array exists $name]]} {
                continue
            }
            dict set values $name [$reader eval [list set $name]]
        }
        set values
    } result]
    interp delete $reader
    if {$status} {
        error "file $path cannot be read: $result"
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "file $path does not set $name"
        }
    }
    return $result
}

# a generated file of tcl settings, each value a proper list
proc ::antler::design::write {path first values} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel "# $first"
    dict for {name value} $values {
        puts $channel [list set $name $value]
    }
    close $channel
    file rename -force $path.part $path
}

# the figures a bench's run wrote with write, checked to be of that run
proc ::antler::design::figures {path name bench target} {
    if {![file exists $path]} {
        error "$bench: run $name has no figures at $path; run 'make $target'"
    }
    set values [load $path {name figures}]
    if {[dict get $values name] ne $name} {
        error "$bench: $path holds run [dict get $values name], not $name"
    }
    return [dict get $values figures]
}
