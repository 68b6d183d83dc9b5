package require math::linearalgebra

namespace eval ::antler::char {
    variable k_over_q 8.617333262e-5
    variable kelvin 273.15

    # reference temperature of the fits, 27 C
    variable t0 300.15

    # current levels of the PNP sweep, as multiples of the design current, a quarter octave apart.
    # the core's branch currents lie between them at every corner and temperature, and three levels
    # left the fit up to 10 uV off ngspice between them
    variable levels {a 0.5 b 0.5946 c 0.7071 d 0.8409 e 1 f 1.1892 g 1.4142 h 1.6818 i 2}
    variable units {1 8}

    # terms of the PNP fit, in the order of pnp_basis
    variable pnp_terms {vg0 veb0 xti n n1 q q1 n2 k2 k3 c}
}

proc ::antler::char::width_tag {width} {
    return w[string map {. p} $width]
}

proc ::antler::char::sweep_points {start stop step} {
    foreach value [list $start $stop $step] {
        if {![string is double -strict $value]} {
            error "temperature sweep '$start $stop $step' is not three numbers"
        }
    }
    if {$step <= 0 || $stop < $start} {
        error "temperature sweep '$start $stop $step' does not rise"
    }
    set count [expr {double($stop - $start) / $step}]
    if {abs($count - round($count)) > 1e-9} {
        error "temperature sweep '$start $stop $step' does not end on a step"
    }
    set temps {}
    for {set i 0} {$i <= round($count)} {incr i} {
        lappend temps [expr {$start + $i * $step}]
    }
    return $temps
}

# PNP deck

proc ::antler::char::pnp_deck {template models device current sweep} {
    variable levels
    variable units
    lassign $sweep start stop step
    set instances {}
    set nodes {}
    foreach unit $units {
        dict for {level scale} $levels {
            set node e$unit$level
            lappend nodes $node
            lappend instances "i$node 0 $node dc {[format %.4f $scale]*idesign}"
            for {set copy 1} {$copy <= $unit} {incr copy} {
                lappend instances "xq${node}_$copy 0 0 $node $device"
            }
        }
    }
    return [::antler::spice::fill $template [dict create models $models current $current \
        tstart $start tstop $stop tstep $step instances [join $instances \n] nodes $nodes]]
}

proc ::antler::char::pnp_names {count} {
    variable levels
    variable units
    set names {points}
    for {set i 0} {$i < $count} {incr i} {
        lappend names temp_$i
        foreach unit $units {
            foreach level [dict keys $levels] {
                lappend names veb_e$unit${level}_$i
            }
        }
    }
    return $names
}

# samples {celsius current veb} of each unit count, from the deck's figures
proc ::antler::char::pnp_samples {figures temps current} {
    variable levels
    variable units
    set count [llength $temps]
    if {round([dict get $figures points]) != $count} {
        error "pnp sweep has [dict get $figures points] points, not $count"
    }
    set samples {}
    foreach unit $units {
        set rows {}
        for {set i 0} {$i < $count} {incr i} {
            set printed [dict get $figures temp_$i]
            if {abs($printed - [lindex $temps $i]) > 1e-6} {
                error "pnp sweep point $i is at $printed C, not [lindex $temps $i] C"
            }
            dict for {level scale} $levels {
                set veb [dict get $figures veb_e$unit${level}_$i]
                if {![string is double -strict $veb]} {
                    error "pnp sweep: VEB of $unit unit(s) at $printed C is garbled: '$veb'"
                }
                if {$veb <= 0 || $veb > 1.5} {
                    error "pnp sweep: VEB of $unit unit(s) at $printed C is $veb V"
                }
                lappend rows [list $printed [expr {$scale * $current}] $veb]
            }
        }
        dict set samples $unit $rows
    }
    return $samples
}

# VEB(T, I) = VG0 (1 - T/T0) + VEB0 T/T0 - XTI VT ln(T/T0) + VT (N x + N1 x d + Q x^2)
#   + VT (Q1 x^2 d + N2 x d^2 + C x^3) + K2 d^2 + K3 d^3, with x = ln(I/I0) and d = (T - T0)/T0.
# VG0, XTI and IS = I0 exp(-VEB0 / (N VT0)) are the textbook terms. The others take up the rest of the
# card's dependence on current and temperature, which the first six left up to 10 uV off ngspice
# between three sampled currents, ten times that at vref.
proc ::antler::char::pnp_basis {celsius current i0} {
    variable k_over_q
    variable kelvin
    variable t0
    set kelvins [expr {$celsius + $kelvin}]
    set vt [expr {$k_over_q * $kelvins}]
    set x [expr {log($current / $i0)}]
    set d [expr {($kelvins - $t0) / $t0}]
    return [list [expr {1.0 - $kelvins / $t0}] [expr {$kelvins / $t0}] \
        [expr {-$vt * log($kelvins / $t0)}] [expr {$vt * $x}] \
        [expr {$vt * $x * $d}] [expr {$vt * $x * $x}] \
        [expr {$vt * $x * $x * $d}] [expr {$vt * $x * $d * $d}] \
        [expr {$d * $d}] [expr {$d * $d * $d}] [expr {$vt * $x * $x * $x}]]
}

