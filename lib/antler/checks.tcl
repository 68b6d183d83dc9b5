namespace eval ::antler::checks {}

# a resistor of segments in series from one node to another, typed out. with a design, a b source under
# each segment adds the part of its body that the card's body coefficient gives
proc ::antler::checks::chain {name from to width segments device {design ""}} {
    set lengths [::antler::resarray::lengths $segments]
    set lines {}
    set node $from
    set index 1
    foreach length $lengths {
        set next [expr {$index == [llength $lengths] ? $to : "${name}_$index"}]
        if {$design eq ""} {
            lappend lines "x${name}_$index $node $next 0 $device w=$width l=$length"
        } else {
            set foot ${name}_${index}_body
            lappend lines "x${name}_$index $node $foot 0 $device w=$width l=$length" \
                [body_source b${name}_$index $foot $next v${name}_body $width $length $design]
        }
        set node $next
        incr index
    }
    return $lines
}

# the card's body, its substrate factor at the segment's own foot and its coefficient, with the kit's
# sheet parameter of the corner, times the resistor's current read through a sense source
proc ::antler::checks::body_source {name foot next sense width length design} {
    dict with design {}
    dict with res_card {}
    lassign $substrate s1 s2 s3 s4 s5
    set sheet sw_sky130_fd_pr__res_xhigh_po_rs

    # ngspice puts a brace's text into a b source without brackets, so each brace has its own
    set tc1 "({$body_tc1_base + $body_tc1_per_ohm * $sheet})"
    set delta "(temper - $body_tnom)"
    set body "({$sheet * ($length - $dl) / ($width - $dw + 2 * sw_polycd)})"
    set factor "($s1 + $s2 * tanh($s3 * (min(-2 * v($foot), $s4) + $s5))) / ($s1 + $s2 * tanh($s3 * $s5))"
    return "$name $foot $next v = i($sense) * $body * $factor * ($tc1 * $delta + $body_tc2 * $delta * $delta)"
}

# the core's three resistors. model 1 adds the card's body coefficient under each segment, since
# ngspice 45 drops it on the kit's own body
proc ::antler::checks::core_resistors {sizes device {design ""} {model 0}} {
    set width [dict get $sizes res_width]
    set lines {}
    foreach {name from to key} {r2a vref va r2_segments r2b vref vb r2_segments r1 vb ve2 r1_segments} {
        set segments [dict get $sizes $key]
        if {$model == 0} {
            lappend lines {*}[chain $name $from $to $width $segments $device]
            continue
        }
        if {$model != 1} {
            error "core resistors: model '$model' is not 0 or 1"
        }
        lappend lines "v${name}_body $from ${name}_top 0"
        lappend lines {*}[chain $name ${name}_top $to $width $segments $device $design]
    }
    return [join $lines \n]
}

# a measured figure against its reference: {name measured reference difference limit unit pass}
proc ::antler::checks::compare {name measured reference limit unit {kind relative}} {
    foreach value [list $measured $reference $limit] {
        if {![::antler::finite $value]} {
            error "check $name: '$value' is not a number"
        }
    }
    if {$kind eq "relative"} {
        if {$reference == 0} {
            error "check $name: the reference is zero"
        }
        set difference [expr {100.0 * ($measured - $reference) / abs($reference)}]
    } elseif {$kind eq "absolute"} {
        set difference [expr {$measured - $reference}]
    } else {
        error "check $name: kind '$kind' is not relative or absolute"
    }
    return [dict create name $name measured $measured reference $reference difference $difference \
        limit $limit unit $unit pass [expr {abs($difference) <= $limit}]]
}

# two curves sampled at the same points, compared where they differ most
proc ::antler::checks::compare_curves {name measured reference limit unit} {
    if {[llength $measured] != [llength $reference] || [llength $measured] == 0} {
        error "check $name: curves of [llength $measured] and [llength $reference] points cannot be compared"
    }
    set worst ""
    foreach a $measured b $reference {
        set result [compare $name $a $b $limit $unit]
        if {$worst eq "" || abs([dict get $result difference]) > abs([dict get $worst difference])} {
            set worst $result
        }
    }
    return $worst
}

# hand values of one res_xhigh_po segment from the card, as ngspice evaluates it at tt and 27 C:
# slope and intercept of R(l) = s l + h with the foot at the characterisation's level, and the
# body's change per volt of the foot, k
proc ::antler::checks::hand_resistor {design width} {
    dict with design {}
    dict with res_card {}
    set weff [expr {$width - $dw}]
    set factor [substrate_factor $substrate $res_level]
    set slope [expr {$rsheet / $weff * $factor}]
    set delta [expr {27.0 - $tnom}]
    set head [expr {$head_coefficient / ($weff + $head_offset) * (1.0 + $head_tc1 * $delta + $head_tc2 * $delta * $delta)}]

    # the factor's slope at the level, over the factor
    set step 1e-3
    set per_volt [expr {([substrate_factor $substrate [expr {$res_level + $step}]] \
        - [substrate_factor $substrate [expr {$res_level - $step}]]) / (2.0 * $step * $factor)}]
    return [list $slope [expr {2.0 * $head - $slope * $dl}] $per_volt]
}

