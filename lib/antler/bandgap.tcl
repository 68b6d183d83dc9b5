namespace eval ::antler::bandgap {
    # the temperature models of res_xhigh_po: 0 as ngspice 45 evaluates the kit, 1 with the card's body coefficient
    variable models {0 1}

    # bounds of every iteration
    variable current_iterations 60
    variable plan_iterations 8

    # passes of the core's node voltages through its resistors. the body moves about 5e-4 per volt,
    # so each pass takes the error down by more than a thousand
    variable voltage_passes 3
}

# box temperature coefficient in ppm/C: 1e6 (max - min) / (mean span)
proc ::antler::bandgap::box_tc {values span} {
    if {[llength $values] < 2} {
        error "box tc: [llength $values] values are too few"
    }
    if {![::antler::finite $span] || $span <= 0} {
        error "box tc: span '$span' is not a positive number"
    }
    set sum 0.0
    foreach value $values {
        if {![::antler::finite $value]} {
            error "box tc: value '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    if {$mean <= 0} {
        error "box tc: the mean $mean is not positive"
    }
    set low [::tcl::mathfunc::min {*}$values]
    set high [::tcl::mathfunc::max {*}$values]
    return [expr {1e6 * ($high - $low) / ($mean * $span)}]
}

# the worst of {name value} pairs, the greatest value against a max limit and the least against
# a min limit; the first named wins a tie
proc ::antler::bandgap::worst {pairs {sense max}} {
    if {$sense ni {min max}} {
        error "worst: sense '$sense' is not min or max"
    }
    if {[llength $pairs] == 0} {
        error "worst: nothing to compare"
    }
    set best ""
    foreach pair $pairs {
        lassign $pair name value
        if {![::antler::finite $value]} {
            error "worst: $name has no number but '$value'"
        }
        if {$best eq "" || ($sense eq "max" && $value > [lindex $best 1])
                || ($sense eq "min" && $value < [lindex $best 1])} {
            set best $pair
        }
    }
    return $best
}

# resistors

# body coefficient of the card at a sheet resistance
proc ::antler::bandgap::body_tc {design rsheet} {
    dict with design {}
    return [list [expr {$body_tc1_base + $body_tc1_per_ohm * $rsheet}] $body_tc2]
}

# one segment of a width at a corner, in a temperature model, with its foot at the characterisation's
# level or at the voltage given
proc ::antler::bandgap::segment {design res width length celsius model {foot ""}} {
    if {![dict exists $res fit $width]} {
        error "the characterisation has no res_xhigh_po of width $width"
    }
    set fit [dict get $res fit $width]
    set sheet [::antler::char::at_temperature [dict get $fit slope] $celsius]
    set heads [::antler::char::at_temperature [dict get $fit intercept] $celsius]
    if {$foot ne ""} {
        if {![::antler::finite $foot]} {
            error "segment: foot '$foot' is not a voltage"
        }
        if {![dict exists $fit voltage]} {
            error "the characterisation of width $width has no change with the foot's level"
        }
        set sheet [expr {$sheet * (1.0 + [dict get $fit voltage] * ($foot - [dict get $res level]))}]
    }
    set body [expr {$sheet * $length}]
    if {$model == 1} {
        set rsheet [expr {[lindex [dict get $fit slope] 0] * ($width - [dict get $design res_width_offset])}]
        lassign [body_tc $design $rsheet] tc1 tc2
        set delta [expr {$celsius - [dict get $design body_tnom]}]
        set effective [expr {$sheet * ($length - [dict get $design res_length_offset])}]
        set body [expr {$body + $effective * ($tc1 * $delta + $tc2 * $delta * $delta)}]
    } elseif {$model != 0} {
        error "resistor model '$model' is not 0 or 1"
    }
    return [expr {$body + $heads}]
}

# a resistor of segments {count length ...} in series, from its top down to its foot in the order given.
# with the two end voltages, each segment's foot sits where the drop along the chain puts it
proc ::antler::bandgap::resistor {design res width segments celsius model {top ""} {foot ""}} {
    set lengths [::antler::resarray::lengths $segments]
    if {$top eq "" || $foot eq ""} {
        set total 0.0
        foreach length $lengths {
            set total [expr {$total + [segment $design $res $width $length $celsius $model]}]
        }
        return $total
    }
    set values {}
    foreach length $lengths {
        lappend values [segment $design $res $width $length $celsius $model]
    }
    set whole [::tcl::mathop::+ {*}$values]
    set above 0.0
    set total 0.0
    foreach length $lengths value $values {
        set above [expr {$above + $value}]
        set here [expr {$top - ($top - $foot) * $above / $whole}]
        set total [expr {$total + [segment $design $res $width $length $celsius $model $here]}]
    }
    return $total
}

# core with an ideal amplifier

# branch currents {I1 I2} with va - vb = offset: VEB1(I1) + I1 series = VEB8(I2) + I2 R1 + offset,
# I1 = I2 - offset / R2b. R2a and R2b are the resistors above Q1 and above R1, and series is the
# wiring between the sensed va and Q1's emitter.
proc ::antler::bandgap::currents {pnp celsius r1 r2a r2b {offset 0.0} {series 0.0}} {
    variable current_iterations
    set one [dict get $pnp fit 1]
    set eight [dict get $pnp fit 8]
    set vt [expr {$::antler::char::k_over_q * ($celsius + $::antler::char::kelvin)}]
    set i2 [expr {$vt * log(8.0) / $r1}]
    for {set n 0} {$n < $current_iterations} {incr n} {
        set i1 [expr {($i2 * $r2b - $offset) / $r2a}]
        if {$i1 <= 0} {
            error "core at $celsius C: the offset $offset V leaves no current in Q1"
        }
        # Newton step on f(I2) = VEB1(I1) + I1 series - VEB8(I2) - I2 R1 - offset, with VT/I for each VEB slope
        set f [expr {[::antler::char::veb $one $celsius $i1] + $i1 * $series \
            - [::antler::char::veb $eight $celsius $i2] - $i2 * $r1 - $offset}]
        set slope [expr {($vt * [dict get $one n] / $i1 + $series) * $r2b / $r2a - $vt * [dict get $eight n] / $i2 - $r1}]
        set next [expr {$i2 - $f / $slope}]
        if {$next <= 0} {
            set next [expr {$i2 / 2.0}]
        }
        if {abs($next - $i2) <= 1e-13 * $i2} {
            set i2 $next
            return [list [expr {($i2 * $r2b - $offset) / $r2a}] $i2]
        }
        set i2 $next
    }
    error "core at $celsius C: the branch current did not settle in $current_iterations steps"
}

# vref of the core: va + I1 R2a
proc ::antler::bandgap::vref {pnp celsius r1 r2a r2b {offset 0.0}} {
    lassign [currents $pnp $celsius $r1 $r2a $r2b $offset] i1 i2
    return [expr {[::antler::char::veb [dict get $pnp fit 1] $celsius $i1] + $i1 * $r2a}]
}

# gain from amplifier offset to vref, linearised: (1 + R2/R1 + VT/dVEB) (1 + VT/(I R2)), with I R1 = dVEB.
# the form 1 + R2/R1 + (R2/R1) VT/(I R2) leaves out the second factor, about 5%.
proc ::antler::bandgap::offset_gain {ratio dveb vt} {
    foreach value [list $ratio $dveb $vt] {
        if {![::antler::finite $value] || $value <= 0} {
            error "offset gain: '$value' is not a positive number"
        }
    }
    return [expr {(1.0 + $ratio + $vt / $dveb) * (1.0 + $vt / ($ratio * $dveb))}]
}

# the amplifier's offset va - vb of a plan at a corner and temperature, from the plan's table
# {corner {celsius offset ...}}, linear between its temperatures. a plan without a table has none
proc ::antler::bandgap::plan_offset {plan corner celsius} {
    if {![dict exists $plan offsets]} {
        return 0.0
    }
    if {![dict exists $plan offsets $corner]} {
        error "core: the plan's offset table has no corner $corner"
    }
    set points [dict get $plan offsets $corner]
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "core: the offset table of $corner is not pairs of temperature and offset"
    }
    set last ""
    foreach {at value} $points {
        if {![::antler::finite $at] || ![::antler::finite $value]} {
            error "core: the offset table of $corner holds '$at $value'"
        }
        if {$last ne ""} {
            lassign $last before earlier
            if {$at <= $before} {
                error "core: the offset table of $corner does not rise in temperature at $at C"
            }
            if {$celsius >= $before && $celsius <= $at} {
                return [expr {$earlier + ($value - $earlier) * ($celsius - $before) / double($at - $before)}]
            }
        }
        set last [list $at $value]
    }
    error "core: $celsius C lies outside the offset table of $corner"
}

