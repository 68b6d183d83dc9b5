namespace eval ::antler::corebench {
    variable kinds {op tc0 tc1 rest start}

    # the keys under which signoff/pending may list a row of the bench as a miss
    variable keys {
        "vref at the corner, tool against block" vref-prediction
        "box tc as ngspice evaluates the kit, tool against block" tc-prediction
        "box tc with the card's body coefficient, tool against block" tc-body-prediction
        "branch current at the corner, tool against block, %" current-prediction
    }
}

# the keys of the misses that a pending list names, miss:KEY at the start of a line
proc ::antler::corebench::misses {path} {
    if {![file readable $path]} {
        error "block bench: the pending list $path cannot be read"
    }
    set misses {}
    foreach line [split [::antler::char::read_text $path] \n] {
        if {[regexp {^miss:(\S+)\s} $line -> key]} {
            lappend misses $key
        }
    }
    return $misses
}

# rows with a listed miss marked: a failing row whose key is listed is a miss, and a listed row
# that passes fails, since its listing must go
proc ::antler::corebench::listed {rows misses} {
    variable keys
    set marked {}
    foreach row $rows {
        set figure [lindex $row 0]
        if {[dict exists $keys $figure] && [dict get $keys $figure] in $misses} {
            set key [dict get $keys $figure]
            if {[lindex $row end] eq "pass"} {
                set row [lreplace $row 0 0 "$figure, listed as miss:$key but met"]
                set row [lreplace $row end end fail]
            } else {
                set row [lreplace $row end end miss]
            }
        }
        lappend marked $row
    }
    return $marked
}

# the bench's runs, each a Make target of its own
proc ::antler::corebench::names {corners} {
    variable kinds
    set names {}
    foreach corner $corners {
        foreach kind $kinds {
            lappend names ${kind}_[dict get $corner name]
        }
    }
    lappend names full_tt
    return $names
}

# the number of start-up devices, whose inner net names them in the extracted block
proc ::antler::corebench::startup_count {design} {
    set count 0
    foreach {name model units width length terminals} [dict get $design startup_devices] {
        incr count $units
    }
    return $count
}

# a held pass gate: a conductance of 0.1 S from g to vdd_f, scaled by the global release node
proc ::antler::corebench::hold {text subckt} {
    set lines [split $text \n]
    set end [lsearch -regexp $lines "(?i)^\\.ends\\s+$subckt\\s*$"]
    if {$end < 0} {
        error "block bench: the netlist has no end of subcircuit $subckt"
    }
    foreach net {g vdd_f} {
        if {![regexp -line -- "^\[^*\].*\\s${net}(\\s|\$)" [join [lrange $lines 0 $end] \n]]} {
            error "block bench: subcircuit $subckt has no net $net to hold"
        }
    }
    return [join [linsert $lines $end "bhold g vdd_f i = v(release) * (v(g) - v(vdd_f)) * 0.1"] \n]
}

# the start-up's pfet, the one device with a terminal on su and one on vdd_f, as {name index}
# of its vdd_f terminal
proc ::antler::corebench::startup_supply {text} {
    set found {}
    foreach device [::antler::extracted::devices $text bandgap] {
        set nets [lmap piece [dict get $device nets] {::antler::extracted::base $piece}]
        if {[dict get $device kind] ne "mos" || "su" ni $nets} {
            continue
        }
        foreach index {0 2} {
            if {[lindex $nets $index] eq "vdd_f"} {
                lappend found [list [dict get $device name] $index]
            }
        }
    }
    if {[llength $found] != 1} {
        error "block bench: [llength $found] start-up devices draw from vdd_f, not 1"
    }
    return [lindex $found 0]
}

# the netlist of one kind of run: emitters and the start-up's supply sensed, and the start-up
# removed, the body coefficient applied or the pass gate held as the kind needs.
# returns {text one two startup}
proc ::antler::corebench::netlist {design text kind} {
    lassign [::antler::extracted::sense_emitters $text bandgap va ve2] text one two
    lassign [::antler::extracted::sense_terminal $text bandgap [startup_supply $text] vstartup] text startup
    switch -- $kind {
        op - tc0 - full {}
        tc1 {set text [::antler::extracted::body_coefficient $text bandgap $design]}
        rest {set text [hold [::antler::extracted::without_net $text bandgap su [startup_count $design]] bandgap]}
        start {set text [hold $text bandgap]}
        default {error "block bench: no run kind '$kind'"}
    }
    return [list $text $one $two $startup]
}

