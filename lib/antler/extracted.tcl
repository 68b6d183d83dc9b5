namespace eval ::antler::extracted {
    # kind, model pattern and terminal count of the kit's devices
    variable kinds {
        pnp sky130_fd_pr__pnp_* 3
        res sky130_fd_pr__res_xhigh_po* 3
        res sky130_fd_pr__res_high_po* 3
        mos sky130_fd_pr__nfet_* 4
        mos sky130_fd_pr__pfet_* 4
        cap sky130_fd_pr__cap_mim_m3_* 2
    }
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# the net a piece belongs to: NET__anything is a piece of NET
proc ::antler::extracted::base {net} {
    set at [string first __ $net]
    if {$at <= 0} {
        return $net
    }
    return [string range $net 0 [expr {$at - 1}]]
}

# logical lines as {first last text}, continuation lines joined, with their line numbers
proc ::antler::extracted::lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trimleft $line]
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "extracted netlist: line $number continues no line"
            }
            lassign [lindex $lines end] first last joined
            lset lines end [list $first $number "$joined [string range $trimmed 1 end]"]
        } else {
            lappend lines [list $number $number $line]
        }
    }
    return $lines
}

# a value as spice writes it, with an optional scale
proc ::antler::extracted::number {word} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $word \
            -> mantissa scale]} {
        return ""
    }
    set value [expr {double($mantissa)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

proc ::antler::extracted::kind {model count} {
    variable kinds
    foreach {kind pattern terminals} $kinds {
        if {[string match $pattern $model]} {
            return [list $kind $terminals]
        }
    }
    return [list other $count]
}

# one X line as {name kind model nets params}
proc ::antler::extracted::device {words where} {
    set name [lindex $words 0]
    set at [lsearch -glob $words *=*]
    if {$at < 0} {
        set at [llength $words]
    }
    set params {}
    foreach word [lrange $words $at end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "extracted netlist: $where: '$word' is not a parameter"
        }
        if {[dict exists $params $key]} {
            error "extracted netlist: $where: parameter $key is given twice"
        }
        dict set params $key $value
    }
    if {$at < 3} {
        error "extracted netlist: $where: device $name has no terminal or no model"
    }
    set model [lindex $words $at-1]
    set nets [lrange $words 1 $at-2]
    lassign [kind $model [llength $nets]] kind terminals
    if {[llength $nets] != $terminals} {
        error "extracted netlist: $where: $kind device $name has [llength $nets] terminals, not $terminals"
    }
    return [dict create name $name kind $kind model $model nets $nets params $params]
}

# the subcircuit's ports, devices, R and C elements and sources, each with the index of its logical line
proc ::antler::extracted::parse {text subckt} {
    set lines [lines $text]
    set start -1
    set end -1
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex $line 2]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && $start >= 0 && $end < 0} {
            error "extracted netlist: line [lindex $line 0]: subcircuit [lindex $words 1] starts inside $subckt"
        }
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            if {$start >= 0} {
                error "extracted netlist: subcircuit $subckt is defined twice"
            }
            set start $index
            set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        } elseif {$first eq ".ends" && $start >= 0 && $end < 0} {
            set end $index
        }
        incr index
    }
    if {$start < 0} {
        error "extracted netlist: no subcircuit $subckt"
    }
    if {$end < 0} {
        error "extracted netlist: subcircuit $subckt has no .ends"
    }

    set devices {}
    set wires {}
    set sources {}
    set names {}
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        lassign [lindex $lines $index] first last content
        set where "line $first"
        set words [regexp -all -inline {\S+} $content]
        set letter [string tolower [string index [lindex $words 0] 0]]
        if {[llength $words] == 0 || $letter eq "*"} {
            continue
        }
        set name [string tolower [lindex $words 0]]
        if {[dict exists $names $name]} {
            error "extracted netlist: $where: element [lindex $words 0] is named twice"
        }
        dict set names $name 1
        if {$letter eq "x"} {
            set device [device $words $where]
            dict set device line $index
            lappend devices $device
        } elseif {$letter in {r c}} {
            if {[llength $words] != 4} {
                error "extracted netlist: $where: '$content' is not an element with two nodes and a value"
            }
            set value [number [lindex $words 3]]
            if {$value eq "" || ($letter eq "r" && $value <= 0) || ($letter eq "c" && $value < 0)} {
                error "extracted netlist: $where: [lindex $words 0] has the value '[lindex $words 3]'"
            }
            lappend wires [dict create name [lindex $words 0] kind $letter nets [lrange $words 1 2] \
                value $value line $index]
        } elseif {$letter in {v b}} {
            # sources that the transforms here add, read so that one transform can follow another
            if {[llength $words] < 4} {
                error "extracted netlist: $where: '$content' is not a source with two nodes and a value"
            }
            lappend sources [dict create name [lindex $words 0] kind $letter nets [lrange $words 1 2] line $index]
        } else {
            error "extracted netlist: $where: '$content' is not read here"
        }
    }
    return [dict create lines $lines ports $ports devices $devices wires $wires sources $sources]
}

