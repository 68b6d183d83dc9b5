package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib antler design.tcl]
source [file join $root lib antler pnp.tcl]
source [file join $root design pnp_array.tcl]

# the layout that make builds before the tests
set built [file join $root build mag pnp_array.mag]
set work [file join $root build test layout]
file mkdir $work

proc variant {name from to} {
    global built work
    set channel [open $built r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "variant $name: '$from' is not in the built layout"
    }
    set path [file join $work $name.mag]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test drawn-placement {the drawn array passes the placement check} -body {
    antler::pnp::check [antler::pnp::read_mag $built $pnp_cell $pnp_pitch] $pnp_ratio
} -result {rows 5 cols 5 units 25}

test drawn-equals-map {each unit is drawn where the map puts it} -body {
    set drawn {}
    foreach unit [antler::pnp::read_mag $built $pnp_cell $pnp_pitch] {
        dict with unit {}
        lappend drawn [list [string tolower $name] $row $col]
    }
    set planned {}
    foreach unit [antler::pnp::placement $pnp_map $pnp_pitch] {
        dict with unit {}
        lappend planned [list [string tolower $name] $row $col]
    }
    expr {[lsort $drawn] eq [lsort $planned]}
} -result 1

# a unit renamed in the layout script keeps its place and its name's role, so the roles are read
# from the geometry as well, by the emitter nets that the layout check extracts
source [file join $root tests common.tcl]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]

proc roles_by_name {path} {
    global pnp_cell pnp_pitch
    set letters {q1 1 q2 2 dummy d}
    set grid [lrepeat 5 [lrepeat 5 .]]
    foreach unit [antler::pnp::read_mag $path $pnp_cell $pnp_pitch] {
        dict with unit {}
        lset grid $row $col [dict get $letters $role]
    }
    return [join [lmap line $grid {join $line " "}] \n]
}

test drawn-roles-geometry {the roles of the units by name are the roles by their emitter nets} -body {
    lassign [run_command $python [file join $root layout layout_check.py] --roles \
        [file join $root build gds pnp_array.gds] pnp_array vss] code geometry
    list $code [expr {[roles_by_name $built] eq $geometry}]
} -result {0 1}

test drawn-renamed {Q1 renamed as a dummy differs from the roles by geometry} -body {
    set path [variant renamed "pnp_05v5_W3p40L3p40  q1" "pnp_05v5_W3p40L3p40  d17"]
    lassign [run_command $python [file join $root layout layout_check.py] --roles \
        [file join $root build gds pnp_array.gds] pnp_array vss] code geometry
    list $code [expr {[roles_by_name $path] eq $geometry}]
} -result {0 0}

test drawn-reversed {units read in reverse file order land in the same slots} -body {
    set channel [open $built r]
    set lines [split [read $channel] \n]
    close $channel
    set first [lsearch -regexp $lines {^use }]
    set last [lindex [lsearch -all -regexp $lines {^use }] end]
    set blocks {}
    for {set i $first} {$i <= $last} {incr i 4} {
        lappend blocks [join [lrange $lines $i $i+3] \n]
    }
    set text [join [concat [lrange $lines 0 $first-1] [lreverse $blocks] [lrange $lines $last+4 end]] \n]
    set path [file join $work reversed.mag]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set forward {}
    foreach unit [antler::pnp::read_mag $built $pnp_cell $pnp_pitch] {
        lappend forward [list [dict get $unit name] [dict get $unit row] [dict get $unit col]]
    }
    set backward {}
    foreach unit [antler::pnp::read_mag $path $pnp_cell $pnp_pitch] {
        lappend backward [list [dict get $unit name] [dict get $unit row] [dict get $unit col]]
    }
    list [llength $backward] [expr {[lsort $forward] eq [lsort $backward]}] \
        [expr {[lindex $backward 0] eq [lindex $forward end]}]
} -result {25 1 1}

test drawn-missing {a missing layout fails} -body {
    antler::pnp::read_mag [file join $work nothere.mag] $pnp_cell $pnp_pitch
} -returnCodes error -match glob -result {pnp layout: * cannot be read}

