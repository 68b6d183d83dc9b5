set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/antler/antler.tcl
source $root/lib/antler/magic.tcl
source $root/design/error_amp.tcl
namespace import ::antler::magic::paint_box ::antler::magic::label_port

# fingers of one unit, so that the pair spans about the width of the load row and no nmos unit
# outside the pair is taller than the cascodes
set unit_fingers {pair_p 4 pair_n 4 tail 2 bias 2 bias_top 4 cascode_p 2 cascode_n 2 load_cascode_p 2 load_cascode_n 2}

# floorplan, left to right, with A a unit of pair_p and B one of pair_n. The nmos row holds the
# cascodes under the load cascodes and, between them, the bias stack with the tail units split
# about it. The pmos row holds the load row between the load cascodes, and cascode_bias on the left
set quad_top {pair_p_dummy_1 pair_p_1 pair_n_1 pair_p_dummy_2}
set quad_bottom {pair_p_dummy_3 pair_n_2 pair_p_2 pair_p_dummy_4}
set load_row {load_p_dummy_1 load_p_1 load_n_1 load_n_2 load_p_2 load_p_dummy_2}
set bias_stack {bias_top bias sink}
set fixed_units {pair_p 2 pair_n 2 load_p 2 load_n 2 cascode_p 1 cascode_n 1 load_cascode_p 1 load_cascode_n 1}

# um
set track_width 0.6
set track_pitch 1.1
set quad_track_pitch 1.6
set column_width 0.8
set column_pitch 1.4
set via1_size 0.26
set via2_size 0.3
set pad_size 0.38
set stack_pad 0.5
set stub_width 0.38
set reach_width 0.3
set channel_gap 0.8
set quad_gap 0.6
set spine_gap 0.5
set load_gap 0.6
set device_gap 1.0
set guard_gap 1.0
set guard_width 0.6
set tap_width 0.6
set tap_inset 0.165
set well_margin 0.6
set tie_height 2.0

# the generator's metal1 strip over each diffusion contact row is 0.23 wide, and its centre lies
# 0.145 inside the diffusion's end
set strip_half 0.115
set contact_inset 0.145

