namespace eval ::antler::ampbench {
    variable mos_models {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
}

# MOS instances of a netlist's subcircuit as {name model drain gate source}, continuation lines joined
proc ::antler::ampbench::devices {text subckt} {
    variable mos_models
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* [string trimleft $line]] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set inside 1
            set found 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            set model $word
        }
        if {$model in $mos_models} {
            lassign $words name drain gate source
            lappend devices [list $first $model $drain $gate $source]
        }
    }
    if {!$found} {
        error "amplifier bench: the netlist has no subcircuit $subckt"
    }
    if {[llength $devices] == 0} {
        error "amplifier bench: subcircuit $subckt has no MOS device"
    }
    return $devices
}

# devices whose saturation is judged: a device with drain, gate and source on one net is a dummy
proc ::antler::ampbench::active {devices} {
    set kept {}
    foreach device $devices {
        lassign $device name model drain gate source
        if {$drain eq $gate && $gate eq $source} {
            continue
        }
        lappend kept $device
    }
    return $kept
}

# the pass units and the copy units, one instance a unit
proc ::antler::ampbench::pass_text {model unit pass_units copy_units copy_drain} {
    lassign $unit width length
    set lines {}
    for {set k 1} {$k <= $pass_units} {incr k} {
        lappend lines [format "xpass_%d vref g vdd_f vdd_f %s w=%s l=%s" $k $model $width $length]
    }
    for {set k 1} {$k <= $copy_units} {incr k} {
        lappend lines [format "xcopy_%d %s g vdd_f vdd_f %s w=%s l=%s" $k $copy_drain $model $width $length]
    }
    return [join $lines \n]
}

# ngspice's name of a device's model instance inside the subcircuit instance at path
proc ::antler::ampbench::probe {path device} {
    lassign $device name model
    if {$path eq ""} {
        return "@m.$name.m$model"
    }
    return "@m.$path.$name.m$model"
}

# control lines of the operating point and the four ac runs at one temperature. devices is a
# flat list of path and device, the pass units' path empty
proc ::antler::ampbench::ac_control {temp devices pass} {
    set lines [list "option temp = $temp" op \
        "let vref = v(vref)" "let vos = v(vb) - v(va)" "let ione = i(vone)" "let itwo = i(vtwo)" \
        "let iamp = i(vamp)" "let ibias = i(vbias)" "let gate = v(g)" \
        "print vref vos ione itwo iamp ibias gate"]
    set terms {}
    foreach device $pass {
        lappend terms "[probe {} $device]\[gm\]"
    }
    lappend lines "let gm_pass = [join $terms { + }]" "print gm_pass"
    set k 0
    foreach {path device} $devices {
        set at [probe $path $device]
        # a finger drawn with its drain and source the other way round reports a negative vds
        lappend lines "let margin_$k = abs($at\[vds\]) - $at\[vdsat\]" "print margin_$k"
        incr k
    }

    # loop gain by double injection at the amplifier output (Middlebrook)
    lappend lines "alter vprobe acmag=1" "ac dec 20 1 1e9" "let tv = -v(out)/v(g)" \
        "alter vprobe acmag=0" "alter iprobe acmag=1" "ac dec 20 1 1e9" \
        "let ip = i(vprobe)" "let ti = -ip/(1+ip)" "let tv = ac1.tv" \
        "let loop = (tv*ti - 1)/(tv + ti + 2)" "let loopdb = db(loop)" "let loopph = 180/pi*cph(loop)" \
        "meas ac loop_dc_db find loopdb at=1" "meas ac unity when loopdb=0" \
        "meas ac unity_phase find loopph when loopdb=0" "meas ac f180 when loopph=-180" \
        "meas ac gain_margin_db find loopdb when loopph=-180" \
        "let phase_margin = 180 + unity_phase" "let gain_margin = -gain_margin_db" \
        "print phase_margin gain_margin"

    # the amplifier's own gain with its bias held, from one source at each input, split into
    # differential and common-mode parts
    lappend lines "alter iprobe acmag=0" "alter lbias = 1e9" "alter vsignal acmag=1" "ac dec 20 1 1e9" \
        "alter vsignal acmag=0" "alter vreturn acmag=1" "ac dec 20 1 1e9" \
        "let o3 = ac3.v(out)" "let d3 = ac3.v(amp_inp) - ac3.v(amp_inn)" \
        "let c3 = (ac3.v(amp_inp) + ac3.v(amp_inn))/2" \
        "let o4 = v(out)" "let d4 = v(amp_inp) - v(amp_inn)" "let c4 = (v(amp_inp) + v(amp_inn))/2" \
        "let ad = (o3*c4 - o4*c3)/(d3*c4 - d4*c3)" "let addb = db(ad)" \
        "meas ac gain_dc_db find addb at=1" "meas ac gain_1k_db find addb at=1e3"
    return [join $lines \n]
}

