namespace eval ::antler::mos {}

# names

proc ::antler::mos::short {device} {
    if {![regexp {^sky130_fd_pr__([np]fet_\w+)$} $device -> name]} {
        error "mos device '$device' is not a kit nfet or pfet"
    }
    return $name
}

proc ::antler::mos::polarity {device} {
    return [string index [short $device] 0]
}

proc ::antler::mos::curve {device length} {
    return [short $device]_l[string map {. p} $length]
}

# a quantity of the kit's transistor inside an instance of its subcircuit
proc ::antler::mos::internal {instance device quantity} {
    return "@m.x$instance.m$device\[$quantity\]"
}

proc ::antler::mos::terminals {device} {
    return [expr {[polarity $device] eq "n" ? "drain gate" : "drain_p gate_p"}]
}

# the largest gm/ID a device can show, q / kT
proc ::antler::mos::gmid_limit {celsius} {
    return [expr {1.0 / ($::antler::char::k_over_q * ($celsius + $::antler::char::kelvin))}]
}

proc ::antler::mos::number {value what} {
    if {![::antler::finite $value]} {
        error "$what is garbled: '$value'"
    }
    return $value
}

proc ::antler::mos::figure {figures name what} {
    if {![dict exists $figures $name]} {
        error "$what: figure $name is missing"
    }
    return [number [dict get $figures $name] "$what: figure $name"]
}

# gate sweep deck

proc ::antler::mos::sweep_deck {template models devices lengths width vds sweep threshold_bias celsius} {
    lassign $sweep start stop step
    lassign $threshold_bias vt_vds vt_vgs
    set instances {}
    set saves {}
    set vectors {}
    set curves {}
    set thresholds {}
    foreach device $devices {
        foreach length $lengths {
            set curve [curve $device $length]
            lappend curves $curve
            lappend instances "x$curve [terminals $device] 0 0 $device w=$width l=$length"
            lappend saves "save [internal $curve $device id] [internal $curve $device gm]"
            foreach quantity {id gm} {
                lappend vectors "let ${quantity}_$curve = [internal $curve $device $quantity]"
            }
            lappend thresholds "let vth_$curve = [internal $curve $device vth]" "print vth_$curve"
        }
    }
    return [::antler::spice::fill $template [dict create models $models vds $vds temp $celsius \
        instances [join $instances \n] saves [join $saves \n] start $start stop $stop step $step \
        vectors [join $vectors \n] curves $curves vt_vds $vt_vds vt_vgs $vt_vgs thresholds [join $thresholds \n]]]
}

proc ::antler::mos::sweep_names {devices lengths count} {
    set curves {}
    foreach device $devices {
        foreach length $lengths {
            lappend curves [curve $device $length]
        }
    }
    set names {points}
    for {set i 0} {$i < $count} {incr i} {
        lappend names vgs_$i
        foreach curve $curves {
            lappend names id_${curve}_$i gm_${curve}_$i
        }
    }
    foreach curve $curves {
        lappend names vth_$curve
    }
    return $names
}