proc ::antler::extracted::devices {text subckt} {
    set result {}
    foreach device [dict get [parse $text $subckt] devices] {
        lappend result [dict remove $device line]
    }
    return $result
}

# the text with some logical lines replaced by other lines, or by none
proc ::antler::extracted::rebuild {text netlist replace} {
    set physical [split $text \n]
    set out {}
    set index 0
    foreach line [dict get $netlist lines] {
        lassign $line first last
        if {[dict exists $replace $index]} {
            lappend out {*}[dict get $replace $index]
        } else {
            lappend out {*}[lrange $physical $first-1 $last-1]
        }
        incr index
    }
    return [join $out \n]
}

proc ::antler::extracted::format_device {device} {
    set words [list [dict get $device name] {*}[dict get $device nets] [dict get $device model]]
    dict for {key value} [dict get $device params] {
        lappend words $key=$value
    }
    return [join $words]
}

# every net and element name of the subcircuit in lower case, for new names to miss
proc ::antler::extracted::taken {netlist} {
    set names {}
    foreach port [dict get $netlist ports] {
        dict set names [string tolower $port] 1
    }
    foreach element [concat [dict get $netlist devices] [dict get $netlist wires] [dict get $netlist sources]] {
        dict set names [string tolower [dict get $element name]] 1
        foreach net [dict get $element nets] {
            dict set names [string tolower $net] 1
        }
    }
    return $names
}

proc ::antler::extracted::fresh {taken args} {
    foreach name $args {
        if {[dict exists $taken [string tolower $name]]} {
            error "extracted netlist: the new name $name is already in use"
        }
    }
}

# width in um of a fixed-width res_xhigh_po, sky130_fd_pr__res_xhigh_po_2p85 being 2.85
proc ::antler::extracted::res_width {model} {
    if {![regexp {^sky130_fd_pr__res_xhigh_po_([0-9]+)p([0-9]+)$} $model -> whole fraction]} {
        error "extracted netlist: $model names no width"
    }
    set width $whole.$fraction
    if {[::antler::resarray::device $width] ne $model} {
        error "extracted netlist: width $width of $model does not name the model again"
    }
    return $width
}

proc ::antler::extracted::body_coefficient {text subckt design} {
    set netlist [parse $text $subckt]
    set taken [taken $netlist]
    set replace {}
    foreach device [dict get $netlist devices] {
        dict with device {}
        if {![string match sky130_fd_pr__res_xhigh_po* $model]} {
            continue
        }
        set width [res_width $model]
        set length ""
        if {[dict exists $params l]} {
            set length [number [dict get $params l]]
        }
        if {$length eq "" || $length <= 0} {
            error "extracted netlist: $name has no length"
        }
        foreach key {m mult} {
            if {[dict exists $params $key] && [number [dict get $params $key]] != 1} {
                error "extracted netlist: $name has $key=[dict get $params $key], which the body source does not split"
            }
        }

        # the instance's foot moves to a new node, then the body's extra drop and the sense source
        set id [string tolower $name]
        set foot ${id}_foot
        set middle ${id}_body
        fresh $taken $foot $middle b${id}_body v${id}_body
        lassign $nets top bottom substrate
        dict set device nets [list $top $foot $substrate]
        dict set replace $line [list [format_device $device] \
            [::antler::checks::body_source b${id}_body $foot $middle v${id}_body $width $length $design] \
            "v${id}_body $middle $bottom 0"]
    }
    if {[dict size $replace] == 0} {
        error "extracted netlist: subcircuit $subckt has no res_xhigh_po"
    }
    return [rebuild $text $netlist $replace]
}