# the core of a plan at a corner, temperature and model, each resistor taken at its own node voltages:
# {i1 i2 vref va vb ve2 r1 r2a r2b}. the plan's wiring {one two} adds the emitter paths, one between
# the sensed va and Q1 and two in series with R1 between the sensed vb and Q2, and its offset table
# the amplifier's offset; an offset given here is added to the table's
proc ::antler::bandgap::core {design data corner plan celsius model {offset 0.0}} {
    variable voltage_passes
    set pnp [dict get $data $corner pnp]
    set res [dict get $data $corner res]
    set width [dict get $plan width]
    set one 0.0
    set two 0.0
    if {[dict exists $plan wiring]} {
        set one [dict get $plan wiring one]
        set two [dict get $plan wiring two]
    }
    set offset [expr {$offset + [plan_offset $plan $corner $celsius]}]
    set r1 [resistor $design $res $width [dict get $plan r1] $celsius $model]
    set r2a [resistor $design $res $width [dict get $plan r2] $celsius $model]
    set r2b $r2a
    for {set pass 0} {$pass <= $voltage_passes} {incr pass} {
        lassign [currents $pnp $celsius [expr {$r1 + $two}] $r2a $r2b $offset $one] i1 i2
        set va [expr {[::antler::char::veb [dict get $pnp fit 1] $celsius $i1] + $i1 * $one}]
        set ve2 [::antler::char::veb [dict get $pnp fit 8] $celsius $i2]
        set vb [expr {$va - $offset}]
        set vref [expr {$va + $i1 * $r2a}]
        if {$pass == $voltage_passes} {
            break
        }
        set r1 [resistor $design $res $width [dict get $plan r1] $celsius $model $vb $ve2]
        set r2a [resistor $design $res $width [dict get $plan r2] $celsius $model $vref $va]
        set r2b [resistor $design $res $width [dict get $plan r2] $celsius $model $vref $vb]
    }
    return [dict create i1 $i1 i2 $i2 vref $vref va $va vb $vb ve2 $ve2 r1 $r1 r2a $r2a r2b $r2b]
}