# rows {id_per_square gm_over_id vgs} of each device and length, from the sweep's figures. the rows
# cover the window of current per square, with one point past each end, or run to the end of the
# sweep where a device stops short of the window's top, which must then be past the reach
proc ::antler::mos::gmid_table {figures devices lengths width gates window reach celsius} {
    lassign $window low high
    set count [llength $gates]
    set points [figure $figures points "mos sweep"]
    if {round($points) != $count} {
        error "mos sweep has $points points, not $count"
    }
    set limit [gmid_limit $celsius]
    set table {}
    foreach device $devices {
        set sign [expr {[polarity $device] eq "n" ? 1.0 : -1.0}]
        foreach length $lengths {
            set curve [curve $device $length]
            set what "mos sweep of $device at l $length"
            set squares [expr {double($width) / $length}]
            set ids {}
            set currents {}
            set start -1
            set stop [expr {$count - 1}]
            for {set i 0} {$i < $count} {incr i} {
                set vgs [figure $figures vgs_$i "mos sweep"]
                if {abs($vgs - [lindex $gates $i]) > 1e-9} {
                    error "mos sweep point $i is at $vgs V, not [lindex $gates $i] V"
                }
                set id [figure $figures id_${curve}_$i $what]
                figure $figures gm_${curve}_$i $what
                set current [expr {$id / $squares}]
                lappend ids $id
                lappend currents $current
                if {$current < $low} {
                    set start $i
                } elseif {$current > $high && $stop == $count - 1} {
                    set stop $i
                }
            }
            if {$start < 0} {
                error "$what: the sweep starts above [format %.3g $low] A per square"
            }
            if {[lindex $currents $stop] < $reach} {
                error "$what: the sweep stops below [format %.3g $reach] A per square"
            }
            if {$start >= $stop} {
                error "$what: the current falls back under [format %.3g $low] A per square"
            }
            set rows {}
            set previous 0.0
            for {set i $start} {$i <= $stop} {incr i} {
                set vgs [lindex $gates $i]
                set id [lindex $ids $i]
                set current [lindex $currents $i]
                set gm [dict get $figures gm_${curve}_$i]
                if {$id <= 0 || $gm <= 0} {
                    error "$what: ID $id A and gm $gm S at $vgs V are not both positive"
                }
                set ratio [expr {$gm / $id}]
                if {$ratio > $limit} {
                    error [format "%s: gm/ID at %s V is %.4g /V, over q/kT, %.4g /V" $what $vgs $ratio $limit]
                }
                if {$current <= $previous} {
                    error "$what: the current does not rise at $vgs V"
                }
                set previous $current
                lappend rows [list [format %.6g $current] [format %.6g $ratio] [format %.6g [expr {$sign * $vgs}]]]
            }
            dict set table $device $length $rows
        }
    }
    return $table
}

# vth of each device and length, signed as the device sees it. ngspice prints the pfet's as a magnitude
proc ::antler::mos::thresholds {figures devices lengths} {
    set table {}
    foreach device $devices {
        foreach length $lengths {
            set name vth_[curve $device $length]
            set vth [figure $figures $name "mos threshold"]
            if {$vth <= 0 || $vth > 1.5} {
                error "mos threshold of $device at l $length is $vth V"
            }
            dict set table $device $length [expr {[polarity $device] eq "n" ? $vth : -$vth}]
        }
    }
    return $table
}

# matched pairs

proc ::antler::mos::pair_size {area ratio} {
    foreach value [list $area $ratio] {
        if {![::antler::finite $value] || $value <= 0} {
            error "mos pair of area '$area' and W/L '$ratio' is not two positive numbers"
        }
    }
    return [list [format %.4g [expr {sqrt($area * $ratio)}]] [format %.4g [expr {sqrt($area / $ratio)}]]]
}

proc ::antler::mos::pair_instance {device index pair side} {
    return [short $device]_area${index}_${pair}_$side
}

proc ::antler::mos::pairs_deck {template models devices areas ratio count vgs vds celsius} {
    set instances {}
    set prints {}
    foreach device $devices {
        set index 0
        foreach area $areas {
            lassign [pair_size $area $ratio] width length
            for {set pair 1} {$pair <= $count} {incr pair} {
                foreach side {a b} {
                    set instance [pair_instance $device $index $pair $side]
                    lappend instances "x$instance [terminals $device] 0 0 $device w=$width l=$length"
                    foreach quantity {vth id gm} {
                        lappend prints "let ${quantity}_$instance = [internal $instance $device $quantity]" \
                            "print ${quantity}_$instance" "unlet ${quantity}_$instance"
                    }
                }
            }
            incr index
        }
    }
    return [::antler::spice::fill $template [dict create models $models vgs $vgs vds $vds temp $celsius \
        instances [join $instances \n] prints [join $prints \n]]]
}

proc ::antler::mos::pair_names {devices areas count} {
    set names {}
    foreach device $devices {
        for {set index 0} {$index < [llength $areas]} {incr index} {
            for {set pair 1} {$pair <= $count} {incr pair} {
                foreach side {a b} {
                    foreach quantity {vth id gm} {
                        lappend names ${quantity}_[pair_instance $device $index $pair $side]
                    }
                }
            }
        }
    }
    return $names
}