# the card's substrate factor of the body at a foot voltage, over its value at zero
proc ::antler::checks::substrate_factor {substrate foot} {
    lassign $substrate s1 s2 s3 s4 s5
    return [expr {($s1 + $s2 * tanh($s3 * (min(-2.0 * $foot, $s4) + $s5))) / ($s1 + $s2 * tanh($s3 * $s5))}]
}

# fitted A_VT of each device against the card's pair coefficient, sqrt(2) sw_mm_vth0
proc ::antler::checks::hand_avt {pelgrom devices card limit corner} {
    set results {}
    foreach device $devices {
        if {![dict exists $pelgrom $device avt]} {
            error "hand A_VT: the mismatch file has no A_VT of $device"
        }
        set reference [expr {sqrt(2.0) * [::antler::mos::card_mismatch $card $device]}]
        lappend results [compare "A_VT of $device at $corner against sqrt(2) sw_mm_vth0 of the card" \
            [dict get $pelgrom $device avt] $reference $limit "V um"]
    }
    return $results
}

proc ::antler::checks::run_core {root design corner sizes name {model 0}} {
    dict with design {}
    set models [::antler::spice::corner_models $kit [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
    set temps [::antler::char::sweep_points {*}$tc_sweep]
    lassign $tc_sweep start stop step
    set deck [::antler::spice::fill [::antler::char::read_text [file join $root char core_ideal.sp]] \
        [dict create models $models device $pnp_device tstart $start tstop $stop tstep $step \
        offset $check_offset resistors [core_resistors $sizes $res_device $design $model]]]
    set names {points vref_plus vref_minus}
    for {set i 0} {$i < [llength $temps]} {incr i} {
        lappend names temp_$i vref_$i ione_$i itwo_$i
    }
    set figures [::antler::spice::run [file join $root build run $name] $deck $names]
    if {round([dict get $figures points]) != [llength $temps]} {
        error "core run $name has [dict get $figures points] points, not [llength $temps]"
    }
    set vrefs {}
    set currents {}
    for {set i 0} {$i < [llength $temps]} {incr i} {
        lappend vrefs [dict get $figures vref_$i]
        lappend currents [dict get $figures itwo_$i]
    }
    # the offset is va - vb, so a gain of the right sense comes out positive
    return [dict create temps $temps vref $vrefs current $currents \
        gain [expr {([dict get $figures vref_minus] - [dict get $figures vref_plus]) / (2.0 * $check_offset)}]]
}

proc ::antler::checks::run_mismatch {root design sizes name} {
    dict with design {}
    set models [::antler::spice::corner_models $kit $mismatch_section nom nom]
    set copies {}
    set prints {}
    set names {}
    for {set i 1} {$i <= $mismatch_copies} {incr i} {
        lappend copies "xcore_$i vref_$i core"
        lappend prints "let mc_$i = v(vref_$i)" "print mc_$i"
        lappend names mc_$i
    }
    set deck [::antler::spice::fill [::antler::char::read_text [file join $root char core_mismatch.sp]] \
        [dict create models $models device $pnp_device resistors [core_resistors $sizes $res_device] \
        copies [join $copies \n] prints [join $prints \n]]]
    set figures [::antler::spice::run [file join $root build run $name] $deck $names]
    set values [dict values $figures]
    set mean [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
    return [dict create mean $mean sigma [::antler::sigma $values] count [llength $values]]
}

# every check of the characterisation and the committed sizes against the card or a second simulation
proc ::antler::checks::run {root} {
    set design [::antler::design::load [file join $root design bandgap.tcl]]
    dict with design {}
    set corners [::antler::limits::corners [file join $root $limits_file]]
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    set data [::antler::char::load [file join $root build char] $names]
    set sizes [::antler::design::load [file join $root design bandgap.sizes.tcl] \
        {res_width r1_segments r2_segments ratio_target ratio_drawn branch_current offset_gain}]
    set plan [dict create width [dict get $sizes res_width] r1 [dict get $sizes r1_segments] \
        r2 [dict get $sizes r2_segments]]
    set results {}

    # hand calculations from the card
    set width [dict get $sizes res_width]
    lassign [hand_resistor $design $width] slope intercept per_volt
    set fit [dict get $data tt res fit $width]
    lappend results [compare "sheet of width $width, tt, 27 C" [lindex [dict get $fit slope] 0] $slope \
        $hand_sheet_pct ohm/um]
    lappend results [compare "heads of width $width, tt, 27 C" [lindex [dict get $fit intercept] 0] $intercept \
        $hand_head_pct ohm]
    lappend results [compare "body change with the foot's level, width $width, tt, 27 C" [dict get $fit voltage] \
        $per_volt $hand_voltage_pct 1/V]
    set pnp [dict get $data tt pnp fit]
    set dveb [expr {[::antler::char::veb [dict get $pnp 1] 27.0 $char_current] \
        - [::antler::char::veb [dict get $pnp 8] 27.0 $char_current]}]
    set judged [::antler::pnp::judge_dveb $dveb 27.0 $pnp_ratio $pnp_dveb_limit_pct]
    lappend results [compare "delta VEB at tt, 27 C, design current, against (kT/q) ln 8" $dveb \
        [dict get $judged hand] $pnp_dveb_limit_pct V]
    foreach unit {1 8} {
        lappend results [compare "XTI of $unit unit(s) at tt against the card" [dict get $pnp $unit xti] \
            [dict get $res_card xti] $hand_xti_pct ""]
    }
    set mos [::antler::char::load_mos [file join $root build char] $names $mos_mismatch_corner]
    if {![dict exists $mos $mos_mismatch_corner mismatch]} {
        error "corner $mos_mismatch_corner of the MOS pairs is not a locked corner"
    }
    lappend results {*}[hand_avt [dict get $mos $mos_mismatch_corner mismatch pelgrom] $mos_devices \
        [::antler::mos::card_path $kit] $hand_avt_pct $mos_mismatch_corner]

    # ngspice runs of the core with an ideal amplifier
    set temps [::antler::char::sweep_points {*}$tc_sweep]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach model $::antler::bandgap::models {
            set measured [run_core $root $design $corner $sizes predict_${name}_$model $model]
            set predicted [::antler::bandgap::curve $design $data $name $plan $model $temps]
            set vrefs {}
            set currents {}
            foreach point $predicted {
                lappend vrefs [lindex $point 1]
                lappend currents [lindex $point 2]
            }
            set label "$name, model $model"
            lappend results [compare_curves "vref at $label, largest difference over the sweep" \
                [dict get $measured vref] $vrefs $predict_vref_pct V]
            lappend results [compare "box tc at $label" [::antler::bandgap::box_tc [dict get $measured vref] $span] \
                [::antler::bandgap::box_tc $vrefs $span] $predict_tc_ppm ppm/C absolute]
            lappend results [compare_curves "branch current at $label, largest difference over the sweep" \
                [dict get $measured current] $currents $predict_current_pct A]
            dict set runs $name $model $measured
        }
    }
    set minus [::antler::bandgap::core $design $data tt $plan 27.0 0 -$check_offset]
    set plus [::antler::bandgap::core $design $data tt $plan 27.0 0 $check_offset]
    set solved [expr {([dict get $minus vref] - [dict get $plus vref]) / (2.0 * $check_offset)}]
    set measured_gain [dict get $runs tt 0 gain]
    lappend results [compare "offset gain at tt, 27 C, against the equations solved" $measured_gain $solved \
        $predict_gain_pct ""]
    lappend results [compare "offset gain at tt, 27 C, against the linearised gain" $measured_gain \
        [dict get $sizes offset_gain] $predict_gain_pct ""]

    # resistor mismatch against copies of the core in one run
    set mismatch [run_mismatch $root $design $sizes predict_mismatch]
    set sigma [dict get [::antler::bandgap::resistor_sigma $design $data $plan] total]
    lappend results [compare "vref sigma of the resistors, $mismatch_copies copies against the card" \
        [dict get $mismatch sigma] $sigma $mismatch_sigma_pct V]

    return [dict create results $results runs $runs mismatch $mismatch]
}

proc ::antler::checks::failed {outcome} {
    set names {}
    foreach result [dict get $outcome results] {
        if {![dict get $result pass]} {
            lappend names [dict get $result name]
        }
    }
    return $names
}

proc ::antler::checks::report {outcome} {
    set lines {"| Check | Value | Reference | Difference | Limit | Result |" "|---|---|---|---|---|---|"}
    foreach result [dict get $outcome results] {
        dict with result {}
        if {$unit eq "ppm/C"} {
            set text [format "%.2f ppm/C" $difference]
            set bound [format "%.2f ppm/C" $limit]
        } else {
            set text [format "%+.3f%%" $difference]
            set bound [format "%.2f%%" $limit]
        }
        lappend lines [format "| %s | %.6g %s | %.6g %s | %s | %s | %s |" $name $measured $unit $reference $unit $text $bound \
            [expr {$pass ? "pass" : "fail"}]]
    }
    return [join $lines \n]\n
}