# pnp_ratio of design/pnp_array.tcl
proc ::antler::extracted::pnp_ratio {} {
    set ratio [dict get [::antler::design::load [file join $::antler::root design pnp_array.tcl] pnp_ratio] pnp_ratio]
    if {![string is integer -strict $ratio] || $ratio < 1} {
        error "design/pnp_array.tcl: pnp_ratio '$ratio' is not a positive integer"
    }
    return $ratio
}

# the PNPs with the emitter on one and on two, 1 and the ratio of them; those on vss are dummies
proc ::antler::extracted::emitters {netlist one two ratio} {
    set first {}
    set second {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device kind] ne "pnp"} {
            continue
        }
        set net [base [lindex [dict get $device nets] 2]]
        if {$net eq $one} {
            lappend first $device
        } elseif {$net eq $two} {
            lappend second $device
        } elseif {$net ne "vss"} {
            error "extracted netlist: PNP [dict get $device name] has its emitter on $net, not $one, $two or vss"
        }
    }
    if {[llength $first] != 1} {
        error "extracted netlist: [llength $first] PNP emitters are on $one, not 1"
    }
    if {[llength $second] != $ratio} {
        error "extracted netlist: [llength $second] PNP emitters are on $two, not $ratio"
    }
    return [list $first $second]
}

proc ::antler::extracted::sense_emitters {text subckt one two} {
    set netlist [parse $text $subckt]
    lassign [emitters $netlist $one $two [pnp_ratio]] first second
    set taken [taken $netlist]
    set replace {}
    set sources {}
    foreach group [list $first $second] {
        set names {}
        foreach device $group {
            set id [string tolower [dict get $device name]]
            set node ${id}_emitter
            fresh $taken $node v$node
            lassign [dict get $device nets] collector base_node emitter
            dict set device nets [list $collector $base_node $node]
            dict set replace [dict get $device line] [list [format_device $device] "v$node $emitter $node 0"]
            lappend names v$node
        }
        lappend sources $names
    }
    return [list [rebuild $text $netlist $replace] {*}$sources]
}

# a copy with a 0 V source in series with one terminal, {name index}, of one device; returns
# {text source}
proc ::antler::extracted::sense_terminal {text subckt terminal source} {
    set netlist [parse $text $subckt]
    lassign $terminal name index
    set device ""
    foreach candidate [dict get $netlist devices] {
        if {[string equal -nocase [dict get $candidate name] $name]} {
            set device $candidate
        }
    }
    if {$device eq ""} {
        error "extracted netlist: no device $name in $subckt"
    }
    set nets [dict get $device nets]
    if {![string is integer -strict $index] || $index < 0 || $index >= [llength $nets]} {
        error "extracted netlist: $name has no terminal $index"
    }
    set node ${source}_node
    fresh [taken $netlist] $node $source
    set net [lindex $nets $index]
    dict set device nets [lreplace $nets $index $index $node]
    set replace [dict create [dict get $device line] [list [format_device $device] "$source $net $node 0"]]
    return [list [rebuild $text $netlist $replace] $source]
}