proc ::antler::char::fit_pnp {samples i0} {
    variable k_over_q
    variable t0
    variable pnp_terms
    if {[llength $samples] < 2 * [llength $pnp_terms]} {
        error "pnp fit: [llength $samples] samples are too few"
    }
    set matrix {}
    set values {}
    set currents {}
    set temperatures {}
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "pnp fit: sample '$sample' is not {celsius current veb}"
        }
        lassign $sample celsius current veb
        foreach value $sample {
            if {![string is double -strict $value]} {
                error "pnp fit: sample '$sample' is not numeric"
            }
        }
        lappend matrix [pnp_basis $celsius $current $i0]
        lappend values $veb
        set known 0
        foreach other $currents {
            if {abs($current - $other) <= 1e-9 * abs($other)} {
                set known 1
            }
        }
        if {!$known} {
            lappend currents $current
        }
        dict set temperatures [expr {double($celsius)}] 1
    }
    if {[llength $currents] < 4} {
        error "pnp fit: the samples hold [llength $currents] currents, and four are needed"
    }
    # five terms depend on temperature alone
    if {[dict size $temperatures] < 5} {
        error "pnp fit: the samples hold [dict size $temperatures] temperatures, and five are needed"
    }
    set solution [::math::linearalgebra::leastSquaresSVD $matrix $values]
    set residual 0.0
    foreach row $matrix value $values {
        set fitted [::math::linearalgebra::dotproduct $row $solution]
        set residual [expr {max($residual, abs($fitted - $value))}]
    }
    set fit [dict create i0 $i0]
    foreach term $pnp_terms value $solution {
        dict set fit $term $value
    }
    dict set fit is [expr {$i0 * exp(-[dict get $fit veb0] / ([dict get $fit n] * $k_over_q * $t0))}]
    dict set fit residual $residual
    return $fit
}

# the largest residual of a PNP fit of some units at a corner, held to its limit
proc ::antler::char::check_residual {fit limit unit name} {
    if {![dict exists $fit residual]} {
        error "pnp fit of $unit unit(s) at $name has no residual"
    }
    set residual [dict get $fit residual]
    if {![::antler::finite $residual] || ![::antler::finite $limit]} {
        error "pnp fit of $unit unit(s) at $name: residual '$residual' against '$limit' is not two numbers"
    }
    if {$residual > $limit} {
        error [format "pnp fit of %s unit(s) at %s is %.2f uV off a sample, over %.2f uV" \
            $unit $name [expr {$residual * 1e6}] [expr {$limit * 1e6}]]
    }
    return $residual
}

proc ::antler::char::veb {fit celsius current} {
    variable pnp_terms
    if {$current <= 0} {
        error "veb: current $current is not positive"
    }
    set row [pnp_basis $celsius $current [dict get $fit i0]]
    set coefficients {}
    foreach term $pnp_terms {
        if {![dict exists $fit $term]} {
            error "veb: the fit has no term $term"
        }
        lappend coefficients [dict get $fit $term]
    }
    return [::math::linearalgebra::dotproduct $row $coefficients]
}

# resistor deck

proc ::antler::char::res_deck {template models device current level widths lengths temps levels level_length} {
    set instances {}
    set tags {}
    foreach width $widths {
        set tag [width_tag $width]
        lappend tags $tag
        lappend instances "i$tag 0 top_$tag dc {idesign}" \
            "x$tag top_$tag foot_$tag 0 $device w=$width l={len}" \
            "v$tag foot_$tag 0 {level}"
    }
    return [::antler::spice::fill $template [dict create models $models current $current level $level \
        instances [join $instances \n] lengths $lengths temps $temps widths $tags levels $levels \
        level_length $level_length]]
}

proc ::antler::char::res_names {widths lengths temps levels} {
    set names {}
    for {set l 0} {$l < [llength $lengths]} {incr l} {
        for {set t 0} {$t < [llength $temps]} {incr t} {
            foreach width $widths {
                lappend names r_[width_tag $width]_${l}_$t
            }
        }
    }
    for {set v 0} {$v < [llength $levels]} {incr v} {
        foreach width $widths {
            lappend names r_[width_tag $width]_v$v
        }
    }
    return $names
}

