namespace eval ::antler::offset {}

# one Pelgrom coefficient of a device, checked. pelgrom is the characterisation's dict
# device -> {avt .. abeta ..}, in the pair convention sigma = A / sqrt(W L)
proc ::antler::offset::coefficient {pelgrom device key} {
    if {![dict exists $pelgrom $device $key]} {
        error "offset budget: no Pelgrom coefficient $key for $device"
    }
    set value [dict get $pelgrom $device $key]
    set least [expr {$key eq "rho" ? -1.0 : 0.0}]
    if {![::antler::finite $value] || $value < $least || ($key eq "rho" && $value > 1.0)} {
        error "offset budget: Pelgrom coefficient $key of $device is '$value'"
    }
    return $value
}

# input-referred offset sigma of one matched pair of devices, in V. gmid_input is the input
# pair's gm/ID; a device other than the pair enters through its own gm/ID, and the current
# factor's mismatch through the pair's ID/gm. rho is the correlation of the two mismatches,
# which the card makes nearly whole, since its threshold shift also moves the mobility
proc ::antler::offset::referred {avt abeta rho area gmid_input gmid_device} {
    foreach {name value} [list area $area "gm/ID of the input pair" $gmid_input "gm/ID of the device" $gmid_device] {
        if {![::antler::finite $value] || $value <= 0} {
            error "offset budget: $name is '$value'"
        }
    }
    if {![::antler::finite $rho] || abs($rho) > 1.0} {
        error "offset budget: correlation '$rho' is not between -1 and 1"
    }
    set threshold [expr {double($gmid_device) / $gmid_input * $avt / sqrt($area)}]
    set factor [expr {$abeta / sqrt($area) / $gmid_input}]
    return [expr {sqrt(max(0.0, $threshold ** 2 + $factor ** 2 - 2.0 * $rho * $threshold * $factor))}]
}

# every share of the vref sigma budget, root sum of squares, against the limit.
# shares is a dict name -> sigma at vref
proc ::antler::offset::total {shares limit} {
    if {[dict size $shares] == 0} {
        error "offset budget: no shares"
    }
    set sum 0.0
    dict for {name sigma} $shares {
        if {![::antler::finite $sigma] || $sigma < 0} {
            error "offset budget: share $name is '$sigma'"
        }
        set sum [expr {$sum + $sigma * $sigma}]
    }
    if {![::antler::finite $limit] || $limit <= 0} {
        error "offset budget: limit '$limit' is not a positive number"
    }
    set total [expr {sqrt($sum)}]
    return [dict create total $total verdict [expr {$total > $limit ? "over" : "within"}]]
}

# the narrowest input pair unit that meets the amplifier's share of the budget with the load.
# gmid is a command prefix called with {device length per_square} for gm/ID. Returns a dict
# with width, pair and load sigmas at the input, and the gm/ID of each
proc ::antler::offset::solve {groups currents pelgrom models gmid share gain grid width_max} {
    foreach {name value} [list share $share gain $gain grid $grid "largest width" $width_max] {
        if {![::antler::finite $value] || $value <= 0} {
            error "offset budget: $name is '$value'"
        }
    }
    set limit [expr {$share / $gain}]
    set side [dict get $currents side]
    set pair_model [dict get $models [dict get $groups pair_p type]]
    set load_model [dict get $models [dict get $groups load_p type]]
    set pair_length [dict get $groups pair_p length]
    set pair_units [dict get $groups pair_p units]

    set load_area [::antler::amp::area $groups load_p]
    set load_density [::antler::amp::per_square $groups load_p $side]
    set load_gmid [{*}$gmid $load_model [dict get $groups load_p length] $load_density]
    foreach part {pair load} model [list $pair_model $load_model] {
        foreach key {avt abeta rho} {
            set ${part}_$key [coefficient $pelgrom $model $key]
        }
    }

    # the narrowest unit on the grid whose pair meets the room the load leaves, searched from the
    # width whose threshold term alone takes the whole share
    set first [expr {max(1, int(floor(pow($pair_avt / $limit, 2) / ($pair_length * $pair_units) / $grid)))}]
    set steps [expr {int(floor($width_max / $grid + 1e-9))}]
    set load 0.0
    for {set step $first} {$step <= $steps} {incr step} {
        set width [expr {$step * $grid}]
        set area [expr {$width * $pair_length * $pair_units}]
        set trial [dict replace $groups pair_p [dict replace [dict get $groups pair_p] width $width]]
        set pair_gmid [{*}$gmid $pair_model $pair_length [::antler::amp::per_square $trial pair_p $side]]
        set load [referred $load_avt $load_abeta $load_rho $load_area $pair_gmid $load_gmid]
        set pair [referred $pair_avt $pair_abeta $pair_rho $area $pair_gmid $pair_gmid]
        if {hypot($pair, $load) <= $limit} {
            return [dict create width [format %.2f $width] pair $pair load $load input [expr {hypot($pair, $load)}] \
                limit $limit pair_gmid $pair_gmid load_gmid $load_gmid]
        }
    }
    if {$load >= $limit} {
        error [format "offset budget: the load alone gives %.3f mV at the input, over the share of %.3f mV" \
            [expr {$load * 1e3}] [expr {$limit * 1e3}]]
    }
    error "offset budget: no pair unit up to $width_max um meets the share"
}