# a copy with every piece of a net joined into the net itself: its R elements go, as do C
# elements left with both ends on it, and every other element keeps its place
proc ::antler::extracted::collapse {text subckt net} {
    set netlist [parse $text $subckt]
    if {$net ni [dict get $netlist ports]} {
        error "extracted netlist: $net is no port of $subckt"
    }
    set replace {}
    set pieces 0
    foreach device [dict get $netlist devices] {
        set nets [lmap piece [dict get $device nets] {expr {[base $piece] eq $net ? $net : $piece}}]
        if {$nets ne [dict get $device nets]} {
            dict set device nets $nets
            dict set replace [dict get $device line] [list [format_device $device]]
        }
    }
    foreach wire [dict get $netlist wires] {
        set nets [lmap piece [dict get $wire nets] {expr {[base $piece] eq $net ? $net : $piece}}]
        if {$nets eq [dict get $wire nets]} {
            continue
        }
        if {[lindex $nets 0] eq $net && [lindex $nets 1] eq $net} {
            dict set replace [dict get $wire line] {}
            incr pieces
        } else {
            dict set replace [dict get $wire line] [list "[dict get $wire name] [join $nets] [dict get $wire value]"]
        }
    }
    foreach source [dict get $netlist sources] {
        foreach piece [dict get $source nets] {
            if {[base $piece] eq $net && $piece ne $net} {
                error "extracted netlist: source [dict get $source name] is on $piece, a piece of $net"
            }
        }
    }
    if {$pieces == 0} {
        error "extracted netlist: $net of $subckt has no wiring to join"
    }
    return [rebuild $text $netlist $replace]
}

proc ::antler::extracted::without_net {text subckt net count} {
    set netlist [parse $text $subckt]
    set replace {}
    set left {}
    set touched {}
    foreach device [dict get $netlist devices] {
        set nets [lmap piece [dict get $device nets] {base $piece}]
        if {$net in $nets} {
            dict set replace [dict get $device line] {}
            foreach other $nets {
                dict set touched $other 1
            }
        } else {
            foreach other $nets {
                dict set left $other 1
            }
        }
    }
    if {[dict size $replace] != $count} {
        error "extracted netlist: [dict size $replace] devices of $subckt have a terminal on $net, not $count"
    }

    # a net that keeps no device terminal and is no port would float on its own wiring
    set gone {}
    foreach other [dict keys $touched] {
        if {![dict exists $left $other] && $other ni [lmap port [dict get $netlist ports] {base $port}]} {
            dict set gone $other 1
        }
    }
    foreach wire [dict get $netlist wires] {
        foreach piece [dict get $wire nets] {
            if {[dict exists $gone [base $piece]]} {
                dict set replace [dict get $wire line] {}
            }
        }
    }
    return [rebuild $text $netlist $replace]
}

# the pieces at device terminals, each given as {name index} with the index from 0
proc ::antler::extracted::pieces {netlist net terminals} {
    set byname {}
    foreach device [dict get $netlist devices] {
        dict set byname [string tolower [dict get $device name]] $device
    }
    if {[llength $terminals] == 0} {
        error "extracted netlist: no terminal is given on $net"
    }
    set pieces {}
    foreach terminal $terminals {
        if {[llength $terminal] != 2} {
            error "extracted netlist: terminal '$terminal' is not a device name and an index"
        }
        lassign $terminal name index
        if {![dict exists $byname [string tolower $name]]} {
            error "extracted netlist: no device $name"
        }
        set nets [dict get $byname [string tolower $name] nets]
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength $nets]} {
            error "extracted netlist: $name has no terminal $index"
        }
        set piece [lindex $nets $index]
        if {[base $piece] ne $net} {
            error "extracted netlist: terminal $index of $name is on $piece, which is no piece of $net"
        }
        lappend pieces $piece
    }
    return $pieces
}