# the body's change with the foot's level, per volt of the body at the characterisation's level:
# R(V) = R(level) + s l k (V - level) at 27 C, a straight line through every level
proc ::antler::char::res_voltage {figures fits widths levels level_length limit} {
    if {[llength $levels] < 3} {
        error "resistor levels: [llength $levels] levels are too few, and three are needed"
    }
    foreach width $widths {
        set matrix {}
        set values {}
        set v 0
        foreach volts $levels {
            set name r_[width_tag $width]_v$v
            if {![dict exists $figures $name]} {
                error "resistor levels: w $width has no figure $name"
            }
            set ohm [dict get $figures $name]
            if {![string is double -strict $ohm] || $ohm <= 0} {
                error "resistor levels: w $width at $volts V gives '$ohm' ohm"
            }
            lappend matrix [list 1.0 $volts]
            lappend values $ohm
            incr v
        }
        lassign [::math::linearalgebra::leastSquaresSVD $matrix $values] offset slope
        foreach row $matrix value $values {
            set error [expr {abs($offset + $slope * [lindex $row 1] - $value) / $value}]
            if {$error > $limit} {
                error [format "resistor levels: width %s at %s V is %.2g off a straight line in level" \
                    $width [lindex $row 1] $error]
            }
        }
        set body [expr {[lindex [dict get $fits $width slope] 0] * $level_length}]
        dict set fits $width voltage [expr {$slope / $body}]
    }
    return $fits
}

# resistance of each width, length and temperature: {width {length {celsius ohm ...} ...} ...}
proc ::antler::char::res_table {figures widths lengths temps} {
    set table {}
    foreach width $widths {
        set l 0
        foreach length $lengths {
            set t 0
            foreach celsius $temps {
                set ohm [dict get $figures r_[width_tag $width]_${l}_$t]
                if {![string is double -strict $ohm]} {
                    error "resistor sweep: w $width l $length at $celsius C is garbled: '$ohm'"
                }
                if {$ohm <= 0} {
                    error "resistor sweep: w $width l $length at $celsius C gives $ohm ohm"
                }
                dict set table $width $length $celsius $ohm
                incr t
            }
            incr l
        }
    }
    return $table
}

# R(l) = slope l + intercept at each temperature, and each part as p27 (1 + a dT + b dT^2), dT = T - 27.
# the body carries no temperature coefficient in ngspice 45, so the slope's a and b come out near zero.
# the check temperature is left out of the quadratic and must agree with it.
proc ::antler::char::fit_res {table temps check limit} {
    set fits {}
    dict for {width lengths} $table {
        if {[dict size $lengths] < 4} {
            error "resistor fit: width $width has [dict size $lengths] lengths, and four are needed"
        }
        set parts {}
        set residual 0.0
        foreach celsius [concat $temps [list $check]] {
            set matrix {}
            set values {}
            dict for {length row} $lengths {
                if {![dict exists $row $celsius]} {
                    error "resistor fit: width $width length $length has no value at $celsius C"
                }
                lappend matrix [list $length 1.0]
                lappend values [dict get $row $celsius]
            }
            lassign [::math::linearalgebra::leastSquaresSVD $matrix $values] slope intercept
            foreach row $matrix value $values {
                set error [expr {abs($slope * [lindex $row 0] + $intercept - $value) / $value}]
                set residual [expr {max($residual, $error)}]
                if {$error > $limit} {
                    error [format "resistor fit: width %s at %s C is %.2g off a straight line in length" \
                        $width $celsius $error]
                }
            }
            dict set parts $celsius [list $slope $intercept]
        }
        set fit [dict create]
        foreach part {slope intercept} index {0 1} {
            set points {}
            foreach celsius $temps {
                lappend points [list $celsius [lindex [dict get $parts $celsius] $index]]
            }
            dict set fit $part [quadratic $points 27.0]
        }
        foreach length [dict keys $lengths] {
            set fitted [resistance $fit $length $check]
            set measured [dict get $lengths $length $check]
            if {abs($fitted - $measured) / $measured > $limit} {
                error [format "resistor fit: width %s length %s at %s C is %.6g ohm, and the fit gives %.6g" \
                    $width $length $check $measured $fitted]
            }
        }
        dict set fit residual $residual
        dict set fits $width $fit
    }
    return $fits
}