# {dvt dbeta} of each pair, by device and area. dvt is |VT| of side a less side b, and dbeta the
# difference of the currents over their mean once the threshold's part, gm/ID dvt, is taken out
proc ::antler::mos::pair_samples {figures devices areas count celsius} {
    set limit [gmid_limit $celsius]
    set samples {}
    foreach device $devices {
        set index 0
        foreach area $areas {
            set rows {}
            for {set pair 1} {$pair <= $count} {incr pair} {
                foreach side {a b} {
                    set instance [pair_instance $device $index $pair $side]
                    set what "mos pair $instance"
                    foreach quantity {vth id gm} {
                        set $quantity$side [figure $figures ${quantity}_$instance $what]
                    }
                    if {[set vth$side] <= 0 || [set vth$side] > 1.5} {
                        error "$what: vth is [set vth$side] V"
                    }
                    if {[set id$side] <= 0 || [set gm$side] <= 0} {
                        error "$what: ID [set id$side] A and gm [set gm$side] S are not both positive"
                    }
                    if {[set gm$side] / [set id$side] > $limit} {
                        error "$what: gm/ID is over q/kT"
                    }
                }
                set mean [expr {($ida + $idb) / 2.0}]
                set dvt [expr {$vtha - $vthb}]
                set dbeta [expr {($ida - $idb) / $mean + ($gma + $gmb) / (2.0 * $mean) * $dvt}]
                lappend rows [list $dvt $dbeta]
            }
            dict set samples $device $area $rows
            incr index
        }
    }
    return $samples
}