proc um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc box_um {layer x0 y0 x1 y1} {
    paint_box $layer [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    box_um $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    global pad_size via1_size
    square metal1 $x $y $pad_size
    square via1 $x $y $via1_size
}

proc via2 {x y} {
    global stack_pad via2_size
    square metal2 $x $y $stack_pad
    square via2 $x $y $via2_size
}

proc track {y x0 x1} {
    global track_width
    box_um metal2 $x0 [expr {$y - $track_width / 2.0}] $x1 [expr {$y + $track_width / 2.0}]
}

proc column {x y0 y1} {
    global column_width
    box_um metal3 [expr {$x - $column_width / 2.0}] $y0 [expr {$x + $column_width / 2.0}] $y1
}

proc group_of {name} {
    regsub {(_dummy)?_[0-9]+$} $name {} group
    return $group
}

# one generated cell for each group, measured in um from its own paint
proc unit_cells {groups} {
    global amp_models unit_fingers
    set cells {}
    dict for {group data} $groups {
        dict with data {}
        set fingers [expr {[dict exists $unit_fingers $group] ? [dict get $unit_fingers $group] : 1}]
        set finger_width [expr {$width / $fingers}]
        if {abs($finger_width / 0.005 - round($finger_width / 0.005)) > 1e-6} {
            error "$group: $width um in $fingers fingers is off the 5 nm grid"
        }
        set model [dict get $amp_models $type]
        set cell [magic::gencell_makecell sky130::$model w [um $finger_width] l $length nf $fingers guard 0 botc 0]
        dict set cells $group [dict create cell $cell type $type fingers $fingers {*}[measure $cell $type]]
    }
    return $cells
}

proc layer_bbox {layer} {
    select clear
    select area $layer
    set bbox [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $bbox
}

# the strip centres lie half a contact inside the contact rows, and the generator's metal1 covers
# each poly contact by 0.06 at its ends and 0.03 at its sides
proc measure {cell type} {
    load $cell -silent
    select top cell
    set whole [box values]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    box values {*}$whole
    lassign [layer_bbox $diff] - dy0 - dy1
    box values {*}$whole
    lassign [layer_bbox ${diff}c] cx0 - cx1 -
    box values {*}$whole
    lassign [layer_bbox polycont] px0 py0 px1 py1
    lassign [lmap value $whole {magic::i2u $value}] - by0 - by1
    return [list diff [list $dy0 $dy1] contacts [list [expr {$cx0 + 0.085}] [expr {$cx1 - 0.085}]] \
        bar [list [expr {$px0 - 0.06}] [expr {$py0 - 0.03}] [expr {$px1 + 0.06}] [expr {$py1 + 0.03}]] \
        bbox [list $by0 $by1]]
}

# a placed unit in the top cell's um. A flipped unit has its gate contacts below its diffusion
proc place {name x y flip} {
    global cells placed
    set unit [dict get $cells [group_of $name]]
    box [um $x]um [um $y]um [um $x]um [um $y]um
    if {$flip} {
        getcell [dict get $unit cell] v child 0 0
    } else {
        getcell [dict get $unit cell] child 0 0
    }
    identify $name

    set sign [expr {$flip ? -1 : 1}]
    set fingers [dict get $unit fingers]
    lassign [dict get $unit contacts] first last
    set pitch [expr {($last - $first) / $fingers}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$x + $first + $k * $pitch}]
    }
    set centres {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend centres [expr {$x + $first + ($k + 0.5) * $pitch}]
    }
    set world {}
    foreach key {diff bbox} {
        set ys [lmap value [dict get $unit $key] {expr {$y + $sign * $value}}]
        dict set world $key [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    lassign [dict get $unit bar] bx0 by0 bx1 by1
    set ys [list [expr {$y + $sign * $by0}] [expr {$y + $sign * $by1}]]
    lassign [dict get $world diff] low high
    set inst [dict create x $x sign $sign strips $strips centres $centres \
        diff [dict get $world diff] bbox [dict get $world bbox] \
        bar [list [expr {$x + $bx0}] [tcl::mathfunc::min {*}$ys] [expr {$x + $bx1}] [tcl::mathfunc::max {*}$ys]] \
        gate_edge [expr {$flip ? $low : $high}] other_edge [expr {$flip ? $high : $low}] \
        middle [expr {($low + $high) / 2.0}]]
    dict set placed $name $inst
    return $inst
}

# strip nets from the unit's terminals, drain on the even strips or the odd ones
proc strip_nets {name drain_even} {
    global groups
    set count [llength [dict get [unit $name] strips]]
    if {[string match *_dummy_* $name]} {
        set rail [expr {[dict get $groups [group_of $name] type] eq "n" ? "vss" : "vdd"}]
        return [dict create strips [lrepeat $count $rail] gate $rail]
    }
    lassign [dict get $groups [group_of $name] terminals] drain gate source
    set nets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend nets [expr {($k % 2 == 0) == $drain_even ? $drain : $source}]
    }
    return [dict create strips $nets gate $gate]
}

proc unit {name} {
    global placed
    return [dict get $placed $name]
}

proc strip {name k} {
    return [lindex [dict get [unit $name] strips] $k]
}

# a strip drawn on from inside its diffusion, away from the gate contacts, to y
proc reach {name k y} {
    global reach_width pad_size
    set inst [unit $name]
    set x [strip $name $k]
    set inside [expr {[dict get $inst other_edge] + [dict get $inst sign] * 0.2}]
    set end [expr {$y - [dict get $inst sign] * $pad_size / 2.0}]
    box_um metal1 [expr {$x - $reach_width / 2.0}] $inside [expr {$x + $reach_width / 2.0}] $end
}

# metal1 over every finger's gate contact
proc join_bar {name} {
    box_um metal1 {*}[dict get [unit $name] bar]
}

# a metal1 stub from the bar over each finger to y
proc stubs {name y} {
    global stub_width
    set inst [unit $name]
    lassign [dict get $inst bar] - y0 - y1
    set middle [expr {($y0 + $y1) / 2.0}]
    foreach x [dict get $inst centres] {
        box_um metal1 [expr {$x - $stub_width / 2.0}] $middle [expr {$x + $stub_width / 2.0}] $y
    }
}

proc stub_vias {name y} {
    foreach x [dict get [unit $name] centres] {
        via1 $x $y
    }
}

# a strip tied to the gate bar over the gap between them
proc jog {name k} {
    global strip_half
    set inst [unit $name]
    set x [strip $name $k]
    lassign [dict get $inst bar] bx0 by0 bx1 by1
    set far [expr {[dict get $inst sign] > 0 ? $by1 : $by0}]
    set inside [expr {[dict get $inst gate_edge] - [dict get $inst sign] * 0.2}]
    if {$x < $bx0} {
        box_um metal1 [expr {$x - $strip_half}] $inside [expr {$bx0 + 0.3}] $far
    } elseif {$x > $bx1} {
        box_um metal1 [expr {$bx1 - 0.3}] $inside [expr {$x + $strip_half}] $far
    } else {
        box_um metal1 [expr {$x - $strip_half}] $inside [expr {$x + $strip_half}] $far
    }
}

# every strip of a dummy tied to its gate bar
proc short {name} {
    global strip_half
    set inst [unit $name]
    set strips [dict get $inst strips]
    lassign [dict get $inst bar] bx0 by0 bx1 by1
    set far [expr {[dict get $inst sign] > 0 ? $by1 : $by0}]
    set inside [expr {[dict get $inst gate_edge] - [dict get $inst sign] * 0.3}]
    box_um metal1 [expr {[lindex $strips 0] - $strip_half}] $inside [expr {[lindex $strips end] + $strip_half}] $far
}

# metal1, via1, metal2, via2 on the middle of a strip, for a metal3 column
proc stack {name k} {
    set inst [unit $name]
    set x [strip $name $k]
    set y [dict get $inst middle]
    via1 $x $y
    via2 $x $y
    return $y
}

# n-tap with its contacts, on diffusion, local interconnect and metal1
proc ntap {x0 y0 x1 y1} {
    global tap_inset
    foreach layer {nsubdiff locali metal1} {
        box_um $layer $x0 $y0 $x1 $y1
    }
    foreach layer {nsubdiffcont viali} {
        box_um $layer [expr {$x0 + $tap_inset}] [expr {$y0 + $tap_inset}] [expr {$x1 - $tap_inset}] [expr {$y1 - $tap_inset}]
    }
}

# p-tap on diffusion and local interconnect, and on metal1 if asked, contacted between x0 and x1
proc ptap {x0 y0 x1 y1 contact_x0 contact_x1 metal} {
    global tap_inset
    foreach layer [expr {$metal ? {psubdiff locali metal1} : {psubdiff locali}}] {
        box_um $layer $x0 $y0 $x1 $y1
    }
    foreach layer [expr {$metal ? {psubdiffcont viali} : {psubdiffcont}}] {
        box_um $layer $contact_x0 [expr {$y0 + $tap_inset}] $contact_x1 [expr {$y1 - $tap_inset}]
    }
}

proc extent {names key index pick} {
    set values {}
    foreach name $names {
        lappend values [lindex [dict get [unit $name] $key] $index]
    }
    return [tcl::mathfunc::$pick {*}$values]
}

proc units_of {group} {
    global groups
    set names {}
    for {set unit 1} {$unit <= [dict get $groups $group units]} {incr unit} {
        lappend names ${group}_$unit
    }
    return $names
}

# half the diffusion's width
proc half_width {group} {
    global cells contact_inset
    return [expr {abs([lindex [dict get $cells $group contacts] 0]) + $contact_inset}]
}

# an even count of fingers has its drains on the odd strips, between sources at both ends. One
# finger has its drain on the left
proc drain_even {name} {
    global cells
    return [expr {[dict get $cells [group_of $name] fingers] % 2}]
}

# a channel track of net reaches x
proc reaches {channel net x} {
    global points
    dict lappend points [list $channel $net] $x
}

proc build {} {
    global root amp_devices amp_dummies groups cells placed points
    global quad_top quad_bottom load_row bias_stack fixed_units
    global track_width track_pitch quad_track_pitch column_width column_pitch
    global channel_gap quad_gap spine_gap load_gap device_gap guard_gap guard_width tap_width
    global well_margin tie_height pad_size tap_inset strip_half

    set sizes [antler::design::load $root/design/bandgap.sizes.tcl {amp_pair_width}]
    set groups [antler::amp::groups $amp_devices [dict get $sizes amp_pair_width]]
    dict for {group count} $fixed_units {
        if {![dict exists $groups $group] || [dict get $groups $group units] != $count} {
            error "the floorplan holds $count units of $group, and the design does not"
        }
    }
    foreach group [dict keys $groups] {
        if {![dict exists $fixed_units $group] && $group ni [concat $bias_stack tail cascode_bias]} {
            error "device $group has no place in the floorplan"
        }
    }
    if {$amp_dummies ne {pair_p 4 load_p 2}} {
        error "the floorplan holds 4 pair dummies and 2 load dummies, the design '$amp_dummies'"
    }

    drc off
    snap internal
    set placed {}
    set points {}
    set cells [unit_cells $groups]
    load error_amp -silent

    # input pair, a common-centroid quad. The bottom row is flipped, so both rows keep their gate
    # contacts on the outside, and a p-tap spine runs between them
    set quad_pitch [expr {2.0 * [half_width pair_p] + $quad_gap}]
    set quad_inner [expr {-[lindex [dict get $cells pair_p diff] 0]}]
    set spine [expr {$quad_inner + $spine_gap}]
    set top_y [expr {2.0 * ($spine_gap + $quad_inner) + $tap_width}]
    foreach row [list $quad_bottom $quad_top] y [list 0.0 $top_y] flip {1 0} {
        foreach name $row slot {-1.5 -0.5 0.5 1.5} {
            place $name [expr {$slot * $quad_pitch}] $y $flip
        }
    }

    # five tracks over each quad row, numbered from the gate contacts. A takes the nearer gate and
    # drain tracks in the top row and the farther ones in the bottom row, B the other way round
    set quad_nets [dict create \
        top [dict create inp 0 inn 1 d1 2 d2 3 tail 4] \
        bottom [dict create inn 0 inp 1 d2 2 d1 3 tail 4]]
    set quad_offsets {2 1 0 -1 -2}
    lassign [dict get $cells pair_p diff] low high
    if {($high - $low) / 2.0 < 2 * $quad_track_pitch + $pad_size / 2.0 + 0.1} {
        error "pair fingers [format %.3f [expr {$high - $low}]] um wide are too narrow for the five tracks over them"
    }
    set quad_edge [expr {[extent [concat $quad_top $quad_bottom] strips end max] + 0.3}]
    set outer [expr {$quad_edge + 3 * $column_pitch + $column_width / 2.0}]
    set tracks {}
    foreach side {top bottom} row [list $quad_top $quad_bottom] {
        set inst [unit [lindex $row 0]]
        set sign [dict get $inst sign]
        set centre [dict get $inst middle]
        dict for {net index} [dict get $quad_nets $side] {
            set y [expr {$centre + $sign * [lindex $quad_offsets $index] * $quad_track_pitch}]
            dict set tracks $side $net $y
            track $y [expr {-$outer}] $outer
        }
        set far [dict get $tracks $side [expr {$side eq "top" ? "inn" : "inp"}]]
        foreach name $row {
            if {[string match *_dummy_* $name]} {
                short $name
                continue
            }
            set nets [strip_nets $name [drain_even $name]]
            join_bar $name
            stubs $name [expr {$far - $sign * $pad_size / 2.0}]
            stub_vias $name [dict get $tracks $side [dict get $nets gate]]
            foreach net [dict get $nets strips] x [dict get [unit $name] strips] {
                via1 $x [dict get $tracks $side $net]
            }
        }
    }
    set quad_low [extent $quad_bottom bbox 0 min]
    set quad_high [extent $quad_top bbox 1 max]

    # columns beside the quad join its rows, inp and d1 on the left and inn and d2 on the right
    set columns {}
    foreach left {inp d1 tail} right {inn d2 tail_right} index {1 2 3} {
        set x [expr {-($quad_edge + $index * $column_pitch)}]
        dict set columns $left $x
        dict set columns $right [expr {-$x}]
    }

    # channel tracks, numbered up from the quad
    set channel0 [expr {$quad_high + $channel_gap + $track_width / 2.0}]
    set channels [dict create c0 [dict create d1 0 d2 0 tail 1 vss 2 cb 3] c1 [dict create cb 0 bias 1 cp 2 x1 3] \
        c2 [dict create n5 0 n6 1]]
    dict for {net index} [dict get $channels c0] {
        dict set channels c0 $net [expr {$channel0 + $index * $track_pitch}]
    }

    # nmos row, the lower ends of its diffusions level, the bias stack packed in the middle
    set load_half [half_width load_p]
    set load_pitch [expr {2.0 * $load_half + $load_gap}]
    set cascode_half [half_width load_cascode_p]
    set cascode_x [expr {-(2.5 * $load_pitch + $load_half + $device_gap + $cascode_half)}]
    set tails [units_of tail]
    set split [expr {([llength $tails] + 1) / 2}]
    set middle [lrange $tails 0 $split-1]
    foreach group $bias_stack {
        lappend middle {*}[units_of $group]
    }
    lappend middle {*}[lrange $tails $split end]
    set width [expr {-$device_gap}]
    foreach name $middle {
        set width [expr {$width + 2.0 * [half_width [group_of $name]] + $device_gap}]
    }
    if {$width / 2.0 + $device_gap > abs($cascode_x) - [half_width cascode_p]} {
        error "the bias stack and tail units, [format %.2f $width] um wide, do not fit between the cascodes"
    }
    set nmos_bottom [expr {[dict get $channels c0 cb] + $track_width / 2.0 + $channel_gap}]
    set nmos_x [list cascode_p_1 $cascode_x cascode_n_1 [expr {-$cascode_x}]]
    set x [expr {-$width / 2.0}]
    foreach name $middle {
        set half [half_width [group_of $name]]
        dict set nmos_x $name [expr {$x + $half}]
        set x [expr {$x + 2.0 * $half + $device_gap}]
    }
    dict for {name x} $nmos_x {
        place $name $x [expr {$nmos_bottom - [lindex [dict get $cells [group_of $name] diff] 0]}] 0
    }
    set nmos_top [extent [dict keys $nmos_x] bbox 1 max]
    set channel1 [expr {$nmos_top + $channel_gap + $track_width / 2.0}]
    dict for {net index} [dict get $channels c1] {
        dict set channels c1 $net [expr {$channel1 + $index * $track_pitch}]
    }

    # pmos row, flipped so that the gate contacts face the nmos row, the upper ends of its diffusions level
    set pmos_low [expr {[tcl::mathfunc::max {*}[dict values [dict get $channels c1]]] + $track_width / 2.0 + $channel_gap}]
    set depth 0.0
    foreach group {load_p load_n load_cascode_p load_cascode_n cascode_bias} {
        set depth [expr {max($depth, [lindex [dict get $cells $group bbox] 1] - [lindex [dict get $cells $group diff] 0])}]
    }
    set pmos_top [expr {$pmos_low + $depth}]
    set pmos_drain [list load_cascode_p_1 0 load_cascode_n_1 0]
    set pmos_x [list load_cascode_p_1 $cascode_x load_cascode_n_1 [expr {-$cascode_x}]]
    set x [expr {$cascode_x - $cascode_half - $device_gap}]
    foreach name [units_of cascode_bias] {
        set half [half_width cascode_bias]
        dict set pmos_x $name [expr {$x - $half}]
        dict set pmos_drain $name [drain_even $name]
        set x [expr {$x - 2.0 * $half - $device_gap}]
    }
    foreach name $load_row slot {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
        dict set pmos_x $name [expr {$slot * $load_pitch}]
        dict set pmos_drain $name [expr {$slot < 0}]
    }
    dict for {name x} $pmos_x {
        place $name $x [expr {$pmos_top + [lindex [dict get $cells [group_of $name] diff] 0]}] 1
    }
    set channel2 [expr {$pmos_top + $channel_gap + $track_width / 2.0}]
    dict for {net index} [dict get $channels c2] {
        dict set channels c2 $net [expr {$channel2 + $index * $track_pitch}]
    }
    set c0 [dict get $channels c0]
    set c1 [dict get $channels c1]
    set c2 [dict get $channels c2]

    # nmos strips down to the channel under the row, or up a column from a stack on the strip
    set stacks {}
    dict for {name x} $nmos_x {
        set nets [strip_nets $name [drain_even $name]]
        set gate [dict get $nets gate]
        join_bar $name
        stubs $name [expr {[dict get $c1 $gate] + $pad_size / 2.0}]
        stub_vias $name [dict get $c1 $gate]
        foreach x [dict get [unit $name] centres] {
            reaches c1 $gate $x
        }
        set k 0
        foreach net [dict get $nets strips] x [dict get [unit $name] strips] {
            if {$net eq $gate} {
                jog $name $k
            }
            if {[dict exists $c0 $net]} {
                reach $name $k [dict get $c0 $net]
                via1 $x [dict get $c0 $net]
                reaches c0 $net $x
            } elseif {$net in {x1 out cp}} {
                if {[dict exists $stacks $net]} {
                    error "$name: a second drain on the column of $net"
                }
                dict set stacks $net [list $x [stack $name $k]]
            } elseif {$net ne $gate} {
                error "$name: no route for net $net"
            }
            incr k
        }
    }

    # pmos strips up to the n-tap, or to the n5 and n6 tracks and on as far as the farther one
    set ntap_low [expr {[dict get $c2 n6] + $track_width / 2.0 + $channel_gap}]
    set ntap_high [expr {$ntap_low + $tap_width}]
    set load_gates {}
    dict for {name drain} $pmos_drain {
        set nets [strip_nets $name $drain]
        set gate [dict get $nets gate]
        set dummy [string match *_dummy_* $name]
        if {$dummy} {
            short $name
        } else {
            join_bar $name
        }
        set k 0
        foreach net [dict get $nets strips] x [dict get [unit $name] strips] {
            if {$net eq $gate && !$dummy} {
                jog $name $k
            }
            if {$net eq "vdd"} {
                reach $name $k [expr {$ntap_low + $pad_size / 2.0 + 0.1}]
            } elseif {[dict exists $c2 $net]} {
                reach $name $k [dict get $c2 n6]
                via1 $x [dict get $c2 $net]
                reaches c2 $net $x
            } elseif {$net in {x1 out}} {
                if {[dict exists $stacks ${net}_pmos]} {
                    error "$name: a second drain on the column of $net"
                }
                dict set stacks ${net}_pmos [list $x [stack $name $k]]
            } elseif {$net ne $gate} {
                error "$name: no route for net $net"
            }
            incr k
        }
        if {$dummy} {
            continue
        }
        if {$gate eq "x1"} {
            lappend load_gates $name
        } else {
            stubs $name [expr {[dict get $c1 $gate] - $pad_size / 2.0}]
            stub_vias $name [dict get $c1 $gate]
            foreach x [dict get [unit $name] centres] {
                reaches c1 $gate $x
            }
        }
    }

    # n5 and n6 drawn alike, each across both load cascodes
    foreach net {n5 n6} {
        foreach x [list [expr {$cascode_x - $cascode_half}] [expr {$cascode_half - $cascode_x}]] {
            reaches c2 $net $x
        }
    }

    # the load's gates joined over its four units, with a stub down from each
    lassign [dict get [unit [lindex $load_gates 0]] bar] x0 y0
    lassign [dict get [unit [lindex $load_gates end]] bar] - - x1 y1
    box_um metal1 $x0 $y0 $x1 $y1
    set y [dict get $c1 x1]
    foreach name $load_gates {
        set x [dict get [unit $name] x]
        box_um metal1 [expr {$x - $pad_size / 2.0}] [expr {($y0 + $y1) / 2.0}] [expr {$x + $pad_size / 2.0}] \
            [expr {$y - $pad_size / 2.0}]
        via1 $x $y
        reaches c1 x1 $x
    }

    # columns: the quad's ends, the drains of the cascodes, and cp from the sink
    foreach net {inp inn} {
        set x [dict get $columns $net]
        set ys [list [dict get $tracks top $net] [dict get $tracks bottom $net]]
        column $x [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
        foreach y $ys {
            via2 $x $y
        }
    }
    foreach net {d1 d2 tail tail_right} {
        set x [dict get $columns $net]
        set track [lindex [split $net _] 0]
        set low [dict get $tracks bottom $track]
        column $x [expr {$low - 0.4}] [expr {[dict get $c0 $track] + 0.4}]
        foreach y [list $low [dict get $tracks top $track] [dict get $c0 $track]] {
            via2 $x $y
        }
        reaches c0 $track $x
    }
    foreach net {x1 out} {
        lassign [dict get $stacks $net] x y0
        lassign [dict get $stacks ${net}_pmos] - y1
        column $x [expr {$y0 - 0.4}] [expr {$y1 + 0.4}]
    }
    lassign [dict get $stacks x1] x
    via2 $x [dict get $c1 x1]
    reaches c1 x1 $x
    lassign [dict get $stacks cp] x y
    column $x [expr {$y - 0.4}] [expr {[dict get $c1 cp] + 0.4}]
    via2 $x [dict get $c1 cp]
    reaches c1 cp $x

    # n-tap along the top of the well and down both its ends
    set pmos_names [dict keys $pmos_x]
    set tap_left [expr {[extent $pmos_names strips 0 min] - 0.3 - $device_gap - $tap_width}]
    set tap_right [expr {[extent $pmos_names strips end max] + 0.3 + $device_gap + $tap_width}]
    set pmos_bottom [extent $pmos_names bbox 0 min]
    ntap $tap_left $ntap_low $tap_right $ntap_high
    ntap $tap_left $pmos_bottom [expr {$tap_left + $tap_width}] $ntap_high
    ntap [expr {$tap_right - $tap_width}] $pmos_bottom $tap_right $ntap_high
    set well_low [expr {([dict get $c1 bias] + [dict get $c1 cp]) / 2.0}]
    set well_left [expr {$tap_left - $well_margin}]
    set well_right [expr {$tap_right + $well_margin}]
    box_um nwell $well_left $well_low $well_right [expr {$ntap_high + $well_margin}]

    # p-tap guard ring around the cell, tied to the vss track and to the quad's dummies
    set in_left [expr {min([dict get $columns tail] - $column_width / 2.0, $well_left) - $guard_gap}]
    set in_right [expr {max([dict get $columns tail_right] + $column_width / 2.0, $well_right) + $guard_gap}]
    set in_bottom [expr {$quad_low - $guard_gap}]
    set in_top [expr {$ntap_high + $well_margin + $guard_gap}]
    lassign [antler::magic::ring_around $in_left $in_bottom $in_right $in_top $guard_width ::um] \
        out_left out_bottom out_right out_top
    foreach x [list [expr {($out_left + $in_left) / 2.0}] [expr {($out_right + $in_right) / 2.0}]] {
        square via1 $x [dict get $c0 vss] 0.26
    }
    reaches c0 vss $in_left
    reaches c0 vss $in_right
    # the spine, and a p-tap across the channel under the nmos row on diffusion and local
    # interconnect only, since the nmos strips cross it in metal1. Both keep every nmos diffusion
    # within the 15 um of p-tap that the latch-up rule LU.2 allows
    set contact_x0 [expr {$in_left + 0.3}]
    set contact_x1 [expr {$in_right - 0.3}]
    ptap $out_left $spine $out_right [expr {$spine + $tap_width}] $contact_x0 $contact_x1 1
    set y [expr {($quad_high + $nmos_bottom - $tap_width) / 2.0}]
    ptap $out_left $y $out_right [expr {$y + $tap_width}] $contact_x0 $contact_x1 0

    foreach name [concat $quad_top $quad_bottom] {
        if {![string match *_dummy_* $name]} {
            continue
        }
        set inst [unit $name]
        set y0 [expr {[dict get $inst middle] - $tie_height / 2.0}]
        set y1 [expr {$y0 + $tie_height}]
        if {[dict get $inst x] < 0} {
            box_um metal1 $in_left $y0 [expr {[lindex [dict get $inst strips] 0] + $strip_half}] $y1
        } else {
            box_um metal1 [expr {[lindex [dict get $inst strips] end] - $strip_half}] $y0 $in_right $y1
        }
    }

    # channel tracks, each from its first reach to its last
    dict for {key xs} $points {
        lassign $key channel net
        track [dict get $channels $channel $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    }

    # ports, in the netlist's order
    set index 1
    label_port vdd metal1 $index -1.000 [um $ntap_low] 1.000 [um $ntap_high]
    incr index
    set y [expr {($quad_low + $quad_high) / 2.0}]
    label_port vss metal1 $index [um $out_left] [um [expr {$y - 1.0}]] [um $in_left] [um [expr {$y + 1.0}]]
    incr index
    foreach net {inp inn} {
        set x [dict get $columns $net]
        set y [expr {([dict get $tracks top $net] + [dict get $tracks bottom $net]) / 2.0}]
        label_port $net metal3 $index [um [expr {$x - 0.4}]] [um [expr {$y - 0.4}]] [um [expr {$x + 0.4}]] [um [expr {$y + 0.4}]]
        incr index
    }
    set x [lindex [dict get $stacks out] 0]
    set y [expr {([dict get $c1 cb] + [dict get $c1 bias]) / 2.0}]
    label_port out metal3 $index [um [expr {$x - 0.4}]] [um [expr {$y - 0.3}]] [um [expr {$x + 0.4}]] [um [expr {$y + 0.3}]]
    incr index
    set x [dict get [unit bias_top_1] x]
    set y [dict get $c1 bias]
    label_port bias metal2 $index [um [expr {$x - 0.5}]] [um [expr {$y - 0.3}]] [um [expr {$x + 0.5}]] [um [expr {$y + 0.3}]]

    set width [expr {$out_right - $out_left}]
    set height [expr {$out_top - $out_bottom}]
    puts [format "error_amp layout: %.2f um by %.2f um, %.1f um2 with the ring" $width $height [expr {$width * $height}]]
    return [antler::magic::finish $root error_amp]
}

antler::magic::run error_amp