test drawn-garbled-transform {a garbled transform fails} -body {
    set path [variant garbled "transform 1 0 2576 0 1 5152" "transform 1 0 2576 0 1 x"]
    antler::pnp::read_mag $path $pnp_cell $pnp_pitch
} -returnCodes error -result {pnp layout: d3 has no transform that can be read}

test drawn-off-pitch {a unit off the pitch grid fails} -body {
    set path [variant offgrid "transform 1 0 2576 0 1 5152" "transform 1 0 2580 0 1 5152"]
    antler::pnp::read_mag $path $pnp_cell $pnp_pitch
} -returnCodes error -result {pnp layout: d3 has x = 12.900 um, off the 6.44 um pitch}

test drawn-turned {a turned unit fails} -body {
    set path [variant turned "transform 1 0 2576 0 1 5152" "transform 0 1 2576 -1 0 5152"]
    antler::pnp::read_mag $path $pnp_cell $pnp_pitch
} -returnCodes error -result {pnp layout: d3 is turned or mirrored}

test drawn-two-in-slot {two units drawn in one slot fail} -body {
    set path [variant stacked "transform 1 0 2576 0 1 5152" "transform 1 0 1288 0 1 5152"]
    antler::pnp::check [antler::pnp::read_mag $path $pnp_cell $pnp_pitch] $pnp_ratio
} -returnCodes error -result {pnp placement: slot 0,1 holds d2 and d3}

test drawn-one-to-seven {a Q2 unit drawn as a dummy fails} -body {
    set path [variant seven "pnp_05v5_W3p40L3p40  q2_1" "pnp_05v5_W3p40L3p40  d17"]
    antler::pnp::check [antler::pnp::read_mag $path $pnp_cell $pnp_pitch] $pnp_ratio
} -returnCodes error -result {pnp placement: 7 Q2 units, not 8}

test drawn-no-magscale {a layout without its magscale line fails} -body {
    set path [variant noscale "magscale 1 2" "magscale"]
    antler::pnp::read_mag $path $pnp_cell $pnp_pitch
} -returnCodes error -match glob -result {pnp layout: * has no magscale line}

test drawn-unknown-name {a unit whose name gives no role fails} -body {
    set path [variant unnamed "pnp_05v5_W3p40L3p40  q1" "pnp_05v5_W3p40L3p40  qx"]
    antler::pnp::read_mag $path $pnp_cell $pnp_pitch
} -returnCodes error -result {pnp layout: unit qx has no role}

test drawn-no-units {a layout without the device cell fails} -body {
    antler::pnp::read_mag $built nosuchcell $pnp_pitch
} -returnCodes error -match glob -result {pnp layout: * holds no nosuchcell}

# make on a copy of the project whose layout script fails before or after it writes the layout
proc broken_build {name from to} {
    global root work
    set copy [file join $work make_$name]
    file delete -force $copy
    file mkdir $copy
    foreach item {Makefile bin lib design layout signoff} {
        file copy [file join $root $item] $copy
    }
    set path [file join $copy layout pnp_array.tcl]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "broken build $name: '$from' is not in the layout script"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel

    # the last good build, older than the script
    foreach folder {gds mag} extension {gds mag} {
        file mkdir [file join $copy build $folder]
        set stale [file join $copy build $folder pnp_array.$extension]
        file copy [file join $root build $folder pnp_array.$extension] $stale
        file mtime $stale [expr {[clock seconds] - 3600}]
    }
    set status [catch {exec make -C $copy build/gds/pnp_array.gds 2>@1} output]
    return [list $status [file exists [file join $copy build gds pnp_array.gds]] \
        [file exists [file join $copy build mag pnp_array.mag]]]
}

test stale-before-write {a build that fails before writing leaves no layout of the last good build} -body {
    broken_build before "    drc off\n" "    error \"planted before the write\"\n"
} -result {1 0 0}

test stale-after-write {a build that fails after writing leaves no layout either} -body {
    broken_build after "    return \[antler::magic::finish \$root pnp_array\]\n" \
        "    antler::magic::finish \$root pnp_array\n    error \"planted after the write\"\n"
} -result {1 0 0}