# curves of one plan over the sweep: {celsius vref current} at a corner and model
proc ::antler::bandgap::curve {design data corner plan model temps} {
    set points {}
    foreach celsius $temps {
        set core [core $design $data $corner $plan $celsius $model]
        lappend points [list $celsius [dict get $core vref] [dict get $core i1]]
    }
    return $points
}

# the parts of vref at a corner and model that the ratio search needs: {VEB1 dVEB rho} at each temperature,
# vref = VEB1 + G rho dVEB, where rho is R2b/R1 at that point over the plan's ratio at tt and 27 C
proc ::antler::bandgap::parts {design data corner plan model temps} {
    set reference [plan_ratio $design $data $plan]
    set rows {}
    foreach celsius $temps {
        set core [core $design $data $corner $plan $celsius $model]
        dict with core {}
        lappend rows [list $va [expr {$i2 * $r1}] [expr {$r2b / $r1 / $reference}]]
    }
    return $rows
}

proc ::antler::bandgap::parts_tc {rows ratio span} {
    set values {}
    foreach row $rows {
        lassign $row veb dveb rho
        lappend values [expr {$veb + $ratio * $rho * $dveb}]
    }
    return [box_tc $values $span]
}

# the larger box tc of every {corner model} rows at a ratio, and where it is. corrections, keyed
# like the table, add the extracted block's measured difference from the equations
proc ::antler::bandgap::minimax_tc {table ratio span {corrections {}}} {
    set pairs {}
    dict for {key rows} $table {
        set tc [parts_tc $rows $ratio $span]
        if {[dict exists $corrections $key]} {
            set tc [expr {$tc + [dict get $corrections $key]}]
        }
        lappend pairs [list $key $tc]
    }
    return [worst $pairs]
}

# the ratio whose worst box tc over the table is least: a scan, then a golden-section search
proc ::antler::bandgap::best_ratio {table span low high {corrections {}}} {
    set steps 60
    set best ""
    for {set i 0} {$i <= $steps} {incr i} {
        set ratio [expr {$low + ($high - $low) * $i / double($steps)}]
        set tc [lindex [minimax_tc $table $ratio $span $corrections] 1]
        if {$best eq "" || $tc < [lindex $best 1]} {
            set best [list $ratio $tc $i]
        }
    }
    set index [lindex $best 2]
    if {$index == 0 || $index == $steps} {
        error [format "ratio search: the least worst box tc lies at the edge of %.3f to %.3f" $low $high]
    }
    set step [expr {($high - $low) / double($steps)}]
    set a [expr {[lindex $best 0] - $step}]
    set b [expr {[lindex $best 0] + $step}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [lindex [minimax_tc $table $c $span $corrections] 1]
    set fd [lindex [minimax_tc $table $d $span $corrections] 1]
    for {set n 0} {$n < 60 && ($b - $a) > 1e-7} {incr n} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [lindex [minimax_tc $table $c $span $corrections] 1]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [lindex [minimax_tc $table $d $span $corrections] 1]
        }
    }
    set ratio [expr {($a + $b) / 2.0}]
    return [list $ratio [minimax_tc $table $ratio $span $corrections]]
}