# the current of a branch as ngspice names its sense sources inside the block
proc ::antler::corebench::branch {sources} {
    return [join [lmap source $sources {string cat "i(v.xdut." [string tolower $source] ")"}] " + "]
}

# the working point is the end of a sweep of the supply from zero, each step solved from the last,
# as in the sign-off benches, since a direct operating point failed its first newton steps at
# every cold corner
proc ::antler::corebench::op_control {vdd step one two startup} {
    return [join [list "dc vsupply 0 $vdd $step" "let last = length(v(vdd)) - 1" "let supply_end = v(vdd)\[last\]" \
        "let vref = v(vref)\[last\]" "let va = v(xdut.va)\[last\]" "let vb = v(xdut.vb)\[last\]" \
        "let filtered = v(xdut.vdd_f)\[last\]" "let supply = -i(vsupply)\[last\]" \
        "let ione = ([branch $one])\[last\]" "let itwo = ([branch $two])\[last\]" \
        "let startup = ([branch [list $startup]])\[last\]" \
        "print supply_end vref va vb filtered supply ione itwo startup"] \n]
}

proc ::antler::corebench::op_names {} {
    return {supply_end vref va vb filtered supply ione itwo startup}
}

# the temperature sweep as the outer sweep of the supply's, each temperature's point the end of
# its supply sweep
proc ::antler::corebench::sweep_control {sweep vdd step one two} {
    lassign $sweep start stop stride
    set count [llength [::antler::char::sweep_points {*}$sweep]]
    return [join [list "dc vsupply 0 $vdd $step temp $start $stop $stride" "let points = $count" \
        "let inner = floor(length(v(vdd)) / points + 0.5)" "let total = length(v(vdd))" "print total inner" \
        "let ione = [branch $one]" "let itwo = [branch $two]" "let k = 0" "while k < points" \
        "  let last = (k + 1) * inner - 1" "  let temp_\$&k = $start + $stride * k" \
        "  let supply_\$&k = v(vdd)\[last\]" "  let vref_\$&k = v(vref)\[last\]" \
        "  let vos_\$&k = v(xdut.vb)\[last\] - v(xdut.va)\[last\]" \
        "  let ione_\$&k = ione\[last\]" "  let itwo_\$&k = itwo\[last\]" "  let va_\$&k = v(xdut.va)\[last\]" \
        "  print temp_\$&k supply_\$&k vref_\$&k vos_\$&k ione_\$&k itwo_\$&k va_\$&k" "  let k = k + 1" "end"] \n]
}

proc ::antler::corebench::sweep_names {count} {
    set names {total inner}
    for {set k 0} {$k < $count} {incr k} {
        lappend names temp_$k supply_$k vref_$k vos_$k ione_$k itwo_$k va_$k
    }
    return $names
}

# rows {temp vref vos ione itwo va} of a sweep, each temperature's supply sweep ending at the supply
proc ::antler::corebench::sweep_rows {figures temps vdd} {
    set count [llength $temps]
    set total [dict get $figures total]
    set inner [dict get $figures inner]
    if {round($inner) * $count != round($total)} {
        error "block bench: the sweep has $total points, not $count supply sweeps of $inner"
    }
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        if {abs([dict get $figures supply_$k] - $vdd) > 1e-6} {
            error "block bench: the supply sweep at [lindex $temps $k] C ends at [dict get $figures supply_$k] V, not $vdd V"
        }
        lappend rows [list [lindex $temps $k] [dict get $figures vref_$k] [dict get $figures vos_$k] \
            [dict get $figures ione_$k] [dict get $figures itwo_$k] [dict get $figures va_$k]]
    }
    return $rows
}

# the times at which a start-up run reads vref, from the release to the end
proc ::antler::corebench::start_times {design} {
    dict with design {}
    set times {}
    for {set k 0} {$k <= $core_start_points} {incr k} {
        lappend times [expr {$core_release + ($core_stop - $core_release) * $k / double($core_start_points)}]
    }
    return $times
}

proc ::antler::corebench::start_control {design} {
    dict with design {}
    set lines [list [format "tran %g %g" [expr {$core_stop / 2000.0}] $core_stop]]
    set k 0
    foreach time [start_times $design] {
        lappend lines [format "meas tran vref_%d find v(vref) at=%.6g" $k $time]
        incr k
    }
    return [join $lines \n]
}