# effective resistance of one net's R elements between two sets of terminals, each set shorted.
# inner nodes are eliminated one at a time, least connected first, each replaced by the
# conductances it puts between its neighbours
proc ::antler::extracted::resistance {netlist net from to} {
    set ends [pieces $netlist $net $from]
    set group {}
    foreach piece $ends {
        dict set group $piece <from>
    }
    foreach piece [pieces $netlist $net $to] {
        if {[dict exists $group $piece]} {
            return 0.0
        }
        dict set group $piece <to>
        lappend ends $piece
    }

    # the net's R elements between pieces, and between the two sets with each set merged
    set links {}
    set graph {}
    foreach wire [dict get $netlist wires] {
        if {[dict get $wire kind] ne "r"} {
            continue
        }
        lassign [dict get $wire nets] a b
        set inside [list [expr {[base $a] eq $net}] [expr {[base $b] eq $net}]]
        if {$inside eq {0 0}} {
            continue
        }
        if {$inside ne {1 1}} {
            error "extracted netlist: [dict get $wire name] joins $a to $b, which are not both pieces of $net"
        }
        dict lappend links $a $b
        dict lappend links $b $a
        set a [expr {[dict exists $group $a] ? [dict get $group $a] : $a}]
        set b [expr {[dict exists $group $b] ? [dict get $group $b] : $b}]
        if {$a eq $b} {
            continue
        }
        set conductance [expr {1.0 / [dict get $wire value]}]
        foreach {x y} [list $a $b $b $a] {
            set sum $conductance
            if {[dict exists $graph $x $y]} {
                set sum [expr {$sum + [dict get $graph $x $y]}]
            }
            dict set graph $x $y $sum
        }
    }

    # every terminal's piece must be joined to the others by wiring, not only by the merging
    set reached [dict create [lindex $ends 0] 1]
    set queue [list [lindex $ends 0]]
    while {[llength $queue] > 0} {
        set queue [lassign $queue piece]
        if {![dict exists $links $piece]} {
            continue
        }
        foreach next [dict get $links $piece] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    foreach piece $ends {
        if {![dict exists $reached $piece]} {
            error "extracted netlist: the R elements of $net do not join [join $from ,] to [join $to ,]"
        }
    }

    # the part of the merged network joined to the from set
    set reached [dict create <from> 1]
    set queue {<from>}
    while {[llength $queue] > 0} {
        set queue [lassign $queue node]
        foreach next [dict keys [dict get $graph $node]] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }

    set inner [lsearch -all -inline -not -regexp [dict keys $reached] {^<(from|to)>$}]
    while {[llength $inner] > 0} {
        set least 0
        for {set i 1} {$i < [llength $inner]} {incr i} {
            if {[dict size [dict get $graph [lindex $inner $i]]] < [dict size [dict get $graph [lindex $inner $least]]]} {
                set least $i
            }
        }
        set node [lindex $inner $least]
        set inner [lreplace $inner $least $least]
        set neighbours [dict get $graph $node]
        set total [::tcl::mathop::+ {*}[dict values $neighbours]]
        dict unset graph $node
        foreach x [dict keys $neighbours] {
            dict unset graph $x $node
        }
        set keys [dict keys $neighbours]
        for {set i 0} {$i < [llength $keys]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $keys]} {incr j} {
                set x [lindex $keys $i]
                set y [lindex $keys $j]
                set added [expr {[dict get $neighbours $x] * [dict get $neighbours $y] / $total}]
                if {[dict exists $graph $x $y]} {
                    set added [expr {$added + [dict get $graph $x $y]}]
                }
                dict set graph $x $y $added
                dict set graph $y $x $added
            }
        }
    }
    return [expr {1.0 / [dict get $graph <from> <to>]}]
}

proc ::antler::extracted::path_resistance {text subckt net from to} {
    return [resistance [parse $text $subckt] $net $from $to]
}