# sizing

proc ::antler::bandgap::on_grid {length grid {direction nearest}} {
    if {![::antler::finite $length]} {
        error "on grid: length '$length' is not a number"
    }
    if {![::antler::finite $grid] || $grid <= 0} {
        error "on grid: grid '$grid' is not a positive number"
    }
    set steps [expr {$length / $grid}]
    switch -- $direction {
        up {set steps [expr {ceil($steps - 1e-9)}]}
        down {set steps [expr {floor($steps + 1e-9)}]}
        nearest {set steps [expr {round($steps)}]}
        default {error "on grid: direction '$direction' is not up, down or nearest"}
    }
    return [format %.4f [expr {$steps * $grid}]]
}

# R2/R1 of a plan in the core at tt and 27 C, as ngspice evaluates the kit
proc ::antler::bandgap::plan_ratio {design data plan} {
    set core [core $design $data tt $plan 27.0 0]
    return [expr {[dict get $core r2b] / [dict get $core r1]}]
}

# R2/R1 of a plan with every foot at the characterisation's level, as size_r2 counts segments
proc ::antler::bandgap::level_ratio {design data plan} {
    set res [dict get $data tt res]
    set width [dict get $plan width]
    return [expr {[resistor $design $res $width [dict get $plan r2] 27.0 0] \
        / [resistor $design $res $width [dict get $plan r1] 27.0 0]}]
}

# R1 of k equal segments, long enough that no model carries more than the budget's branch current
# at the budget corner
proc ::antler::bandgap::size_r1 {design data corners width} {
    dict with design {}
    set corner [::antler::limits::corner $corners $budget_corner]
    set name [dict get $corner name]
    set celsius [dict get $corner temp]
    set pnp [dict get $data $name pnp]
    set res [dict get $data $name res]
    set branch [expr {$budget_core_ff_hot / 2.0}]
    set dveb [expr {[::antler::char::veb [dict get $pnp fit 1] $celsius $branch] \
        - [::antler::char::veb [dict get $pnp fit 8] $celsius $branch]}]
    set target [expr {$dveb / $branch}]

    for {set count 1} {$count <= 64} {incr count} {
        set length 0.0
        foreach model {0 1} {
            # the segment's resistance is linear in its length at any temperature and model
            set base [segment $design $res $width 0.0 $celsius $model]
            set per [expr {[segment $design $res $width 1.0 $celsius $model] - $base}]
            set needed [expr {($target / $count - $base) / $per}]
            set length [expr {max($length, $needed)}]
        }
        set length [on_grid $length $length_grid up]
        if {$length <= $segment_length_max} {
            if {$length < $segment_length_min} {
                error "R1 of width $width needs segments of $length um, under the least $segment_length_min um"
            }
            return [list $count $length]
        }
    }
    error "R1 of width $width needs more than 64 segments"
}

# R2 of whole segments of R1's length, and at most one trim segment, for a ratio at tt and 27 C
proc ::antler::bandgap::size_r2 {design data width r1 ratio} {
    dict with design {}
    set res [dict get $data tt res]
    lassign $r1 count length
    set unit [segment $design $res $width $length 27.0 0]
    set target [expr {$ratio * $count * $unit}]
    set whole [expr {int(floor($target / $unit))}]
    set rest [expr {$target - $whole * $unit}]
    set segments [list $whole $length]
    if {$rest > 0.5 * $ratio_tolerance * $target} {
        set base [segment $design $res $width 0.0 27.0 0]
        set per [expr {[segment $design $res $width 1.0 27.0 0] - $base}]
        set trim [on_grid [expr {($rest - $base) / $per}] $length_grid]
        if {$trim < $segment_length_min} {
            incr whole -1
            set trim [on_grid [expr {($rest + $unit - $base) / $per}] $length_grid]
        }
        set segments [list $whole $length 1 $trim]
    }
    return $segments
}