proc ::antler::mos::correlation {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "correlation: [llength $xs] and [llength $ys] values cannot be correlated"
    }
    set mx [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
    set my [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set syy [expr {$syy + ($y - $my) ** 2}]
    }
    # a set that does not vary shows no correlation
    if {$sxx == 0 || $syy == 0} {
        return 0.0
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

# sigma = A / sqrt(W L), by least squares of sigma sqrt(W L) against A. that weighs each sigma by its
# relative error, which is the same at every area for the same number of pairs. the residual is the
# largest distance of one area's sigma sqrt(W L) from A
proc ::antler::mos::fit_pelgrom {areas sigmas} {
    if {[llength $areas] < 2 || [llength $areas] != [llength $sigmas]} {
        error "pelgrom fit: [llength $areas] areas and [llength $sigmas] sigmas cannot be fitted"
    }
    set products {}
    foreach area $areas sigma $sigmas {
        if {![::antler::finite $area] || $area <= 0} {
            error "pelgrom fit: area '$area' is not a positive number"
        }
        if {![::antler::finite $sigma] || $sigma < 0} {
            error "pelgrom fit: sigma '$sigma' is not a number of zero or more"
        }
        lappend products [expr {$sigma * sqrt($area)}]
    }
    set coefficient [expr {[::tcl::mathop::+ {*}$products] / double([llength $products])}]
    set residual 0.0
    foreach product $products {
        set residual [expr {max($residual, abs($product - $coefficient))}]
    }
    return [dict create coefficient $coefficient residual $residual]
}

# the residual against its limit, as a share of the coefficient or in the coefficient's own unit.
# the absolute form serves a coefficient that may be near zero
proc ::antler::mos::check_pelgrom {fit limit kind what} {
    foreach key {coefficient residual} {
        if {![dict exists $fit $key] || ![::antler::finite [dict get $fit $key]]} {
            error "pelgrom fit of $what has no $key"
        }
    }
    dict with fit {}
    if {$kind eq "relative"} {
        if {$coefficient <= 0} {
            error "pelgrom fit of $what: the coefficient $coefficient is not positive"
        }
        set off [expr {$residual / $coefficient}]
    } elseif {$kind eq "absolute"} {
        set off $residual
    } else {
        error "pelgrom fit of $what: kind '$kind' is not relative or absolute"
    }
    if {$off > $limit} {
        error [format "pelgrom fit of %s: one area is %.4g off the fit, over %.4g" $what $off $limit]
    }
    return $off
}

# the Pelgrom entry of each device, from its pair samples
proc ::antler::mos::pelgrom {samples areas ratio vt_limit beta_limit} {
    set result {}
    dict for {device rows} $samples {
        set sizes {}
        set used {}
        set sigmas {}
        set vt_sigmas {}
        set beta_sigmas {}
        set xs {}
        set ys {}
        foreach area $areas {
            if {![dict exists $rows $area]} {
                error "pelgrom of $device: no pairs of area $area"
            }
            set size [pair_size $area $ratio]
            lappend sizes $size
            set drawn [expr {[lindex $size 0] * [lindex $size 1]}]
            lappend used $drawn
            set dvts {}
            set dbetas {}
            foreach row [dict get $rows $area] {
                lassign $row dvt dbeta
                lappend dvts $dvt
                lappend dbetas $dbeta
                lappend xs [expr {$dvt * sqrt($drawn)}]
                lappend ys [expr {$dbeta * sqrt($drawn)}]
            }
            set vt [::antler::sigma $dvts]
            set beta [::antler::sigma $dbetas]
            lappend vt_sigmas $vt
            lappend beta_sigmas $beta
            lappend sigmas [list [format %.6g $vt] [format %.6g $beta]]
        }
        set vt_fit [fit_pelgrom $used $vt_sigmas]
        check_pelgrom $vt_fit $vt_limit relative "delta VT of $device"
        set beta_fit [fit_pelgrom $used $beta_sigmas]
        check_pelgrom $beta_fit $beta_limit absolute "delta beta of $device"
        dict set result $device [dict create \
            avt [format %.6g [dict get $vt_fit coefficient]] \
            abeta [format %.6g [dict get $beta_fit coefficient]] \
            areas $used sizes $sizes sigmas $sigmas pairs [llength [dict get $rows [lindex $areas 0]]] \
            rho [format %.4f [correlation $xs $ys]] \
            avt_residual [format %.4g [dict get $vt_fit residual]] \
            abeta_residual [format %.4g [dict get $beta_fit residual]]]
    }
    return $result
}

# runs

# the gate sweep at one corner: {gmid TABLE vt TABLE}
proc ::antler::mos::sweep {root design corner models folder} {
    dict with design {}
    set celsius [dict get $corner temp]
    set gates [::antler::char::sweep_points {*}$mos_vgs_sweep]
    set deck [sweep_deck [::antler::char::read_text [file join $root char mos.sp]] $models $mos_devices \
        $mos_lengths $mos_width $mos_vds $mos_vgs_sweep [list $mos_vt_vds $mos_vt_vgs] $celsius]
    set figures [::antler::spice::run $folder $deck [sweep_names $mos_devices $mos_lengths [llength $gates]]]
    return [dict create \
        gmid [gmid_table $figures $mos_devices $mos_lengths $mos_width $gates $mos_current_window \
            $mos_current_reach $celsius] \
        vt [thresholds $figures $mos_devices $mos_lengths]]
}

# the pairs at one corner with the kit's mismatch section, and the Pelgrom entry of each device
proc ::antler::mos::mismatch {root design corner folder} {
    dict with design {}
    set celsius [dict get $corner temp]
    set models [::antler::spice::corner_models $kit $mismatch_section nom nom]
    set deck [pairs_deck [::antler::char::read_text [file join $root char mos_pairs.sp]] $models $mos_devices \
        $mos_pair_areas $mos_pair_ratio $mos_pairs $mos_pair_vgs $mos_vds $celsius]
    set figures [::antler::spice::run $folder $deck [pair_names $mos_devices $mos_pair_areas $mos_pairs]]
    set samples [pair_samples $figures $mos_devices $mos_pair_areas $mos_pairs $celsius]
    return [pelgrom $samples $mos_pair_areas $mos_pair_ratio $mos_avt_residual_max $mos_abeta_residual_max]
}

# the card's matching constants

proc ::antler::mos::card_path {kit} {
    return [file join [file dirname [::antler::spice::models $kit]] continuous models_global.spice]
}

# sw_mm_vth0 of a device, the sigma of one device's VT times sqrt(W L) with W and L in um
proc ::antler::mos::card_mismatch {path device} {
    short $device
    set text [::antler::char::read_text $path]
    set pattern "^\\+?\\s*sw_mm_vth0_$device\\s*=\\s*(\\S+)"
    set found [regexp -all -line -inline -- $pattern $text]
    if {[llength $found] == 0} {
        error "card $path sets no sw_mm_vth0_$device"
    }
    if {[llength $found] > 2} {
        error "card $path sets sw_mm_vth0_$device more than once"
    }
    set value [lindex $found 1]
    if {![::antler::finite $value] || $value <= 0} {
        error "card $path: sw_mm_vth0_$device is '$value'"
    }
    return $value
}

# loading and lookup

# the MOS files of every corner named, and the mismatch file of the mismatch corner, with each key checked
proc ::antler::char::load_mos {folder names {mismatch_corner tt}} {
    set data {}
    foreach name $names {
        set path [file join $folder $name mos.tcl]
        if {![file exists $path]} {
            error "characterisation file $path is missing; run 'make characterise'"
        }
        set values [::antler::design::load $path {corner lengths gmid vt}]
        if {[dict get $values corner name] ne $name} {
            error "characterisation file $path is of corner '[dict get $values corner name]'"
        }
        check_mos $values $path
        dict set data $name mos $values
        if {$name ne $mismatch_corner} {
            continue
        }
        set path [file join $folder $name mismatch.tcl]
        if {![file exists $path]} {
            error "characterisation file $path is missing; run 'make characterise'"
        }
        set values [::antler::design::load $path {corner pelgrom}]
        if {[dict get $values corner name] ne $name} {
            error "characterisation file $path is of corner '[dict get $values corner name]'"
        }
        dict for {device entry} [dict get $values pelgrom] {
            foreach key {avt abeta areas sigmas} {
                if {![dict exists $entry $key]} {
                    error "characterisation file $path: $device has no $key"
                }
            }
            foreach key {avt abeta} {
                if {![::antler::finite [dict get $entry $key]]} {
                    error "characterisation file $path: $key of $device is '[dict get $entry $key]'"
                }
            }
            if {[llength [dict get $entry areas]] != [llength [dict get $entry sigmas]]} {
                error "characterisation file $path: $device has [llength [dict get $entry areas]] areas and [llength [dict get $entry sigmas]] sigmas"
            }
        }
        dict set data $name mismatch $values
    }
    return $data
}

proc ::antler::char::check_mos {values path} {
    set lengths [dict get $values lengths]
    if {[llength $lengths] == 0} {
        error "characterisation file $path has no lengths"
    }
    dict for {device table} [dict get $values gmid] {
        foreach length $lengths {
            if {![dict exists $table $length] || [llength [dict get $table $length]] < 2} {
                error "characterisation file $path: $device has no gm/ID rows at l $length"
            }
            set previous 0.0
            foreach row [dict get $table $length] {
                if {[llength $row] != 3 || ![::antler::finite [lindex $row 0]] \
                        || ![::antler::finite [lindex $row 1]] || ![::antler::finite [lindex $row 2]]} {
                    error "characterisation file $path: $device at l $length has row '$row'"
                }
                if {[lindex $row 0] <= $previous} {
                    error "characterisation file $path: $device at l $length does not rise in current at '$row'"
                }
                set previous [lindex $row 0]
            }
            if {![dict exists $values vt $device $length] || ![::antler::finite [dict get $values vt $device $length]]} {
                error "characterisation file $path: $device has no vt at l $length"
            }
        }
    }
}

# a column of the gm/ID rows at a current per square, log-linear in current between rows
proc ::antler::char::gmid_lookup {mos device length current column} {
    if {![dict exists $mos gmid $device]} {
        error "gm/ID: no rows of $device"
    }
    set rows ""
    dict for {key table} [dict get $mos gmid $device] {
        if {[::antler::finite $length] && abs($key - $length) <= 1e-9 * abs($key)} {
            set rows $table
        }
    }
    if {$rows eq ""} {
        error "gm/ID: no rows of $device at l $length"
    }
    if {![::antler::finite $current] || $current <= 0} {
        error "gm/ID: current '$current' is not a positive number"
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$current < $first || $current > $last} {
        error "gm/ID: $current A per square is outside the rows of $device at l $length, $first to $last A"
    }
    for {set i 0} {$i < [llength $rows] - 1} {incr i} {
        set low [lindex $rows $i]
        set high [lindex $rows $i+1]
        if {$current <= [lindex $high 0]} {
            set share [expr {log($current / [lindex $low 0]) / log([lindex $high 0] / [lindex $low 0])}]
            return [expr {[lindex $low $column] + $share * ([lindex $high $column] - [lindex $low $column])}]
        }
    }
    return [lindex $rows end $column]
}

proc ::antler::char::gm_over_id {mos device length current} {
    return [gmid_lookup $mos $device $length $current 1]
}

proc ::antler::char::gate_voltage {mos device length current} {
    return [gmid_lookup $mos $device $length $current 2]
}