proc ::antler::ampbench::ac_names {count} {
    set names {vref vos ione itwo iamp ibias gate gm_pass loop_dc_db unity phase_margin gain_margin gain_dc_db gain_1k_db}
    for {set k 0} {$k < $count} {incr k} {
        lappend names margin_$k
    }
    return $names
}

# control lines of the temperature sweep
proc ::antler::ampbench::sweep_control {sweep} {
    lassign $sweep start stop step
    return [join [list "dc temp $start $stop $step" "let sweep = \"temp-sweep\"" "let points = length(sweep)" \
        "print points" "let k = 0" "while k < points" \
        "  let temp_\$&k = sweep\[k\]" "  let vref_\$&k = v(vref)\[k\]" "  let vos_\$&k = v(vb)\[k\] - v(va)\[k\]" \
        "  let ione_\$&k = i(vone)\[k\]" "  let itwo_\$&k = i(vtwo)\[k\]" \
        "  print temp_\$&k vref_\$&k vos_\$&k ione_\$&k itwo_\$&k" "  let k = k + 1" "end"] \n]
}

proc ::antler::ampbench::sweep_names {count} {
    set names {points}
    for {set k 0} {$k < $count} {incr k} {
        lappend names temp_$k vref_$k vos_$k ione_$k itwo_$k
    }
    return $names
}

# rows {temp vref vos ione itwo} of a sweep's figures
proc ::antler::ampbench::sweep_rows {figures temps} {
    set count [llength $temps]
    if {round([dict get $figures points]) != $count} {
        error "amplifier bench: the sweep has [dict get $figures points] points, not $count"
    }
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        set printed [dict get $figures temp_$k]
        if {abs($printed - [lindex $temps $k]) > 1e-6} {
            error "amplifier bench: sweep point $k is at $printed C, not [lindex $temps $k] C"
        }
        lappend rows [list $printed [dict get $figures vref_$k] [dict get $figures vos_$k] \
            [dict get $figures ione_$k] [dict get $figures itwo_$k]]
    }
    return $rows
}

# faults of one operating point against the working point's window. previous is the last
# point's vref, or empty
proc ::antler::ampbench::point_faults {label vref vos ione itwo previous window} {
    dict with window {}
    set faults {}
    foreach {name value} [list vref $vref "input offset" $vos "branch one" $ione "branch two" $itwo] {
        if {![::antler::finite $value]} {
            return [list "$label: $name is '$value'"]
        }
    }
    if {$vref < $vref_low || $vref > $vref_high} {
        lappend faults [format "%s: vref %.4f V is outside %s to %s V" $label $vref $vref_low $vref_high]
    }
    set mean [expr {($ione + $itwo) / 2.0}]
    if {$mean <= 0 || abs($ione - $itwo) / $mean > $current_spread} {
        lappend faults [format "%s: branch currents %.4g A and %.4g A differ by more than %.0f%%" $label $ione $itwo \
            [expr {$current_spread * 100}]]
    }
    if {abs($vos) > $offset_largest} {
        lappend faults [format "%s: input offset %.3f mV is over %.3f mV, so the amplifier is not balanced" \
            $label [expr {$vos * 1e3}] [expr {$offset_largest * 1e3}]]
    }
    if {$previous ne "" && abs($vref - $previous) / $previous > $step_largest} {
        lappend faults [format "%s: vref steps from %.4f to %.4f V" $label $previous $vref]
    }
    return $faults
}

# spread of a list, max - min
proc ::antler::ampbench::spread {values} {
    if {[llength $values] < 2} {
        error "amplifier bench: a spread needs two values, got [llength $values]"
    }
    foreach value $values {
        if {![::antler::finite $value]} {
            error "amplifier bench: '$value' is not a number"
        }
    }
    return [expr {[::tcl::mathfunc::max {*}$values] - [::tcl::mathfunc::min {*}$values]}]
}