proc ::antler::corebench::start_names {design} {
    set names {}
    for {set k 0} {$k <= [dict get $design core_start_points]} {incr k} {
        lappend names vref_$k
    }
    return $names
}

# the deck of one run at a corner
proc ::antler::corebench::deck {root design models corner kind netlist control} {
    dict with design {}
    set vdd [dict get $corner vdd]
    set values [dict create title "[dict get $corner name], $kind" models $models netlist [file normalize $netlist] \
        filtered [format %.4f [expr {$vdd - 0.05}]] gate [format %.4f [expr {$vdd - $bench_gate_drop}]] \
        control $control supply "DC $vdd" release "" options "gminsteps=0"]
    if {$kind in {rest start}} {
        # the hold and its release are bench elements. rshunt puts 1 tohm on every node, without which
        # the operating point of the held block, at a few picoamps, failed at ss
        dict set values supply [format "DC 0 PWL(0 0 %g %s)" $core_ramp $vdd]
        dict set values release [format "brelease release 0 v = exp(-pow(max(time - %g, 0) / %g, 2))" \
            $core_release $core_release_width]
        dict set values options "vntol=1e-9 abstol=1e-14 rshunt=1e12 method=gear"
    }
    return [::antler::spice::fill [::antler::char::read_text [file join $root benches core.sp]] $values]
}

