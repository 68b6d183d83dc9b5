namespace eval ::antler::spice {
    variable seed 1
    variable program ngspice

    # a run is bounded by the deck's own counts; this only ends a hung process, and fails it
    variable guard_seconds 900

    variable kits {sky130A libs.tech/combined/sky130.lib.spice}

    # ngspice's own error lines, anchored as ngspice prints them, so that no title or echo matches.
    # gmin, source stepping and singular matrix warnings are left out, as ngspice often converges after them.
    # an instance line ignored with a warning is an error, since the run then simulates another circuit.
    # an operating point that needed ngspice's transient fallback is an error: on the extracted amplifier
    # at reltol 1e-7 it reported 202 uV of offset where a converged run gives 11 uV.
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
        {^Note: Transient op started$}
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

# model cards of one process section with its passive corner, as text for a deck.
# the kit pairs its res and cap corners only with typical transistors, so the section's
# nominal passive files are swapped for the corner's own.
proc ::antler::spice::corner_models {kit process res cap} {
    set library [models $kit]
    set folder [file dirname $library]
    set channel [open $library r]
    set text [read $channel]
    close $channel

    if {![regexp {^\w+$} $process] || ![regexp -lineanchor -- "^\\.lib $process\\s*$" $text]} {
        error "kit '$kit' has no process section '$process'"
    }
    regexp -lineanchor -- "^\\.lib $process\\s*\n(.*?)^\\.endl $process\\s*$" $text -> body
    if {![info exists body]} {
        error "kit '$kit': section '$process' has no end"
    }
    if {$res ni {nom low high} || $cap ni {nom low high} || ($res eq "nom") != ($cap eq "nom")} {
        error "passive corner res '$res' cap '$cap' is not nom, low or high for both"
    }
    set swaps {}
    if {$res ne "nom"} {
        set swaps [list parameters_res_nom parameters_res_$res parameters_cap_nom parameters_cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap]
    }

    set lines {}
    set swapped 0
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            set changed [string map $swaps $path]
            if {$changed ne $path} {
                incr swapped
            }
            set path [file join $folder $changed]
            if {![file readable $path]} {
                error "kit '$kit': section '$process' includes $path, which cannot be read"
            }
            lappend lines ".include $path"
        } elseif {[regexp {^\.lib\s} $line]} {
            error "kit '$kit': section '$process' calls another section, which is not read here"
        } elseif {[regexp {^\.} $line]} {
            lappend lines $line
        }
    }
    if {$res ne "nom" && $swapped == 0} {
        error "kit '$kit': section '$process' names no nominal passive file to swap"
    }
    return [join $lines \n]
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

# one deck in its own folder, one thread, fixed seed. a Monte Carlo of one circuit a run gives
# each sample its own fixed seed. behaviour is ngspice's compatibility mode, hsa as signoff sets
# it or empty for none, which a dc sweep needs to solve each point from the last
proc ::antler::spice::run {folder deck names {sample ""} {behaviour hsa}} {
    set seed $::antler::spice::seed
    if {$sample ne ""} {
        if {![string is integer -strict $sample] || $sample < 1} {
            error "ngspice run $folder: seed '$sample' is not a positive integer"
        }
        set seed $sample
    }
    variable program
    variable guard_seconds

    if {[auto_execok $program] eq ""} {
        error "ngspice run $folder: '$program' is not on the PATH"
    }
    file delete -force $folder
    file mkdir $folder
    # rndseed below seeds only the control language. the netlist's gauss and agauss draw from
    # the seed option, which is taken from the clock when no deck line sets it
    set newline [string first \n $deck]
    if {$newline < 0} {
        error "ngspice run $folder: the deck has no line after its title"
    }
    # ngspice takes the first line as the title whatever it holds, so a blank one means a misplaced deck
    if {[string trim [string range $deck 0 $newline]] eq ""} {
        error "ngspice run $folder: the deck's title line is empty"
    }
    set deck "[string range $deck 0 $newline].option seed=$seed\n[string range $deck [expr {$newline + 1}] end]"
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    # the kit's own spinit settings, as signoff uses them
    if {$behaviour ni {hsa ""}} {
        error "ngspice run $folder: compatibility mode '$behaviour' is not hsa or none"
    }
    set channel [open [file join $folder .spiceinit] w]
    if {$behaviour ne ""} {
        puts $channel "set ngbehavior=$behaviour"
    }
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