# one judged figure as {name where value limit sense verdict}; sense is min or max
proc ::antler::ampbench::judge {name where value limit sense} {
    if {![::antler::finite $value]} {
        error "amplifier bench: $name at $where is '$value'"
    }
    if {![::antler::finite $limit]} {
        error "amplifier bench: the limit of $name is '$limit'"
    }
    switch -- $sense {
        min {set pass [expr {$value >= $limit}]}
        max {set pass [expr {$value <= $limit}]}
        default {error "amplifier bench: sense '$sense' of $name is not min or max"}
    }
    return [list $name $where $value $limit $sense [expr {$pass ? "pass" : "fail"}]]
}

# the bench deck at one corner with a control block
proc ::antler::ampbench::deck {root design template models netlists corner title control copy_drain} {
    dict with design {}
    lassign $comp_capacitor cap_model cap_width cap_length
    lassign $comp_resistor res_model res_length
    set supply [format %.4f [expr {[dict get $corner vdd] - $bench_supply_drop}]]
    set values [dict create title $title models $models \
        amp [file normalize [dict get $netlists amp]] res [file normalize [dict get $netlists res]] \
        pnp [file normalize [dict get $netlists pnp]] supply $supply \
        pass [pass_text $pass_model $pass_unit $pass_units $copy_units $copy_drain] \
        capacitor "$cap_model w=$cap_width l=$cap_length" resistor "$res_model l=$res_length" \
        gate [format %.4f [expr {$supply - $bench_gate_drop}]] control $control]
    return [::antler::spice::fill [::antler::char::read_text [file join $root benches $template]] $values]
}

# the bench's runs, each a Make target of its own
proc ::antler::ampbench::names {design} {
    dict with design {}
    set names {}
    foreach name $bench_corners {
        lappend names ac_$name
    }
    foreach name $bench_drift_corners {
        lappend names sweep_$name
    }
    for {set k 1} {$k <= $bench_samples} {incr k} {
        lappend names sample_$k
    }
    return $names
}

# what the bench needs besides the design: corners, sizes, the judged devices and their names
proc ::antler::ampbench::setting {root netlists} {
    set design [::antler::design::load [file join $root design bandgap.tcl]]
    dict with design {}
    foreach part {amp res pnp} {
        if {![dict exists $netlists $part] || ![file readable [dict get $netlists $part]]} {
            error "amplifier bench: the $part netlist cannot be read"
        }
    }
    set devices [active [devices [::antler::char::read_text [dict get $netlists amp]] error_amp]]
    set pass {}
    set copies {}
    for {set k 1} {$k <= $pass_units} {incr k} {
        lappend pass [list xpass_$k $pass_model vref g vdd_f]
    }
    for {set k 1} {$k <= $copy_units} {incr k} {
        lappend copies [list xcopy_$k $pass_model bias_feed g vdd_f]
    }
    set judged {}
    foreach device $devices {
        lappend judged xamp $device
    }
    foreach device [concat $pass $copies] {
        lappend judged {} $device
    }
    return [dict create design $design \
        corners [::antler::limits::corners [file join $root $limits_file]] \
        sizes [::antler::design::load [file join $root design bandgap.sizes.tcl] {offset_gain r1_ohm r2_ohm}] \
        judged $judged pass $pass \
        names [lmap device [concat $devices $pass $copies] {
            lassign $device name model drain gate source
            set nets [lmap net [list $drain $gate $source] {regsub {__.*$} $net {}}]
            set label "$name ([join $nets { }])"
        }]]
}