# R1's segments: res_xhigh_po chains from vb through inner nets that join exactly two resistor heads,
# one of which must reach ve2. returns {top foot segments} with top and foot as {name index}
proc ::antler::extracted::r1_chain {netlist} {
    set byname {}
    set heads {}
    set terminals {}
    foreach device [dict get $netlist devices] {
        set name [dict get $device name]
        dict set byname $name $device
        set index 0
        foreach piece [dict get $device nets] {
            set net [base $piece]
            dict incr terminals $net
            if {[string match sky130_fd_pr__res_xhigh_po* [dict get $device model]] && $index < 2} {
                dict lappend heads $net [list $name $index]
            }
            incr index
        }
    }
    set ports [lmap port [dict get $netlist ports] {base $port}]
    if {![dict exists $heads vb]} {
        error "extracted netlist: no res_xhigh_po has a head on vb"
    }

    set found {}
    foreach start [dict get $heads vb] {
        lassign $start name index
        set segments {}
        while 1 {
            if {$name in $segments} {
                error "extracted netlist: the resistor chain from vb comes back to $name"
            }
            lappend segments $name
            set other [expr {1 - $index}]
            set net [base [lindex [dict get $byname $name nets] $other]]
            if {$net in {vb ve2} || $net in $ports || [dict get $terminals $net] != 2
                    || ![dict exists $heads $net] || [llength [dict get $heads $net]] != 2} {
                break
            }
            set next [lsearch -inline -not -exact [dict get $heads $net] [list $name $other]]
            lassign $next name index
        }
        if {$net eq "ve2"} {
            lappend found [list $start [list $name $other] $segments]
        }
    }
    if {[llength $found] != 1} {
        error "extracted netlist: [llength $found] resistor chains from vb reach ve2, not 1"
    }
    return [lindex $found 0]
}

# the gates of the MOS devices on a net, as terminals
proc ::antler::extracted::gates {netlist net} {
    set gates {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device kind] eq "mos" && [base [lindex [dict get $device nets] 1]] eq $net} {
            lappend gates [list [dict get $device name] 1]
        }
    }
    if {[llength $gates] == 0} {
        error "extracted netlist: no MOS gate is on $net"
    }
    return $gates
}

# the resistor terminals of a net, as terminals
proc ::antler::extracted::heads {netlist net} {
    set heads {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device kind] ne "res"} {
            continue
        }
        foreach index {0 1} {
            if {[base [lindex [dict get $device nets] $index]] eq $net} {
                lappend heads [list [dict get $device name] $index]
            }
        }
    }
    return $heads
}

# the wiring that a current from one set of terminals to another puts between the sensing gates
# and the second set: the transfer resistance of the net's three-terminal equivalent,
# (R(from, to) + R(gates, to) - R(gates, from)) / 2, which is the gate stubs' length free
proc ::antler::extracted::transfer {netlist net from to gates} {
    set through [resistance $netlist $net $from $to]
    set sensed [resistance $netlist $net $gates $to]
    set stub [resistance $netlist $net $gates $from]
    return [expr {($through + $sensed - $stub) / 2.0}]
}

# the va-Q1 path as one and the vb-R1-Q2 path as two, each from where the amplifier senses its
# net to the PNP emitters, the current entering at R2a's foot and R2b's foot. the wiring between
# R1's own segments is part of R1, as it is in every segment of R2a and R2b. the difference is two
# less one, so it is positive when the path in series with R1 is the longer
proc ::antler::extracted::wiring {text subckt} {
    set netlist [parse $text $subckt]
    lassign [emitters $netlist va ve2 [pnp_ratio]] first second
    set q1 [list [list [dict get [lindex $first 0] name] 2]]
    set q2 [lmap device $second {list [dict get $device name] 2}]
    lassign [r1_chain $netlist] top foot

    set feet [heads $netlist va]
    if {[llength $feet] != 1} {
        error "extracted netlist: [llength $feet] resistor terminals are on va, not R2a's foot alone"
    }
    set others [lsearch -all -inline -not -exact [heads $netlist vb] $top]
    if {[llength $others] != 1} {
        error "extracted netlist: [llength $others] resistor terminals besides R1's top are on vb, not R2b's foot alone"
    }
    set va [transfer $netlist va $feet $q1 [gates $netlist va]]
    set vb [transfer $netlist vb $others [list $top] [gates $netlist vb]]
    set ve2 [resistance $netlist ve2 [list $foot] $q2]
    set two [expr {$vb + $ve2}]
    return [dict create va $va vb $vb ve2 $ve2 one $va two $two difference [expr {$two - $va}]]
}