# one run of the bench, its figures written to build/core/NAME.tcl. netlist is the extracted block
# with its ground joined, and full the whole rc extraction, which only the full_tt run reads
proc ::antler::corebench::run_one {root netlist full name} {
    set design [::antler::design::load [file join $root design bandgap.tcl]]
    dict with design {}
    set corners [::antler::limits::corners [file join $root $limits_file]]
    if {![regexp {^([a-z0-9]+)_(\w+)$} $name -> kind corner_name] || $name ni [names $corners]} {
        error "block bench: no run named '$name'"
    }
    set corner [::antler::limits::corner $corners $corner_name]
    set source [expr {$kind eq "full" ? $full : $netlist}]
    lassign [netlist $design [::antler::char::read_text $source] $kind] text one two startup
    set path [file join $root build core netlist $name.spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel

    set vdd [dict get $corner vdd]
    switch -- $kind {
        op - full {
            set control [op_control $vdd $core_supply_step $one $two $startup]
            set wanted [op_names]
        }
        tc0 - tc1 {
            set control [sweep_control $tc_sweep $vdd $core_supply_step $one $two]
            set wanted [sweep_names [llength [::antler::char::sweep_points {*}$tc_sweep]]]
        }
        rest - start {
            set control [start_control $design]
            set wanted [start_names $design]
        }
    }
    set models [::antler::spice::corner_models $kit [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
    set text [deck $root $design $models $corner $kind $path "option temp = [dict get $corner temp]\n$control"]
    set figures [::antler::spice::run [file join $root build run core $name] $text $wanted "" ""]
    ::antler::design::write [file join $root build core $name.tcl] "generated by antler block-run $name; do not edit" \
        [dict create name $name figures $figures]
    return $figures
}

proc ::antler::corebench::load {root name} {
    return [::antler::design::figures [file join $root build core $name.tcl] $name "block bench" block]
}

# the time from which every reading stays within band of the target, or empty when none does
proc ::antler::corebench::settle {times values target band} {
    if {[llength $times] != [llength $values] || [llength $times] == 0} {
        error "block bench: [llength $times] times for [llength $values] readings"
    }
    if {![::antler::finite $target] || $target <= 0} {
        error "block bench: the settling target '$target' is not a positive number"
    }
    set entered ""
    foreach time $times value $values {
        if {![::antler::finite $value]} {
            error "block bench: a reading of vref is '$value'"
        }
        if {abs($value - $target) <= $band * $target} {
            if {$entered eq ""} {
                set entered $time
            }
        } else {
            set entered ""
        }
    }
    return $entered
}

# VT ln of the branch current's change that the card's body coefficient gives at one temperature:
# R1 as ngspice evaluates the kit against R1 with its bodies moved by the coefficient
proc ::antler::corebench::hand_body {design sizes celsius} {
    dict with design {}
    dict with res_card {}
    set width [dict get $sizes res_width]
    set body 0.0
    set heads 0.0
    foreach length [::antler::resarray::lengths [dict get $sizes r1_segments]] {
        set body [expr {$body + $rsheet * ($length - $dl) / ($width - $dw)}]
        set heads [expr {$heads + 2.0 * $head_coefficient / ($width - $dw + $head_offset)}]
    }
    set delta [expr {$celsius - $tnom}]
    set heads [expr {$heads * (1.0 + $head_tc1 * $delta + $head_tc2 * $delta * $delta)}]
    set tc1 [expr {$body_tc1_base + $body_tc1_per_ohm * $rsheet}]
    set moved [expr {$body * (1.0 + $tc1 * ($celsius - $body_tnom) + $body_tc2 * ($celsius - $body_tnom) ** 2)}]
    set vt [expr {$::antler::char::k_over_q * ($celsius + $::antler::char::kelvin)}]
    return [expr {$vt * log(($body + $heads) / ($moved + $heads))}]
}

# a judged row {name where value limit sense verdict}
proc ::antler::corebench::judge {name where value limit sense} {
    return [::antler::ampbench::judge $name $where $value $limit $sense]
}

# the tool's figures at a corner with the committed sizes, wiring and offsets:
# {vref current tc0 tc1}, vref and current at the corner's temperature
proc ::antler::corebench::predict {design data plan corner celsius} {
    dict with design {}
    set temps [::antler::char::sweep_points {*}$tc_sweep]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    set row [dict create]
    foreach model {0 1} {
        set values [lmap point [::antler::bandgap::curve $design $data $corner $plan $model $temps] {lindex $point 1}]
        dict set row tc$model [::antler::bandgap::box_tc $values $span]
    }
    set core [::antler::bandgap::core $design $data $corner $plan $celsius 0]
    dict set row vref [dict get $core vref]
    dict set row current [expr {([dict get $core i1] + [dict get $core i2]) / 2.0}]
    return $row
}

# the body coefficient's shift of va, VEB1 with Q1's wiring, at tt against VT ln of its change of R1.
# vref moves about 10% further at 125 C, since the drop across R2 follows ΔVEB at the new current
proc ::antler::corebench::hand_check {design sizes tt temps} {
    set hand {}
    foreach celsius [dict get $design hand_body_temps] {
        set index [lsearch -exact -real $temps $celsius]
        if {$index < 0} {
            error "block bench: the sweep has no point at $celsius C for the hand check"
        }
        set measured [expr {[lindex [dict get $tt sweep1] $index 5] - [lindex [dict get $tt sweep0] $index 5]}]
        dict set hand $celsius [dict create measured $measured hand [hand_body $design $sizes $celsius]]
    }
    return $hand
}

proc ::antler::corebench::hand_rows {design hand} {
    set rows {}
    dict for {celsius check} $hand {
        dict with check {}
        if {![::antler::finite $hand] || $hand == 0} {
            error "block bench: the hand shift at $celsius C is '$hand'"
        }
        lappend rows [judge "body coefficient's VEB1 shift at $celsius C against VT ln of R1's change, difference %" \
            tt [expr {100.0 * abs($measured - $hand) / abs($hand)}] [dict get $design hand_body_pct] max]
    }
    return $rows
}

# the sweeps of both models at every corner, each point held to the working point
proc ::antler::corebench::sweeps {root design corners outcome} {
    dict with design {}
    set temps [::antler::char::sweep_points {*}$tc_sweep]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach model {0 1} {
            set rows [sweep_rows [load $root tc${model}_$name] $temps [dict get $corner vdd]]
            set previous ""
            foreach point $rows {
                lassign $point temp vref vos ione itwo va
                foreach fault [::antler::ampbench::point_faults "$name model $model at $temp C" $vref $vos $ione $itwo \
                        $previous $core_window] {
                    dict lappend outcome faults $fault
                }
                set previous $vref
            }
            dict set outcome corners $name sweep$model $rows
            dict set outcome corners $name tc$model [::antler::bandgap::box_tc [lmap point $rows {lindex $point 1}] $span]
        }
    }
    return $outcome
}

# the tc-body run alone: both models' sweeps, the body coefficient's box tc and its hand check
proc ::antler::corebench::tc_body {root} {
    set design [::antler::design::load [file join $root design bandgap.tcl]]
    set corners [::antler::limits::corners [file join $root [dict get $design limits_file]]]
    set sizes [::antler::design::load [file join $root design bandgap.sizes.tcl] {res_width r1_segments}]
    set temps [::antler::char::sweep_points {*}[dict get $design tc_sweep]]
    set outcome [sweeps $root $design $corners [dict create corners {} faults {}]]
    dict set outcome hand [hand_check $design $sizes [dict get $outcome corners tt] $temps]
    set pairs {}
    dict for {name row} [dict get $outcome corners] {
        lappend pairs [list $name [dict get $row tc1]]
    }
    lassign [::antler::bandgap::worst $pairs max] where value
    set rows [list [judge "box tc with the card's body coefficient" $where $value [dict get $design tc_limit] max]]
    lappend rows {*}[hand_rows $design [dict get $outcome hand]]
    lappend rows [judge "points off the working point" "every sweep" [llength [dict get $outcome faults]] 0 max]
    return [dict create outcome $outcome rows $rows]
}

# every run's figures gathered and judged. plan is the committed sizes as a plan with wiring and
# offsets, or empty to leave the predictions out
proc ::antler::corebench::run {root {plan ""}} {
    set design [::antler::design::load [file join $root design bandgap.tcl]]
    dict with design {}
    set corners [::antler::limits::corners [file join $root $limits_file]]
    set sizes [::antler::design::load [file join $root design bandgap.sizes.tcl] {res_width r1_segments r2_segments}]
    set temps [::antler::char::sweep_points {*}$tc_sweep]
    set times [start_times $design]
    set outcome [dict create corners {} faults {}]

    foreach corner $corners {
        set name [dict get $corner name]
        set op [load $root op_$name]
        foreach key [op_names] {
            if {![dict exists $op $key] || ![::antler::finite [dict get $op $key]]} {
                error "block bench: run op_$name has no figure $key"
            }
        }
        dict with op {}
        if {abs($supply_end - [dict get $corner vdd]) > 1e-6} {
            error "block bench: the supply sweep of op_$name ends at $supply_end V, not [dict get $corner vdd] V"
        }
        foreach fault [::antler::ampbench::point_faults $name $vref [expr {$vb - $va}] $ione $itwo "" $core_window] {
            dict lappend outcome faults $fault
        }
        set row [dict create vref $vref current [expr {($ione + $itwo) / 2.0}] \
            drop [expr {[dict get $corner vdd] - $filtered}] supply $supply startup $startup]
        foreach kind {rest start} {
            set figures [load $root ${kind}_$name]
            set values {}
            foreach key [start_names $design] {
                if {![dict exists $figures $key]} {
                    error "block bench: run ${kind}_$name has no figure $key"
                }
                lappend values [dict get $figures $key]
            }
            dict set row $kind $values
        }
        dict set row top [::tcl::mathfunc::max {*}[dict get $row rest]]
        dict set row settle [settle $times [dict get $row start] [dict get $row vref] $core_settle_band]
        dict set outcome corners $name $row
    }
    set outcome [sweeps $root $design $corners $outcome]
    dict set outcome hand [hand_check $design $sizes [dict get $outcome corners tt] $temps]

    # the joined ground against the whole rc extraction, at tt
    set full [load $root full_tt]
    if {![dict exists $full vref] || ![::antler::finite [dict get $full vref]]} {
        error "block bench: run full_tt has no figure vref"
    }
    dict set outcome full [dict create whole [dict get $full vref] joined [dict get $outcome corners tt vref]]

    if {$plan ne ""} {
        set names [lmap corner $corners {dict get $corner name}]
        set data [::antler::char::load [file join $root build char] $names]
        foreach corner $corners {
            set name [dict get $corner name]
            dict set outcome predicted $name [predict $design $data $plan $name [dict get $corner temp]]
        }
    }
    return [dict create outcome $outcome rows [verdicts $design $outcome]]
}

# the block's box tc less the tool's at each corner, {corner {model0 model1}}, which the sizing
# takes into the ratio
proc ::antler::corebench::differences {outcome} {
    set table {}
    dict for {name row} [dict get $outcome corners] {
        if {![dict exists $outcome predicted $name]} {
            error "block bench: no prediction at $name"
        }
        set pair {}
        foreach model {0 1} {
            lappend pair [format %.2f [expr {[dict get $row tc$model] - [dict get $outcome predicted $name tc$model]}]]
        }
        dict set table $name $pair
    }
    return $table
}

proc ::antler::corebench::verdicts {design outcome} {
    dict with design {}
    set corners [dict get $outcome corners]
    set rows {}
    set stop [expr {$core_stop - $core_release}]
    foreach {figure key limit sense} [list \
            "vdd_f below vdd, every load" drop $core_filter_drop_max max \
            "start-up current once vref is up" startup $core_startup_current_max max \
            "greatest vref without the start-up, after the release" top [dict get $core_window vref_low] max \
            "box tc as ngspice evaluates the kit" tc0 $tc_limit max \
            "box tc with the card's body coefficient" tc1 $tc_limit max] {
        set pairs {}
        dict for {name row} $corners {
            lappend pairs [list $name [dict get $row $key]]
        }
        lassign [::antler::bandgap::worst $pairs $sense] where value
        lappend rows [judge $figure $where $value $limit $sense]
    }

    # a run that never settles counts as the whole run
    set pairs {}
    dict for {name row} $corners {
        set settle [dict get $row settle]
        lappend pairs [list $name [expr {$settle eq "" ? 2.0 * $stop : $settle - $core_release}]]
    }
    lassign [::antler::bandgap::worst $pairs max] where value
    lappend rows [judge "settling within [expr {$core_settle_band * 100}]% with the start-up, after the release" \
        $where $value $stop max]

    lappend rows {*}[hand_rows $design [dict get $outcome hand]]
    if {[dict exists $outcome full]} {
        dict with outcome full {}
        lappend rows [judge "vref with the ground joined against the whole rc extraction" tt \
            [expr {abs($joined - $whole)}] $core_full_vref_max max]
    }

    if {[dict exists $outcome predicted]} {
        foreach {figure key limit scale} [list \
                "vref at the corner, tool against block" vref $predict_block_vref 1.0 \
                "box tc as ngspice evaluates the kit, tool against block" tc0 $predict_block_tc 1.0 \
                "box tc with the card's body coefficient, tool against block" tc1 $predict_block_tc 1.0 \
                "branch current at the corner, tool against block, %" current $predict_block_current_pct 100.0] {
            set pairs {}
            dict for {name row} $corners {
                set predicted [dict get $outcome predicted $name $key]
                set measured [dict get $row $key]
                if {$scale == 100.0} {
                    lappend pairs [list $name [expr {100.0 * abs($predicted - $measured) / $measured}]]
                } else {
                    lappend pairs [list $name [expr {abs($predicted - $measured)}]]
                }
            }
            lassign [::antler::bandgap::worst $pairs max] where value
            lappend rows [judge $figure $where $value $limit max]
        }
    }
    lappend rows [judge "points off the working point" "every run" [llength [dict get $outcome faults]] 0 max]
    return $rows
}

# the committed sizes as a plan, with the committed wiring of the emitter paths and the
# amplifier's measured offset at each corner's process
proc ::antler::corebench::plan {root} {
    set design [::antler::design::load [file join $root design bandgap.tcl]]
    set corners [::antler::limits::corners [file join $root [dict get $design limits_file]]]
    set sizes [::antler::design::load [file join $root design bandgap.sizes.tcl] {res_width r1_segments r2_segments}]
    set plan [dict create width [dict get $sizes res_width] r1 [dict get $sizes r1_segments] \
        r2 [dict get $sizes r2_segments]]
    return [dict merge [::antler::sizing::extras $root $corners 0] $plan]
}

proc ::antler::corebench::report_tc_body {outcome rows} {
    set lines {"# tc-body run" "" \
        "Generated by `antler tc-body` from the block bench's temperature sweeps of the extracted block, build/extracted/bandgap.spice. Model 0 is res_xhigh_po as ngspice evaluates the kit, model 1 adds the card's body coefficient to every res_xhigh_po body and not to its heads." ""}
    lappend lines "| Figure | Worst at | Value | Limit | Verdict |" "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row figure where value limit sense verdict
        lappend lines [format "| %s | %s | %.2f | at most %s | %s |" $figure $where $value $limit $verdict]
    }
    lappend lines "" "| Corner | box tc 0 (ppm/C) | box tc 1 (ppm/C) |" "|---|---|---|"
    dict for {name row} [dict get $outcome corners] {
        lappend lines [format "| %s | %.2f | %.2f |" $name [dict get $row tc0] [dict get $row tc1]]
    }
    lappend lines "" "| Temperature (C) | block's VEB1 shift at tt (mV) | VT ln of R1's change (mV) |" "|---|---|---|"
    dict for {celsius check} [dict get $outcome hand] {
        lappend lines [format "| %s | %.3f | %.3f |" $celsius [expr {[dict get $check measured] * 1e3}] \
            [expr {[dict get $check hand] * 1e3}]]
    }
    return [join $lines \n]\n
}

proc ::antler::corebench::report {design outcome rows} {
    set lines {"# Block bench" "" \
        "Generated by `antler block` on the extracted block with its ground joined, build/extracted/bandgap.collapsed.spice, and at tt also on the whole rc extraction, build/extracted/bandgap.spice, with 0 V sources in series with the PNP emitters and the start-up's supply, 1 pF on vref and vdd from an ideal source." ""}
    lappend lines "| Figure | Worst at | Value | Limit | Verdict |" "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row figure where value limit sense verdict
        set bound [expr {$sense eq "min" ? "at least" : "at most"}]
        switch -glob -- $figure {
            "vdd_f*" - "greatest vref*" {set unit V; set scale 1.0; set form %.4f}
            "start-up current*" {set unit uA; set scale 1e6; set form %.3f}
            "settling*" {set unit us; set scale 1e6; set form %.1f}
            "vref at the corner*" {set unit mV; set scale 1e3; set form %.2f}
            "vref with the ground*" {set unit uV; set scale 1e6; set form %.1f}
            "box tc*" {set unit ppm/C; set scale 1.0; set form %.2f}
            default {set unit ""; set scale 1.0; set form %.2f}
        }
        set shown [string trim "[format $form [expr {$value * $scale}]] $unit"]
        set limit [string trim "[format $form [expr {$limit * $scale}]] $unit"]
        lappend lines "| $figure | $where | $shown | $bound $limit | $verdict |"
    }
    lappend lines "" "## Corners" "" \
        "| Corner | vref (V) | branch (uA) | supply (uA) | vdd_f drop (mV) | start-up (uA) | box tc 0 (ppm/C) | box tc 1 (ppm/C) | without start-up, greatest vref (V) | settled after (us) |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    dict for {name row} [dict get $outcome corners] {
        dict with row {}
        set shown [expr {$settle eq "" ? "never" : [format %.1f [expr {($settle - [dict get $design core_release]) * 1e6}]]}]
        lappend lines [format "| %s | %.4f | %.3f | %.2f | %.1f | %.3f | %.2f | %.2f | %.3f | %s |" $name $vref \
            [expr {$current * 1e6}] [expr {$supply * 1e6}] [expr {$drop * 1e3}] [expr {$startup * 1e6}] $tc0 $tc1 $top $shown]
    }
    if {[dict exists $outcome predicted]} {
        lappend lines "" "## Tool against block" "" \
            "The tool's figures use the committed sizes, the committed wiring of the emitter paths and the amplifier's measured offset over temperature." "" \
            "| Corner | vref tool (V) | vref block (V) | tc 0 tool | tc 0 block | tc 1 tool | tc 1 block | current tool (uA) | current block (uA) |" \
            "|---|---|---|---|---|---|---|---|---|"
        dict for {name row} [dict get $outcome corners] {
            set predicted [dict get $outcome predicted $name]
            lappend lines [format "| %s | %.4f | %.4f | %.2f | %.2f | %.2f | %.2f | %.3f | %.3f |" $name \
                [dict get $predicted vref] [dict get $row vref] [dict get $predicted tc0] [dict get $row tc0] \
                [dict get $predicted tc1] [dict get $row tc1] [expr {[dict get $predicted current] * 1e6}] \
                [expr {[dict get $row current] * 1e6}]]
        }
    }
    lappend lines "" "## Body coefficient against the hand figure at tt" "" "| Temperature (C) | block's VEB1 shift (mV) | VT ln of R1's change (mV) |" "|---|---|---|"
    dict for {celsius check} [dict get $outcome hand] {
        lappend lines [format "| %s | %.3f | %.3f |" $celsius [expr {[dict get $check measured] * 1e3}] [expr {[dict get $check hand] * 1e3}]]
    }
    lappend lines "" "## Working point" "" {*}[::antler::ampbench::working_point [dict get $outcome faults] \
        "Every operating point and sweep point is on the working point."]
    return [join $lines \n]\n
}