# one run of the bench, its figures written to build/amp/NAME.tcl
proc ::antler::ampbench::run_one {root netlists name} {
    set setting [setting $root $netlists]
    set design [dict get $setting design]
    dict with design {}
    set corners [dict get $setting corners]
    set folder [file join $root build run amp $name]
    if {[regexp {^ac_(\w+)$} $name -> corner_name] && $corner_name in $bench_corners} {
        set corner [::antler::limits::corner $corners $corner_name]
        set models [::antler::spice::corner_models $kit [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
        set control [ac_control [dict get $corner temp] [dict get $setting judged] [dict get $setting pass]]
        set text [deck $root $design error_amp.sp $models $netlists $corner "$corner_name, operating point and ac" \
            $control bias_feed]
        set figures [::antler::spice::run $folder $text [ac_names [llength [dict get $setting names]]]]
    } elseif {[regexp {^sweep_(\w+)$} $name -> corner_name] && $corner_name in $bench_drift_corners} {
        set corner [::antler::limits::corner $corners $corner_name]
        set models [::antler::spice::corner_models $kit [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
        set temps [::antler::char::sweep_points {*}$tc_sweep]
        set text [deck $root $design error_amp.sp $models $netlists $corner \
            "[dict get $corner process], temperature sweep" [sweep_control $tc_sweep] bias_feed]
        # without a compatibility mode, so that each point starts from the last (review row C13)
        set figures [::antler::spice::run $folder $text [sweep_names [llength $temps]] "" ""]
    } elseif {[regexp {^sample_(\d+)$} $name -> sample] && $sample >= 1 && $sample <= $bench_samples} {
        # one core a run with its own fixed seed. forty copies in one deck took two minutes in
        # gmin stepping, where one core converges in a second
        set corner [::antler::limits::corner $corners tt]
        set models [::antler::spice::corner_models $kit $mismatch_section nom nom]
        set control [join [list "option temp = [dict get $corner temp]" op "let vref = v(vref)" \
            "let vos = v(vb) - v(va)" "let ione = i(vone)" "let itwo = i(vtwo)" "print vref vos ione itwo"] \n]
        set text [deck $root $design error_amp.sp $models $netlists $corner "tt with mismatch, sample $sample" \
            $control bias_feed]
        set figures [::antler::spice::run $folder $text {vref vos ione itwo} $sample]
    } else {
        error "amplifier bench: no run named '$name'"
    }
    ::antler::design::write [file join $root build amp $name.tcl] "generated by antler amp-run $name; do not edit" \
        [dict create name $name figures $figures]
    return $figures
}

# the figures of one run as written, checked to be of that run
proc ::antler::ampbench::load {root name} {
    return [::antler::design::figures [file join $root build amp $name.tcl] $name "amplifier bench" amp]
}

# every run's figures gathered into an outcome and judged
proc ::antler::ampbench::run {root netlists} {
    set setting [setting $root $netlists]
    set design [dict get $setting design]
    dict with design {}
    set sizes [dict get $setting sizes]
    set names [dict get $setting names]
    set outcome [dict create corners {} drift {} faults {} names $names]

    foreach name $bench_corners {
        set figures [load $root ac_$name]
        foreach key [ac_names [llength $names]] {
            if {![dict exists $figures $key]} {
                error "amplifier bench: run ac_$name has no figure $key"
            }
        }
        dict with figures {}
        foreach fault [point_faults $name $vref $vos $ione $itwo "" $bench_window] {
            dict lappend outcome faults $fault
        }
        dict set outcome corners $name $figures
    }

    set temps [::antler::char::sweep_points {*}$tc_sweep]
    foreach name $bench_drift_corners {
        set process [dict get [::antler::limits::corner [dict get $setting corners] $name] process]
        set rows [sweep_rows [load $root sweep_$name] $temps]
        set previous ""
        set offsets {}
        foreach row $rows {
            lassign $row temp vref vos ione itwo
            foreach fault [point_faults "$process at $temp C" $vref $vos $ione $itwo $previous $bench_window] {
                dict lappend outcome faults $fault
            }
            set previous $vref
            lappend offsets $vos
        }
        dict set outcome drift $process [dict create spread [spread $offsets] rows $rows]
    }

    set offsets {}
    for {set k 1} {$k <= $bench_samples} {incr k} {
        set figures [load $root sample_$k]
        dict with figures {}
        foreach fault [point_faults "sample $k" $vref $vos $ione $itwo "" $bench_window] {
            dict lappend outcome faults $fault
        }
        lappend offsets $vos
    }
    dict set outcome sigma [::antler::sigma $offsets]
    dict set outcome budget [expr {$budget_sigma_amplifier / [dict get $sizes offset_gain]}]

    # the loop gain at tt against the amplifier's gain times the pass stage's small-signal gain
    set tt [dict get $outcome corners tt]
    set temp [dict get [::antler::limits::corner [dict get $setting corners] tt] temp]
    set current [expr {([dict get $tt ione] + [dict get $tt itwo]) / 2.0}]
    set vt [expr {$::antler::char::k_over_q * ($temp + $::antler::char::kelvin)}]
    set re [expr {$vt / $current}]
    set r1 [dict get $sizes r1_ohm]
    set r2 [dict get $sizes r2_ohm]
    set beta [expr {($r1 + $re) / ($r2 + $r1 + $re) - $re / ($r2 + $re)}]
    set load [expr {1.0 / (1.0 / ($r2 + $re) + 1.0 / ($r2 + $r1 + $re))}]
    set stage [expr {[dict get $tt gm_pass] * $load * $beta}]
    dict set outcome hand [dict create beta $beta load $load stage $stage \
        loop [expr {[dict get $tt gain_dc_db] + 20.0 * log10($stage)}] measured [dict get $tt loop_dc_db]]
    return [dict create outcome $outcome rows [verdicts $design $outcome]]
}

# the judged rows of an outcome
proc ::antler::ampbench::verdicts {design outcome} {
    dict with design {}
    set rows {}
    foreach {figure key limit sense} [list \
            "open-loop DC gain" gain_dc_db $bench_gain_dc_min min \
            "gain at 1 kHz" gain_1k_db $bench_gain_1k_min min \
            "loop phase margin" phase_margin $bench_phase_margin_min min \
            "loop gain margin" gain_margin $bench_gain_margin_min min] {
        set pairs {}
        foreach name $bench_corners {
            lappend pairs [list $name [dict get $outcome corners $name $key]]
        }
        lassign [::antler::bandgap::worst $pairs $sense] where value
        lappend rows [judge $figure $where $value $limit $sense]
    }
    set pairs {}
    dict for {process drift} [dict get $outcome drift] {
        lappend pairs [list $process [dict get $drift spread]]
    }
    lassign [::antler::bandgap::worst $pairs max] where value
    lappend rows [judge "systematic offset drift, -40 to 125 C" $where $value $bench_drift_max max]
    lappend rows [judge "input offset sigma, $bench_samples samples" tt [dict get $outcome sigma] \
        [dict get $outcome budget] max]
    set current [dict get $outcome corners $bench_current_corner]
    lappend rows [judge "amplifier supply and bias current" $bench_current_corner \
        [expr {[dict get $current iamp] + [dict get $current ibias]}] $bench_current_max max]
    set names [dict get $outcome names]
    set pairs {}
    foreach name $bench_saturation_corners {
        set figures [dict get $outcome corners $name]
        for {set k 0} {$k < [llength $names]} {incr k} {
            lappend pairs [list "$name [lindex $names $k]" [dict get $figures margin_$k]]
        }
    }
    lassign [::antler::bandgap::worst $pairs min] where value
    lappend rows [judge "least saturation margin, vds - vdsat" $where $value $bench_saturation_min min]
    set hand [dict get $outcome hand]
    lappend rows [judge "loop gain against the hand product, difference" tt \
        [expr {abs([dict get $hand measured] - [dict get $hand loop])}] $bench_hand_loop_db max]
    set faults [dict get $outcome faults]
    lappend rows [judge "points off the working point" "every run" [llength $faults] 0 max]
    return $rows
}

# the systematic offset vb - va over temperature of each drift run's process, as {process {celsius
# offset ...}}, which the sizing reads from its committed copy
proc ::antler::ampbench::offsets {outcome} {
    set table {}
    dict for {process drift} [dict get $outcome drift] {
        set points {}
        foreach row [dict get $drift rows] {
            lappend points [format %g [lindex $row 0]] [format %.4e [lindex $row 2]]
        }
        dict set table $process $points
    }
    return $table
}

# a process's offsets as the core's equations take them, va - vb
proc ::antler::ampbench::offset_table {table process} {
    if {![dict exists $table $process]} {
        error "amplifier offset: the table has no process $process"
    }
    set points {}
    foreach {celsius offset} [dict get $table $process] {
        if {![::antler::finite $celsius] || ![::antler::finite $offset]} {
            error "amplifier offset: process $process holds '$celsius $offset'"
        }
        lappend points $celsius [expr {-$offset}]
    }
    return $points
}

# the rows that fail; a miss that the pending list names does not
proc ::antler::ampbench::failed {rows} {
    set names {}
    foreach row $rows {
        if {[lindex $row end] ni {pass miss}} {
            lappend names [lindex $row 0]
        }
    }
    return $names
}

proc ::antler::ampbench::report {outcome rows} {
    set lines {"# Error amplifier bench" "" \
        "Generated by `antler amp` on the extracted error_amp, res_array and pnp_array, with kit pfet_01v8_lvt pass and copy units, the compensation and 1 pF on vref." ""}
    lappend lines "| Figure | Worst at | Value | Limit | Verdict |" "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row figure where value limit sense verdict
        set bound [expr {$sense eq "min" ? "at least" : "at most"}]
        if {[string match "*drift*" $figure] || [string match "*sigma*" $figure]} {
            set shown [format "%.1f uV" [expr {$value * 1e6}]]
            set limit [format "%.1f uV" [expr {$limit * 1e6}]]
        } elseif {[string match "*current*" $figure]} {
            set shown [format "%.2f uA" [expr {$value * 1e6}]]
            set limit [format "%.2f uA" [expr {$limit * 1e6}]]
        } elseif {[string match "*margin, vds*" $figure]} {
            set shown [format "%.3f V" $value]
            set limit [format "%.3f V" $limit]
        } else {
            set shown [format "%.2f" $value]
        }
        lappend lines "| $figure | $where | $shown | $bound $limit | $verdict |"
    }
    lappend lines "" "## Corners" "" \
        "| Corner | vref (V) | offset (uV) | branch (uA) | amplifier (uA) | bias (uA) | gate (V) | DC gain (dB) | 1 kHz gain (dB) | loop gain (dB) | unity (kHz) | phase margin | gain margin (dB) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {name figures} [dict get $outcome corners] {
        dict with figures {}
        lappend lines [format "| %s | %.4f | %.1f | %.3f | %.3f | %.3f | %.3f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f |" $name \
            $vref [expr {$vos * 1e6}] [expr {($ione + $itwo) * 0.5e6}] [expr {$iamp * 1e6}] [expr {$ibias * 1e6}] \
            $gate $gain_dc_db $gain_1k_db $loop_dc_db [expr {$unity / 1e3}] $phase_margin $gain_margin]
    }
    lappend lines "" "## Saturation" "" "Each device's vds - vdsat in V, dummies left out." "" \
        "| Device | [join [dict keys [dict get $outcome corners]] { | }] |" \
        "|---|[string repeat ---| [dict size [dict get $outcome corners]]]"
    set names [dict get $outcome names]
    for {set k 0} {$k < [llength $names]} {incr k} {
        set cells {}
        dict for {name figures} [dict get $outcome corners] {
            lappend cells [format %.3f [dict get $figures margin_$k]]
        }
        lappend lines "| [lindex $names $k] | [join $cells { | }] |"
    }
    lappend lines "" "## Offset over temperature" "" "| Process | least (uV) | greatest (uV) | drift (uV) |" "|---|---|---|---|"
    dict for {process drift} [dict get $outcome drift] {
        set offsets [lmap row [dict get $drift rows] {lindex $row 2}]
        lappend lines [format "| %s | %.2f | %.2f | %.2f |" $process [expr {[::tcl::mathfunc::min {*}$offsets] * 1e6}] \
            [expr {[::tcl::mathfunc::max {*}$offsets] * 1e6}] [expr {[dict get $drift spread] * 1e6}]]
    }
    set hand [dict get $outcome hand]
    lappend lines "" "## Loop gain against the pass stage's formula at tt" "" \
        [format "The pass stage gives gm_pass (R2 + re || R2 + R1 + re) (d(vb - va) / dvref) = %.4f, with the vref node at %.1f kohm and a feedback factor of %.4f. The amplifier's DC gain times it is %.2f dB, and the loop gain by double injection %.2f dB." \
            [dict get $hand stage] [expr {[dict get $hand load] / 1e3}] [dict get $hand beta] [dict get $hand loop] [dict get $hand measured]]
    lappend lines "" "## Working point" "" {*}[working_point [dict get $outcome faults] \
        "Every operating point, sweep point and sample is on the working point."]
    return [join $lines \n]\n
}

# a report's lines on the working point: the sentence when no point is off it, or each fault
proc ::antler::ampbench::working_point {faults clean} {
    if {[llength $faults] == 0} {
        return [list $clean]
    }
    return [lmap fault $faults {string cat "- " $fault}]
}