# the error amplifier as make builds it, its ports from the saved layout and its count from the build's log
set amp_mag [file join $root build mag error_amp.mag]
set amp_log [file join $root build log error_amp.magic.log]
set amp_ports [dict get [antler::design::load [file join $root design error_amp.tcl] {amp_ports}] amp_ports]

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        error "amp layout: $path cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# the labelled ports, in index order and each on metal, against the netlist's
proc check_ports {path expected} {
    set ports {}
    set label {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^[rf]label (\S+) .* (\S+)$} $line - layer name]} {
            set label [list $name $layer]
        } elseif {[regexp {^port (\d+) } $line - index]} {
            if {$label eq {}} {
                error "amp layout: port $index has no label"
            }
            lappend ports [list $index {*}$label]
            set label {}
        }
    }
    set names {}
    set index 0
    foreach port [lsort -integer -index 0 $ports] {
        lassign $port number name layer
        if {$number != [incr index]} {
            error "amp layout: port $index is missing"
        }
        if {![regexp {^metal[1-5]$} $layer]} {
            error "amp layout: port $name is on $layer, not metal"
        }
        lappend names $name
    }
    if {$names ne $expected} {
        error "amp layout: ports '$names', not '$expected'"
    }
    return $names
}

proc build_drc {path cell} {
    if {![regexp -line "^$cell layout: magic drc errors (\\d+) in the full rules\$" [read_text $path] - count]} {
        error "amp layout: $path holds no drc count of $cell"
    }
    return $count
}

# the built layout with each pair of the mapping replaced
proc amp_variant {name mapping} {
    global amp_mag work
    set text [read_text $amp_mag]
    foreach {from -} $mapping {
        if {[string first $from $text] < 0} {
            error "variant $name: '$from' is not in the built layout"
        }
    }
    set path [file join $work $name.mag]
    set channel [open $path w]
    puts -nonewline $channel [string map $mapping $text]
    close $channel
    return $path
}

proc log_variant {name text} {
    global work
    set path [file join $work $name.log]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test amp-ports {the built amplifier labels its six ports on metal in the netlist's order} -body {
    check_ports $amp_mag $amp_ports
} -result {vdd vss inp inn out bias}

test amp-drc {the amplifier's build counts no error in Magic's full rules} -body {
    build_drc $amp_log error_amp
} -result 0

test amp-port-dropped {a label that is no longer a port fails} -body {
    check_ports [amp_variant dropped [list "0 bias\nport 6 nsew\n" "0 bias\n"]] $amp_ports
} -returnCodes error -result {amp layout: ports 'vdd vss inp inn out', not 'vdd vss inp inn out bias'}

test amp-port-gap {a port index left out fails} -body {
    check_ports [amp_variant gap [list "port 5 nsew\n" ""]] $amp_ports
} -returnCodes error -result {amp layout: port 5 is missing}

test amp-ports-swapped {inp and inn labelled the other way round fail} -body {
    check_ports [amp_variant swapped [list " 0 inp\n" " 0 inn\n" " 0 inn\n" " 0 inp\n"]] $amp_ports
} -returnCodes error -result {amp layout: ports 'vdd vss inn inp out bias', not 'vdd vss inp inn out bias'}

test amp-port-off-metal {a port labelled on local interconnect fails} -body {
    check_ports [amp_variant off_metal [list "rlabel metal1 " "rlabel locali "]] $amp_ports
} -returnCodes error -result {amp layout: port vdd is on locali, not metal}

test amp-missing {a missing layout fails} -body {
    check_ports [file join $work nothere.mag] $amp_ports
} -returnCodes error -match glob -result {amp layout: * cannot be read}

test amp-drc-count {a count other than 0 is read as it stands} -body {
    build_drc [log_variant counted "error_amp layout: magic drc errors 3 in the full rules"] error_amp
} -result 3

test amp-drc-garbled {a log whose count cannot be read fails} -body {
    build_drc [log_variant garbled "error_amp layout: magic drc errors many in the full rules"] error_amp
} -returnCodes error -match glob -result {amp layout: * holds no drc count of error_amp}

test amp-drc-other-cell {the count of another cell is not taken for the amplifier's} -body {
    build_drc [log_variant other "pnp_array layout: magic drc errors 0 in the full rules"] error_amp
} -returnCodes error -match glob -result {amp layout: * holds no drc count of error_amp}

cleanupTests