# {p27 a b} of p(T) = p27 (1 + a dT + b dT^2) through three or more points, least squares
proc ::antler::char::quadratic {points reference} {
    if {[llength $points] < 3} {
        error "quadratic: [llength $points] points are too few"
    }
    set matrix {}
    set values {}
    foreach point $points {
        lassign $point celsius value
        set delta [expr {$celsius - $reference}]
        lappend matrix [list 1.0 $delta [expr {$delta * $delta}]]
        lappend values $value
    }
    lassign [::math::linearalgebra::leastSquaresSVD $matrix $values] c0 c1 c2
    if {$c0 == 0} {
        error "quadratic: the value at $reference C is zero"
    }
    return [list $c0 [expr {$c1 / $c0}] [expr {$c2 / $c0}]]
}

proc ::antler::char::at_temperature {part celsius} {
    lassign $part p27 a b
    set delta [expr {$celsius - 27.0}]
    return [expr {$p27 * (1.0 + $a * $delta + $b * $delta * $delta)}]
}

# resistance as ngspice evaluates it
proc ::antler::char::resistance {fit length celsius} {
    return [expr {[at_temperature [dict get $fit slope] $celsius] * $length \
        + [at_temperature [dict get $fit intercept] $celsius]}]
}

# every sweep at one corner, into FOLDER/pnp.tcl, res.tcl and mos.tcl, and the MOS pairs into
# FOLDER/mismatch.tcl at the mismatch corner
proc ::antler::char::characterise {root design corner folder} {
    dict with design {}
    set models [::antler::spice::corner_models $kit [dict get $corner process] \
        [dict get $corner res] [dict get $corner cap]]
    set name [dict get $corner name]
    set runs [file join $root build run char_$name]
    set stamp "generated by antler characterise at corner $name; do not edit"

    set temps [sweep_points {*}$char_temps]
    set deck [pnp_deck [read_text [file join $root char pnp.sp]] $models $pnp_device $char_current $char_temps]
    set figures [::antler::spice::run [file join $runs pnp] $deck [pnp_names [llength $temps]]]
    set samples [pnp_samples $figures $temps $char_current]
    set fits {}
    dict for {unit rows} $samples {
        set fit [fit_pnp $rows $char_current]
        check_residual $fit $pnp_fit_residual_max $unit $name
        dict set fits $unit $fit
    }
    ::antler::design::write [file join $folder pnp.tcl] "$stamp (char/pnp.sp)" \
        [dict create corner $corner current $char_current samples $samples fit $fits]

    set all [concat $res_temps [list $res_check_temp]]
    set deck [res_deck [read_text [file join $root char res.sp]] $models $res_device $char_current \
        $res_level $res_widths $res_lengths $all $res_levels $res_level_length]
    set figures [::antler::spice::run [file join $runs res] $deck \
        [res_names $res_widths $res_lengths $all $res_levels]]
    set table [res_table $figures $res_widths $res_lengths $all]
    set fits [fit_res $table $res_temps $res_check_temp $res_fit_residual_max]
    set fits [res_voltage $figures $fits $res_widths $res_levels $res_level_length $res_fit_residual_max]
    ::antler::design::write [file join $folder res.tcl] "$stamp (char/res.sp)" \
        [dict create corner $corner current $char_current level $res_level table $table fit $fits]

    set mos [::antler::mos::sweep $root $design $corner $models [file join $runs mos]]
    ::antler::design::write [file join $folder mos.tcl] "$stamp (char/mos.sp)" \
        [dict create corner $corner lengths $mos_lengths width $mos_width vds $mos_vds \
        gmid [dict get $mos gmid] vt [dict get $mos vt]]
    if {$name eq $mos_mismatch_corner} {
        set pelgrom [::antler::mos::mismatch $root $design $corner [file join $runs mos_pairs]]
        ::antler::design::write [file join $folder mismatch.tcl] "$stamp (char/mos_pairs.sp)" \
            [dict create corner $corner section $mismatch_section pairs $mos_pairs pelgrom $pelgrom]
    }
}

proc ::antler::char::read_text {path} {
    if {![file readable $path]} {
        error "deck $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the characterisation of every corner named, with each file's keys checked
proc ::antler::char::load {folder names} {
    set data {}
    foreach name $names {
        foreach part {pnp res} keys {{corner current samples fit} {corner current level table fit}} {
            set path [file join $folder $name $part.tcl]
            if {![file exists $path]} {
                error "characterisation file $path is missing; run 'make characterise'"
            }
            set values [::antler::design::load $path $keys]
            if {[dict get $values corner name] ne $name} {
                error "characterisation file $path is of corner '[dict get $values corner name]'"
            }
            dict set data $name $part $values
        }
        foreach unit {1 8} {
            if {![dict exists $data $name pnp fit $unit]} {
                error "characterisation file [file join $folder $name pnp.tcl] has no fit of $unit unit(s)"
            }
        }
    }
    return $data
}