# the whole sizing at one width: R1, then the ratio and R2 until the plan stands still
proc ::antler::bandgap::size_width {design data corners width {extras {}}} {
    variable plan_iterations
    dict with design {}
    set temps [::antler::char::sweep_points {*}$tc_sweep]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    set r1 [size_r1 $design $data $corners $width]
    set plan [dict merge $extras [dict create width $width r1 $r1 r2 [list [expr {[lindex $r1 0] * 9}] [lindex $r1 1]]]]
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }

    # the extracted block's measured box tc less the equations', {corner {model0 model1}}
    set corrections {}
    if {[dict exists $plan tc_difference]} {
        foreach name $names {
            if {![dict exists $plan tc_difference $name] || [llength [dict get $plan tc_difference $name]] != 2} {
                error "width $width: the block's tc differences have no pair for corner $name"
            }
            foreach model {0 1} {
                set value [lindex [dict get $plan tc_difference $name] $model]
                if {![::antler::finite $value]} {
                    error "width $width: the block's tc difference at $name in model $model is '$value'"
                }
                dict set corrections [list $name $model] $value
            }
        }
    }

    for {set n 0} {$n < $plan_iterations} {incr n} {
        set table {}
        foreach name $names {
            foreach model {0 1} {
                dict set table [list $name $model] [parts $design $data $name $plan $model $temps]
            }
        }
        set ratio [lindex [best_ratio $table $span 6.0 14.0 $corrections] 0]

        # size_r2 counts segments at the characterisation's level, so its target is moved by
        # the core's own voltages
        set scale [expr {[plan_ratio $design $data $plan] / [level_ratio $design $data $plan]}]
        set r2 [size_r2 $design $data $width $r1 [expr {$ratio / $scale}]]
        if {$r2 eq [dict get $plan r2]} {
            dict set plan target $ratio
            dict set plan drawn [plan_ratio $design $data $plan]
            set error [expr {abs([dict get $plan drawn] / $ratio - 1.0)}]
            if {$error > $ratio_tolerance} {
                error [format "width %s: the drawn ratio %.5f is %.3f%% off its target %.5f" \
                    $width [dict get $plan drawn] [expr {$error * 100}] $ratio]
            }
            return $plan
        }
        dict set plan r2 $r2
    }
    error "width $width: the segments of R2 did not settle in $plan_iterations passes"
}

# sigma of vref from the resistors' mismatch at tt and 27 C, and each resistor's share
proc ::antler::bandgap::resistor_sigma {design data plan} {
    dict with design {}
    set res [dict get $data tt res]
    set pnp [dict get $data tt pnp]
    set width [dict get $plan width]
    set core [core $design $data tt $plan 27.0 0]
    set r1 [dict get $core r1]
    set r2 [dict get $core r2b]

    set step 1e-3
    set shares {}
    set total 0.0
    foreach name {r2a r2b r1} {
        set variance 0.0
        set resistance [expr {$name eq "r1" ? $r1 : $r2}]
        foreach {count length} [dict get $plan [expr {$name eq "r1" ? "r1" : "r2"}]] {
            set body [expr {[segment $design $res $width $length 27.0 0] - [segment $design $res $width 0.0 27.0 0]}]
            set heads [segment $design $res $width 0.0 27.0 0]
            set variance [expr {$variance + $count * (pow($body * $res_body_mismatch / sqrt($width * $length), 2) \
                + pow($heads * $res_head_mismatch / sqrt($width), 2))}]
        }
        set relative [expr {sqrt($variance) / $resistance}]
        set values {}
        foreach sign {1 -1} {
            set scale [expr {1.0 + $sign * $step}]
            set a [expr {$name eq "r2a" ? $r2 * $scale : $r2}]
            set b [expr {$name eq "r2b" ? $r2 * $scale : $r2}]
            set c [expr {$name eq "r1" ? $r1 * $scale : $r1}]
            lappend values [vref $pnp 27.0 $c $a $b]
        }
        set sensitivity [expr {([lindex $values 0] - [lindex $values 1]) / (2.0 * $step)}]
        set sigma [expr {abs($sensitivity) * $relative}]
        dict set shares $name [dict create relative $relative sensitivity $sensitivity sigma $sigma]
        set total [expr {$total + $sigma * $sigma}]
    }
    return [dict create total [expr {sqrt($total)}] shares $shares]
}

# every width from the narrowest, until the resistor share of the sigma budget is met. extras are
# the plan's wiring and offsets, which the ratio then takes in
proc ::antler::bandgap::size {design data corners {extras {}}} {
    dict with design {}
    set tried {}
    foreach width [lsort -real $res_widths] {
        set plan [size_width $design $data $corners $width $extras]
        set sigma [resistor_sigma $design $data $plan]
        lappend tried [list $width [dict get $sigma total]]
        if {[dict get $sigma total] <= $budget_sigma_resistor} {
            dict set plan sigma $sigma
            dict set plan tried $tried
            return $plan
        }
    }
    error "no width meets the resistor share of the vref sigma budget: $tried"
}
