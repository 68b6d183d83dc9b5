set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/antler/design.tcl
source $root/lib/antler/resarray.tcl
source $root/lib/antler/magic.tcl
source $root/design/res_array.tcl
namespace import ::antler::magic::paint_box ::antler::magic::label_port

# head pads of the generator's 2.85 um segment, from the body's end, in um
set pad_half_width 1.405
set pad_reach 2.02
set implant_half_width 1.625

set stub_width 1.0
set track_width 0.8
set track_pitch 1.4
set track_gap 1.0
set port_length 2.0
set via_inset 0.06
set channel_gap 0.6
set guard_gap 1.0
set guard_width 0.6

proc track_y {channel track reach} {
    global channel_gap track_pitch track_width
    set y [expr {$reach + $channel_gap + $track_width / 2.0 + $track * $track_pitch}]
    return [expr {$channel eq "top" ? $y : -$y}]
}

proc build {} {
    global root res_order res_pitch res_centroid_limit
    global pad_half_width pad_reach implant_half_width stub_width track_width track_pitch track_gap
    global port_length guard_gap guard_width via_inset

    set sizes [antler::design::load $root/design/bandgap.sizes.tcl {res_width r1_segments r2_segments}]
    set slots [antler::resarray::segments $res_order $res_pitch $sizes]
    set offsets [antler::resarray::check $slots $res_centroid_limit]
    set heads [antler::resarray::heads $slots]
    set tracks [antler::resarray::tracks $slots $heads $stub_width $port_length $track_gap]
    set width [dict get $sizes res_width]

    drc off
    snap internal
    load res_array -silent

    # segments, each centred on the row's axis
    set cells {}
    set reach 0.0
    foreach segment $slots {
        dict with segment {}
        if {![dict exists $cells $length]} {
            dict set cells $length [magic::gencell_makecell sky130::[antler::resarray::device $width] \
                w $width l $length nx 1 guard 0]
        }
        box ${x}um 0um ${x}um 0um
        getcell [dict get $cells $length] child 0 0
        identify r_$name
        set reach [expr {max($reach, $length / 2.0 + $pad_reach)}]
    }

    # stubs from each head's pad to its track, on metal1 under the metal2 tracks
    foreach segment $slots {
        dict with segment {}
        set end [expr {$length / 2.0 + $pad_reach - 0.1}]
        foreach channel {top bottom} net [dict get $heads $name] sign {1 -1} {
            if {$net eq "vss"} {
                continue
            }
            set y [track_y $channel [dict get $tracks $net track] $reach]
            set y0 [expr {$sign * $end}]
            set y1 [expr {$y + $sign * $track_width / 2.0}]
            set x0 [expr {$x - $stub_width / 2.0}]
            set x1 [expr {$x + $stub_width / 2.0}]
            paint_box metal1 $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
            paint_box via1 [expr {$x0 + $via_inset}] [expr {$y - $track_width / 2.0 + $via_inset}] \
                [expr {$x1 - $via_inset}] [expr {$y + $track_width / 2.0 - $via_inset}]
        }
    }

    # tracks
    dict for {net track} $tracks {
        set y [track_y [dict get $track channel] [dict get $track track] $reach]
        paint_box metal2 [dict get $track x0] [expr {$y - $track_width / 2.0}] \
            [dict get $track x1] [expr {$y + $track_width / 2.0}]
    }

    # guard ring around the row and both channels
    set high {top 0 bottom 0}
    dict for {net track} $tracks {
        set channel [dict get $track channel]
        dict set high $channel [expr {max([dict get $high $channel], abs([track_y $channel [dict get $track track] $reach]))}]
    }
    set in_top [expr {[dict get $high top] + $track_width / 2.0 + $guard_gap}]
    set in_bottom [expr {-[dict get $high bottom] - $track_width / 2.0 - $guard_gap}]
    set out_top [expr {$in_top + $guard_width}]
    set out_bottom [expr {$in_bottom - $guard_width}]
    set in_left [expr {[dict get [lindex $slots 0] x] - $implant_half_width - $guard_gap}]
    set in_right [expr {[dict get [lindex $slots end] x] + $implant_half_width + $guard_gap}]
    set out_left [expr {$in_left - $guard_width}]
    set out_right [expr {$in_right + $guard_width}]
    set sides [list \
        [list $out_left $out_bottom $out_right $in_bottom] \
        [list $out_left $in_top $out_right $out_top] \
        [list $out_left $out_bottom $in_left $out_top] \
        [list $in_right $out_bottom $out_right $out_top]]
    antler::magic::guard_ring $sides

    # both heads of each dummy tied to the ring's nearer side on metal1
    foreach segment $slots {
        dict with segment {}
        if {$resistor ne "dummy"} {
            continue
        }
        set body [expr {$length / 2.0}]
        if {$slot == 0} {
            set x0 $in_left
            set x1 [expr {$x + $pad_half_width}]
        } else {
            set x0 [expr {$x - $pad_half_width}]
            set x1 $in_right
        }
        paint_box metal1 $x0 [expr {$body - 0.025}] $x1 [expr {$body + $pad_reach}]
        paint_box metal1 $x0 [expr {-$body - $pad_reach}] $x1 [expr {-$body + 0.025}]
    }

    # ports on their tracks, vss on the ring's left side
    set index 1
    foreach net {vref va vb ve2} {
        set track [dict get $tracks $net]
        set y [track_y [dict get $track channel] [dict get $track track] $reach]
        set centre [expr {[lindex [dict get $track xs] 0]}]
        label_port $net metal2 $index [expr {$centre - $stub_width / 2.0}] [expr {$y - $track_width / 2.0}] \
            [expr {$centre + $stub_width / 2.0}] [expr {$y + $track_width / 2.0}]
        incr index
    }
    label_port vss metal1 $index $out_left -1.0 $in_left 1.0

    dict for {name offset} $offsets {
        puts [format "res_array layout: centroid of %s %+.4f um" $name $offset]
    }
    return [antler::magic::finish $root res_array]
}

antler::magic::run res_array
