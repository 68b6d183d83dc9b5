set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/antler/antler.tcl
source $root/lib/antler/magic.tcl
source $root/lib/antler/blocklayout.tcl
namespace import ::antler::magic::label_port
namespace import ::antler::block::rect ::antler::block::band ::antler::block::stack ::antler::block::um

# um
set cell_gap 1.0
set part_margin 0.5
set bridge_width 4.0
set bridge_overlap 0.3
set strap_overlap 2.0
set via_inset 0.05
set run_width 0.8
set spine_width 0.6
set spine_inset 0.225
set line_width 0.38
set bus_width 0.8
set supply_width 2.0
set tap_width 0.6
set tap_inset 0.165
set tap_gap 0.6
set device_gap 1.0
set su_line_rise 1.1
set well_margin 0.2

# ve2 trim: a metal2 meander in series between R1's foot and the e2 strap, which makes up for the
# wiring of Q1's own unit that the eight Q2 units share. Its 9.61 ohm of metal2 and its two via2
# rows add 10.49 ohm to ve2 in `bin/antler wiring` on the rc extraction. An even count of lines
# brings both ends back to the strap
set ve2_trim 9.61
set metal2_sheet 0.125
set trim_lines 4
set trim_width 0.3
set trim_pitch 0.57
set trim_clearance 0.25
set trim_via 1.6

# capm.11: a mim capacitor stands this far from metal3 of another net
set mim_clearance 1.34
# capm.8: a via2 under the bottom plate stands this far clear of the capacitor
set mim_via_clearance 0.15

# the unit's bounding box, diffusion, poly, contact strip centres and gate contact rows, in um
# about its origin
proc mos_measure {cell} {
    set bbox [antler::block::cell_bbox $cell]
    lassign $bbox x0 y0 x1 y1
    set diff [expr {[string match *pfet* $cell] ? "pdiff" : "ndiff"}]
    lassign [antler::block::layer_bbox $cell ${diff}c] sx0 - sx1 -
    set result [dict create bbox $bbox diff [antler::block::layer_bbox $cell $diff] \
        poly [antler::block::layer_bbox $cell poly] \
        strips [list [expr {$sx0 + 0.085}] [expr {$sx1 - 0.085}]] \
        top_row [antler::block::layer_bbox $cell polycont [list $x0 0 $x1 $y1]]]
    if {![catch {antler::block::layer_bbox $cell polycont [list $x0 $y0 $x1 0]} row]} {
        dict set result bottom_row $row
    }
    return $result
}

proc width_of {model} {
    if {![regexp {_([0-9]+)p([0-9]+)$} $model - whole part]} {
        error "no width in the name of $model"
    }
    return $whole.$part
}

proc row_centre {device key} {
    lassign [dict get $device $key] - y0 - y1
    return [expr {($y0 + $y1) / 2.0}]
}

# a tap on diffusion, local interconnect and metal1, contacted along its length; kind is n or p
proc tap {kind x0 y0 x1 y1} {
    global tap_inset
    foreach layer [list ${kind}subdiff locali metal1] {
        rect $layer $x0 $y0 $x1 $y1
    }
    foreach layer [list ${kind}subdiffcont viali] {
        rect $layer [expr {$x0 + $tap_inset}] [expr {$y0 + $tap_inset}] [expr {$x1 - $tap_inset}] [expr {$y1 - $tap_inset}]
    }
}

proc check_design {design} {
    dict with design {}
    set expected {pnp pnp_array {va ve2 vss} res res_array {vref va vb ve2 vss} amp error_amp {vdd_f vss vb va g bias}}
    if {[lrange $core_blocks 0 end] ne $expected} {
        error "the floorplan joins the arrays and the amplifier as '$expected', the design as '[lrange $core_blocks 0 end]'"
    }
    if {[lrange $core_ports 0 end] ne {vdd vss vref}} {
        error "the floorplan has the ports vdd vss vref, the design '$core_ports'"
    }
    set startup [dict create]
    foreach {name model units width length terminals} $startup_devices {
        dict set startup $name [dict create model $model units $units width $width length $length terminals $terminals]
    }
    set expected {su_p {su vref vdd_f vdd_f} su_n {su vref vss vss} su_pull {g su vss vss}}
    if {[lsort [dict keys $startup]] ne [lsort [dict keys $expected]]} {
        error "the floorplan holds the start-up devices [dict keys $expected], the design [dict keys $startup]"
    }
    foreach {name terminals} $expected {
        if {[dict get $startup $name terminals] ne $terminals} {
            error "the floorplan holds start-up device $name on $terminals, the design on [dict get $startup $name terminals]"
        }
        if {[dict get $startup $name units] != 1} {
            error "the floorplan holds one unit of $name, the design [dict get $startup $name units]"
        }
        set kind [expr {$name eq "su_p" ? "pfet" : "nfet"}]
        if {![string match *${kind}* [dict get $startup $name model]]} {
            error "the floorplan holds $name as a $kind, the design [dict get $startup $name model]"
        }
    }
    if {$pass_units < 1 || $copy_units < 1} {
        error "the floorplan holds pass and copy units, the design $pass_units and $copy_units"
    }
    return $startup
}

proc build {} {
    global root cell_gap part_margin bridge_width bridge_overlap strap_overlap via_inset run_width
    global spine_width spine_inset line_width bus_width supply_width tap_width tap_gap device_gap
    global su_line_rise well_margin mim_clearance mim_via_clearance
    global ve2_trim metal2_sheet trim_lines trim_width trim_pitch trim_clearance trim_via

    set design [antler::design::load $root/design/bandgap.tcl]
    set sizes [antler::design::load $root/design/bandgap.sizes.tcl {res_width r1_segments}]
    set startup [check_design $design]
    dict with design {}

    # a via1 on a contact strip of the narrowest start-up device has its metal1 pad as tall as
    # the strip, so that the two leave no notch
    set strip_cut [expr {[tcl::mathfunc::min {*}[lmap name [dict keys $startup] {dict get $startup $name width}]] - 0.12}]

    drc off
    snap internal
    antler::block::read_cells $root {res_array pnp_array error_amp}

    # pins and rings of the three cells
    set res_labels [dict create]
    foreach net {vref va vb ve2} {
        dict set res_labels $net [antler::block::label_box res_array $net]
    }
    set res_bbox [antler::block::cell_bbox res_array]
    set res_ring [antler::block::layer_bbox res_array metal1]
    set res_metal2 [antler::block::layer_bbox res_array metal2]
    set pnp_labels [dict create]
    foreach net {e1 e2} {
        dict set pnp_labels $net [antler::block::label_box pnp_array $net]
    }
    set pnp_bbox [antler::block::cell_bbox pnp_array]
    set pnp_ring [antler::block::layer_bbox pnp_array metal1]
    set pnp_metal2 [antler::block::layer_bbox pnp_array metal2]
    set amp_labels [dict create]
    foreach net {inp inn out bias vdd} {
        dict set amp_labels $net [antler::block::label_box error_amp $net]
    }
    set amp_bbox [antler::block::cell_bbox error_amp]
    set amp_ring [antler::block::layer_bbox error_amp metal1]

    # the tracks under the resistor array's pins, and the ring's inner edges level with vref
    set tracks [dict create]
    foreach net {va ve2 vb vref} {
        lassign [dict get $res_labels $net] x0 y0 x1 y1
        dict set tracks $net [antler::block::layer_bbox res_array metal2 \
            [list [expr {$x0 - 0.9}] [expr {$y0 + 0.05}] [expr {$x1 + 0.9}] [expr {$y1 - 0.05}]]]
    }
    lassign [dict get $res_labels vref] - vy0 - vy1
    set vref_y [expr {($vy0 + $vy1) / 2.0}]
    lassign $res_ring rx0 ry0 rx1 ry1
    set vref_right [lindex [antler::block::layer_bbox res_array metal2 \
        [list [expr {$rx1 - 8.0}] [expr {$vy0 + 0.05}] $rx1 [expr {$vy1 - 0.05}]]] 2]
    set res_inner_left [lindex [antler::block::layer_bbox res_array metal1 \
        [list $rx0 [expr {$vref_y - 0.1}] [expr {$rx0 + 2.0}] [expr {$vref_y + 0.1}]]] 2]
    set res_inner_right [lindex [antler::block::layer_bbox res_array metal1 \
        [list [expr {$rx1 - 2.0}] [expr {$vref_y - 0.1}] $rx1 [expr {$vref_y + 0.1}]]] 0]
    set res_top_side [antler::block::layer_bbox res_array metal1 \
        [list [expr {($rx0 + $rx1) / 2.0}] [expr {$ry1 - 1.2}] [expr {($rx0 + $rx1) / 2.0 + 0.5}] $ry1]]

    # generated devices
    lassign $filter_capacitor cap_model cap_width cap_length
    set cap [magic::gencell_makecell sky130::$cap_model w $cap_width l $cap_length]
    lassign $comp_capacitor comp_model comp_width comp_length
    set comp_cap [magic::gencell_makecell sky130::$comp_model w $comp_width l $comp_length]
    set caps [dict create]
    foreach {name cell} [list filter $cap comp $comp_cap] {
        # the bottom plate's metal3 is the cell's outline
        set m3 [antler::block::cell_bbox $cell]
        set capm [antler::block::layer_bbox $cell mimcap]
        dict set caps $name [dict create cell $cell m3 $m3 capm $capm \
            plate [antler::block::layer_bbox $cell metal4 $capm] metal4 [antler::block::layer_bbox $cell metal4]]
    }
    lassign $pass_unit pass_width pass_length
    set pass_cell [magic::gencell_makecell sky130::$pass_model w $pass_width l $pass_length nf 1 guard 0]
    set mos [dict create pass [mos_measure $pass_cell]]
    dict set mos pass cell $pass_cell
    foreach name {su_p su_n su_pull} {
        dict with startup $name {
            set options [expr {$name eq "su_p" ? {} : {botc 0}}]
            set cell [magic::gencell_makecell sky130::$model w $width l $length nf 1 guard 0 {*}$options]
        }
        dict set mos $name [mos_measure $cell]
        dict set mos $name cell $cell
    }

    load bandgap -silent
    antler::block::place res_array res 0 0

    # PNP array below the resistor array's va and ve2 pins. Each emitter strap covers its pin's
    # track and its column, and the array sits where the two straps are mirror images
    set va_x [antler::block::centre [dict get $tracks va] x]
    set ve2_x [antler::block::centre [dict get $tracks ve2] x]
    set e1_x [antler::block::centre [dict get $pnp_labels e1] x]
    set e2_x [antler::block::centre [dict get $pnp_labels e2] x]
    if {$va_x < $ve2_x || $e1_x < $e2_x} {
        error "the floorplan has va right of ve2 and e1 right of e2"
    }
    set pnp_x [expr {($va_x + $ve2_x - $e1_x - $e2_x) / 2.0}]
    set pnp_y [expr {[lindex $res_bbox 1] - $cell_gap - [lindex $pnp_bbox 3]}]
    antler::block::place pnp_array pnp $pnp_x $pnp_y
    set pnp_box [antler::block::moved $pnp_bbox $pnp_x $pnp_y]
    set pnp_ring [antler::block::moved $pnp_ring $pnp_x $pnp_y]
    foreach net [dict keys $pnp_labels] {
        dict set pnp_labels $net [antler::block::moved [dict get $pnp_labels $net] $pnp_x $pnp_y]
    }

    # amplifier below with its input pair at the bottom, so that g, bias and vdd_f reach it from
    # its top, and its inputs on the mirror axis of vb and va
    set vb_x [antler::block::centre [dict get $res_labels vb] x]
    set va_pin_x [antler::block::centre [dict get $res_labels va] x]
    set inp_x [antler::block::centre [dict get $amp_labels inp] x]
    set inn_x [antler::block::centre [dict get $amp_labels inn] x]
    if {abs($inp_x + $inn_x) > 0.01 || $inp_x > $inn_x} {
        error "the amplifier's inputs at $inp_x and $inn_x um are not mirror images with inp on the left"
    }
    set amp_x [expr {($vb_x + $va_pin_x) / 2.0}]
    set amp_y [expr {[lindex $pnp_box 1] - $cell_gap - [lindex $amp_bbox 3]}]
    antler::block::place error_amp amp $amp_x $amp_y
    set amp_box [antler::block::moved $amp_bbox $amp_x $amp_y]
    set amp_ring [antler::block::moved $amp_ring $amp_x $amp_y]
    foreach net [dict keys $amp_labels] {
        dict set amp_labels $net [antler::block::moved [dict get $amp_labels $net] $amp_x $amp_y]
    }
    set gap_y [expr {([lindex $pnp_box 1] + [lindex $amp_box 3]) / 2.0}]

    # emitter straps, each over its pin's whole track, the ve2 strap cut for its trim
    lassign [dict get $antler::block::contacts via2] - - via2_side via2_pad
    set trim_top [expr {[lindex $res_metal2 1] - $trim_clearance - $via2_pad / 2.0}]
    set trim_bottom [expr {$trim_top - ($trim_lines - 1) * $trim_pitch}]
    set pnp_metal2_top [expr {$pnp_y + [lindex $pnp_metal2 3]}]
    if {$trim_bottom - $via2_pad / 2.0 - $trim_clearance < $pnp_metal2_top} {
        error "the ve2 trim has no room between the arrays' metal2"
    }
    set straps [dict create]
    foreach net {va ve2} column {e1 e2} {
        lassign [dict get $tracks $net] tx0 ty0 tx1 ty1
        lassign [dict get $pnp_labels $column] cx0 - cx1 cy1
        set x0 [expr {min($tx0, $cx0)}]
        set x1 [expr {max($tx1, $cx1)}]
        if {$net eq "va"} {
            rect metal3 $x0 [expr {$cy1 - $strap_overlap}] $x1 $ty1
        } else {
            rect metal3 $x0 [expr {$trim_top - $via2_pad / 2.0}] $x1 $ty1
            rect metal3 $x0 [expr {$cy1 - $strap_overlap}] $x1 [expr {$trim_bottom + $via2_pad / 2.0}]
            set trim_x [expr {$x0 + ($trim_via + $via2_pad - $via2_side) / 2.0}]
        }
        rect via2 [expr {$tx0 + $via_inset}] [expr {$ty0 + $via_inset}] [expr {$tx1 - $via_inset}] [expr {$ty1 - $via_inset}]
        dict set straps $net [list $x0 $x1]
    }

    # ve2 trim, from the strap's upper piece out and back to its lower piece
    if {$trim_lines < 2 || $trim_lines % 2} {
        error "the ve2 trim needs an even count of lines, not $trim_lines"
    }
    set trim_length [expr {($ve2_trim / $metal2_sheet * $trim_width - ($trim_lines - 1) * $trim_pitch) / $trim_lines}]
    set fold_x [expr {$trim_x - $trim_length}]
    for {set k 0} {$k < $trim_lines} {incr k} {
        set y [expr {$trim_top - $k * $trim_pitch}]
        band metal2 $trim_width $trim_x $y $fold_x $y
        if {$k > 0} {
            set x [expr {$k % 2 ? $fold_x : $trim_x}]
            band metal2 $trim_width $x [expr {$y + $trim_pitch}] $x $y
        }
    }
    stack $trim_x $trim_top metal2 metal3 $trim_via 0
    stack $trim_x $trim_bottom metal2 metal3 $trim_via 0

    set strap_widths [lmap net {va ve2} {expr {[lindex [dict get $straps $net] 1] - [lindex [dict get $straps $net] 0]}}]
    if {abs([lindex $strap_widths 0] - [lindex $strap_widths 1]) > 0.001} {
        error "the emitter straps are $strap_widths um wide"
    }

    # amplifier inputs, both lanes reaching the same depth
    lassign [dict get $tracks va] tx0 ty0 tx1 ty1
    set via_length [expr {$tx1 - $tx0}]
    lassign [dict get $tracks vb] bx0 by0 bx1 by1
    rect metal3 $bx0 $by0 [expr {$bx0 + $via_length}] $by1
    rect via2 [expr {$bx0 + $via_inset}] [expr {$by0 + $via_inset}] [expr {$bx0 + $via_length - $via_inset}] [expr {$by1 - $via_inset}]
    set lane_end [expr {min([antler::block::centre [dict get $amp_labels inp] y], [antler::block::centre [dict get $amp_labels inn] y])}]
    lassign [dict get $amp_labels inp] - - inp_x1 -
    set lane_width [expr {$inp_x1 - [lindex [dict get $amp_labels inp] 0]}]
    set lanes [dict create vb [expr {$amp_x + $inp_x}] va [expr {$amp_x + $inn_x}]]
    set run_y [expr {($ty0 + $ty1) / 2.0}]
    set run_bottom [expr {$run_y - $run_width / 2.0}]
    set run_top [expr {$run_y + $run_width / 2.0}]
    dict for {net x} $lanes {
        set start [expr {$net eq "vb" ? $bx0 + $via_length : [lindex [dict get $straps va] 1]}]
        rect metal3 $start $run_bottom [expr {$x + ($net eq "vb" ? -1 : 1) * $lane_width / 2.0}] $run_top
        rect metal3 [expr {$x - $lane_width / 2.0}] $lane_end [expr {$x + $lane_width / 2.0}] $run_top
    }
    set vb_lane_edge [expr {[dict get $lanes vb] + $lane_width / 2.0}]
    set va_lane_edge [expr {[dict get $lanes va] - $lane_width / 2.0}]

    # vss bridges between the rings
    set bridges {}
    foreach x [list [expr {[lindex $pnp_ring 0] + 0.5}] [expr {[lindex $pnp_ring 2] - 0.5 - $bridge_width}]] {
        rect metal1 $x [expr {[lindex $pnp_ring 3] - $bridge_overlap}] [expr {$x + $bridge_width}] [expr {$ry0 + $bridge_overlap}]
        rect metal1 $x [expr {[lindex $amp_ring 3] - $bridge_overlap}] [expr {$x + $bridge_width}] [expr {[lindex $pnp_ring 1] + $bridge_overlap}]
        lappend bridges $x
    }

    # filter capacitors over the resistor array
    set block_left [expr {min([lindex $amp_box 0], [lindex $res_bbox 0])}]
    set block_right [expr {max([lindex $amp_box 2], [lindex $res_bbox 2])}]
    dict with caps filter {
        lassign $m3 mx0 my0 mx1 my1
        lassign $capm kx0 ky0 kx1 ky1
        lassign $plate px0 py0 px1 py1
    }
    set cap_pitch [expr {$mx1 - $mx0}]
    set row_width [expr {$filter_capacitor_units * $cap_pitch}]
    set row_left [expr {($block_left + $block_right - $row_width) / 2.0}]
    if {$row_left < $block_left} {
        error "the $filter_capacitor_units filter capacitors span [format %.2f $row_width] um, wider than the block"
    }
    set cap_y [expr {$run_top + $mim_clearance - $ky0}]
    set plates {}
    set via_x [expr {$kx1 + $mim_via_clearance + 0.15}]
    lassign $res_top_side - side_y0 - side_y1
    for {set k 0} {$k < $filter_capacitor_units} {incr k} {
        set x [expr {$row_left + $k * $cap_pitch - $mx0}]
        antler::block::place [dict get $caps filter cell] cf_[expr {$k + 1}] $x $cap_y
        lappend plates [list [expr {$x + $px0}] [expr {$cap_y + $py0}] [expr {$x + $px1}] [expr {$cap_y + $py1}]]

        # bottom plate to the ring's top side, beside the capacitor where a via2 may stand
        if {$x + $via_x > $rx0 + 0.5 && $x + $via_x < $rx1 - 0.5} {
            stack [expr {$x + $via_x}] [expr {($side_y0 + $side_y1) / 2.0}] metal1 metal3
        }
    }
    # top plates joined by a metal4 bus above the row, clear of each bottom plate's metal4 contact
    # strip, which stands between neighbouring top plates
    set strip_top [lindex [dict get $caps filter metal4] 3]
    set plate_bus [expr {$cap_y + max($my1, $strip_top + 0.3) + $bus_width / 2.0}]
    foreach plate $plates {
        set x [antler::block::centre $plate x]
        band metal4 $bus_width $x [expr {[lindex $plate 3] - 0.5}] $x $plate_bus
    }
    band metal4 $bus_width [antler::block::centre [lindex $plates 0] x] $plate_bus \
        [antler::block::centre [lindex $plates end] x] $plate_bus
    set cap_top [expr {$plate_bus + $bus_width / 2.0}]

    # middle band
    set band_top [expr {[lindex $res_bbox 1] - $part_margin}]
    set band_bottom [expr {[lindex $amp_box 3] + $part_margin}]
    set left_x0 [expr {$vb_lane_edge + $part_margin}]
    set left_x1 [expr {[lindex $pnp_box 0] - $part_margin}]
    set right_x0 [expr {[lindex $pnp_box 2] + $part_margin}]

    # vref spines inside the resistor array's ring
    set ref_y [expr {$band_top - $run_width / 2.0 - 0.1}]
    set spine_left [expr {$res_inner_left + $spine_inset + $spine_width / 2.0}]
    set spine_right [expr {$res_inner_right - $spine_inset - $spine_width / 2.0}]
    if {$fold_x - $trim_width / 2.0 < $spine_left + $spine_width / 2.0 + $trim_clearance} {
        error "the ve2 trim reaches the left vref spine"
    }
    lassign [dict get $tracks vref] vx0 vty0 vx1 vty1
    band metal2 $spine_width $spine_left $ref_y $spine_left $vref_y
    rect metal2 [expr {$spine_left - $spine_width / 2.0}] $vty0 [expr {$vx0 + 0.5}] $vty1
    rect metal2 [expr {$vref_right - 0.5}] $vty0 [expr {$spine_right + $spine_width / 2.0}] $vty1

    # supply filter resistor
    set unit [lindex [dict get $sizes r1_segments] 1]
    set res_width [dict get $sizes res_width]
    set rf [antler::block::resistor_row bandgap [antler::resarray::device $res_width] $res_width $unit \
        $filter_resistor_units $filter_resistor_dummies $left_x0 $band_top]
    lassign [dict get $rf ring] fx0 fy0 fx1 fy1

    # rf heads, vdd_f on top
    set active [dict get $rf active]
    foreach end {top bottom} {
        lassign [dict get [lindex $active 0] $end] hx0 hy0 - hy1
        lassign [dict get [lindex $active end] $end] - - hx1 -
        rect metal1 $hx0 $hy0 $hx1 $hy1
        dict set rf_bar $end [list $hx0 $hy0 $hx1 $hy1]
        foreach segment $active {
            stack [dict get $segment x] [antler::block::centre [dict get $segment $end] y] metal1 metal2
        }
    }
    lassign [dict get $rf_bar top] hx0 hy0 hx1 hy1
    set supply_y [expr {($hy0 + $hy1) / 2.0}]
    lassign [dict get $rf_bar bottom] vx0 vy0 vx1 vy1
    rect metal2 $vx0 [expr {($vy0 + $vy1) / 2.0 - 0.5}] $vx1 [expr {($vy0 + $vy1) / 2.0 + 0.5}]
    set vdd_pin [list $vx0 [expr {($vy0 + $vy1) / 2.0 - 0.5}] $vx1 [expr {($vy0 + $vy1) / 2.0 + 0.5}]]

    # rf ring to the resistor array's ring
    rect metal1 [expr {$fx0 + 0.5}] [expr {$fy1 - $bridge_overlap}] [expr {$fx0 + 0.5 + $bridge_width}] [expr {$ry0 + $bridge_overlap}]

    # pass column: su_p, the pass units, the copies. The units share their gate contact rows, so
    # that their gates are one poly
    set supply_x [expr {$fx1 + $part_margin + $supply_width / 2.0}]
    dict with mos pass {
        lassign $bbox ux0 uy0 ux1 uy1
        lassign $diff dx0 dy0 dx1 dy1
        lassign $strips s_dx d_dx
        set pitch [expr {[lindex $top_row 1] - [lindex $bottom_row 1]}]
    }
    dict with mos su_p {
        lassign $bbox sx0 sy0 sx1 sy1
        lassign $poly - spy0 - -
        lassign $diff sdx0 - - -
        lassign $strips su_s su_d
    }
    set ntap_x1 [expr {$supply_x + $supply_width / 2.0 + $part_margin + $well_margin + $tap_width}]
    set column_x [expr {$ntap_x1 + $tap_gap - min($dx0, $sdx0)}]
    set ntap_x0 [expr {$ntap_x1 - $tap_width}]
    set drain_x [expr {$column_x + $d_dx}]
    set su_y [expr {$ref_y - $run_width / 2.0 - $tap_width - $sy1}]
    set first_y [expr {$su_y + $spy0 - $device_gap - [lindex [dict get $mos pass poly] 3]}]
    set units [expr {$pass_units + $copy_units}]
    set unit_ys {}
    for {set k 0} {$k < $units} {incr k} {
        lappend unit_ys [expr {$first_y - $k * $pitch}]
    }
    set column_bottom [expr {[lindex $unit_ys end] + $uy0}]
    if {$column_bottom < $band_bottom} {
        error "the pass column reaches [format %.2f $column_bottom] um, below the band"
    }
    antler::block::place [dict get $mos su_p cell] su_p_1 $column_x $su_y
    set names {}
    for {set k 1} {$k <= $units} {incr k} {
        lappend names [expr {$k <= $pass_units ? "pass_$k" : "copy_[expr {$k - $pass_units}]"}]
    }
    foreach y $unit_ys name $names {
        antler::block::place [dict get $mos pass cell] $name $column_x $y
    }
    set well_top [expr {$su_y + $sy1}]
    set well_right [expr {$column_x + max($ux1, $sx1)}]
    tap n $ntap_x0 $column_bottom $ntap_x1 $well_top
    rect nwell [expr {$ntap_x0 - $well_margin}] [expr {$column_bottom - $well_margin}] $well_right [expr {$well_top + $well_margin}]
    foreach y [concat $su_y $unit_ys] source [concat $su_s [lrepeat $units $s_dx]] drain [concat $su_d [lrepeat $units $d_dx]] {
        rect metal1 $ntap_x1 [expr {$y - 0.15}] [expr {$column_x + $source + 0.115}] [expr {$y + 0.15}]
        stack [expr {$column_x + $drain}] $y metal1 metal2 0 $strip_cut
    }
    set su_drain_x [expr {$column_x + $su_d}]

    # pass drains to vref
    set pass_ys [lrange $unit_ys 0 [expr {$pass_units - 1}]]
    band metal2 $line_width $drain_x [lindex $pass_ys 0] $drain_x [lindex $pass_ys end]
    stack $drain_x [lindex $pass_ys 0] metal2 metal3
    band metal3 $bus_width $drain_x [lindex $pass_ys 0] $drain_x $ref_y

    # pass gates
    set top_gate [expr {[lindex $unit_ys 0] + [row_centre [dict get $mos pass] top_row]}]
    set bottom_gate [expr {[lindex $unit_ys end] + [row_centre [dict get $mos pass] bottom_row]}]
    band metal2 $line_width $column_x $top_gate $column_x $bottom_gate
    stack $column_x $top_gate metal1 metal2
    foreach y $unit_ys {
        stack $column_x [expr {$y + [row_centre [dict get $mos pass] bottom_row]}] metal1 metal2
    }
    stack $column_x $bottom_gate metal2 metal4

    # su_p's gate up to vref
    set su_gate_y [expr {$su_y + [row_centre [dict get $mos su_p] top_row]}]
    stack $column_x $su_gate_y metal1 metal3
    band metal3 $bus_width $column_x $su_gate_y $column_x $ref_y

    # start-up nfets over a p-tap strip
    dict with mos su_n {
        lassign $bbox nx0 ny0 nx1 ny1
        lassign $strips n_s n_d
        lassign $diff - ndy0 - ndy1
    }
    dict with mos su_pull {
        lassign $bbox qx0 - qx1 -
        lassign $strips q_s q_d
        lassign $diff - qdy0 - qdy1
    }
    # with gate contacts on top only, the generator lifts the gate and lowers the diffusion
    set n_y [expr {$su_y + ($ndy0 + $ndy1) / 2.0}]
    set q_y [expr {$su_y + ($qdy0 + $qdy1) / 2.0}]
    set su_n_x [expr {$well_right + $device_gap - $nx0}]
    set su_pull_x [expr {$su_n_x + $nx1 + $device_gap - $qx0}]
    if {$su_pull_x + $qx1 > $left_x1} {
        error "the start-up devices reach [format %.2f [expr {$su_pull_x + $qx1}]] um, into the PNP array"
    }
    antler::block::place [dict get $mos su_n cell] su_n_1 $su_n_x $su_y
    antler::block::place [dict get $mos su_pull cell] su_pull_1 $su_pull_x $su_y
    set ptap_y1 [expr {$su_y + $ndy0 - $tap_gap}]
    set ptap_y0 [expr {$ptap_y1 - $tap_width}]
    tap p [expr {$su_n_x + $nx0}] $ptap_y0 [expr {$su_pull_x + $qx1}] $ptap_y1
    rect metal1 [expr {$su_pull_x + $qx1 - 0.5}] $ptap_y0 [expr {[lindex $pnp_ring 0] + $bridge_overlap}] $ptap_y1
    foreach x [list [expr {$su_n_x + $n_s}] [expr {$su_pull_x + $q_s}]] {
        rect metal1 [expr {$x - 0.115}] $ptap_y1 [expr {$x + 0.115}] $n_y
    }

    # su_n's gate to vref
    set su_n_gate [expr {$su_y + [row_centre [dict get $mos su_n] top_row]}]
    stack $su_n_x $su_n_gate metal1 metal3
    band metal3 $bus_width $su_n_x $su_n_gate $su_n_x $ref_y

    # su
    set su_line [expr {$su_y + $su_line_rise}]
    set pull_gate [expr {$su_y + [row_centre [dict get $mos su_pull] top_row]}]
    band metal2 $line_width $su_drain_x $su_line $su_pull_x $su_line
    band metal2 $line_width $su_drain_x $su_y $su_drain_x $su_line
    stack [expr {$su_n_x + $n_d}] $n_y metal1 metal2 0 $strip_cut
    band metal2 $line_width [expr {$su_n_x + $n_d}] $n_y [expr {$su_n_x + $n_d}] $su_line
    stack $su_pull_x $pull_gate metal1 metal2
    band metal2 $line_width $su_pull_x $pull_gate $su_pull_x $su_line

    # vref run, over the vb lane to the left spine
    set ref_x0 [expr {$left_x0 + $bus_width / 2.0}]
    band metal3 $run_width $ref_x0 $ref_y $su_n_x $ref_y
    stack $ref_x0 $ref_y metal2 metal3
    band metal2 $spine_width $spine_left $ref_y $ref_x0 $ref_y

    # vdd_f to the n-tap, the filter capacitors and the amplifier
    band metal2 $line_width $hx0 $supply_y [expr {$ntap_x0 + $tap_width / 2.0}] $supply_y
    stack [expr {$ntap_x0 + $tap_width / 2.0}] $supply_y metal1 metal2
    stack $supply_x $supply_y metal2 metal4
    set amp_ntap_y [antler::block::centre [dict get $amp_labels vdd] y]
    set probe [list [expr {$supply_x - $amp_x - 0.2}] [expr {$amp_ntap_y - $amp_y - 0.2}] \
        [expr {$supply_x - $amp_x + 0.2}] [expr {$amp_ntap_y - $amp_y + 0.2}]]
    if {[catch {antler::block::layer_bbox error_amp metal1 $probe}]} {
        error "the amplifier has no n-tap metal1 under the vdd_f drop at [format %.2f $supply_x] um"
    }
    load bandgap -silent
    rect metal4 [expr {$supply_x - $supply_width / 2.0}] [expr {$amp_ntap_y - 0.25}] \
        [expr {$supply_x + $supply_width / 2.0}] [expr {[lindex [lindex $plates 0] 1] + 0.5}]
    stack $supply_x $amp_ntap_y metal1 metal4

    # compensation capacitor as far from the va lane as it goes, over its resistor row
    dict with caps comp {
        lassign $m3 cx0 cy0 cx1 cy1
        lassign $capm ckx0 cky0 ckx1 cky1
        lassign $plate cpx0 cpy0 cpx1 cpy1
    }
    set comp_x [expr {$right_x0 - $cx0}]
    set comp_y [expr {min($band_top - $cy1, $run_bottom - $mim_clearance - $cky1)}]
    if {$comp_x + $ckx1 > $va_lane_edge - $mim_clearance || $comp_y + $cy0 < $band_bottom} {
        error "the compensation capacitor does not fit right of the PNP array"
    }
    antler::block::place $comp_cap cc $comp_x $comp_y
    set comp_plate [list [expr {$comp_x + $cpx0}] [expr {$comp_y + $cpy0}] [expr {$comp_x + $cpx1}] [expr {$comp_y + $cpy1}]]
    lassign $comp_resistor comp_r_model comp_r_length
    set comp_r_width [width_of $comp_r_model]
    set row_width [antler::block::row_width $comp_r_width [expr {1 + $comp_resistor_dummies}]]
    set cr [antler::block::resistor_row bandgap $comp_r_model $comp_r_width $comp_r_length 1 $comp_resistor_dummies \
        [expr {$comp_x + $cx1 - $row_width}] $band_top]
    set comp_segment [lindex [dict get $cr active] 0]
    lassign [dict get $cr ring] crx0 cry0 crx1 cry1
    rect metal1 [expr {$crx0 + 0.5}] [expr {$cry1 - $bridge_overlap}] [expr {$crx0 + 0.5 + 2.0}] [expr {$ry0 + $bridge_overlap}]

    # comp resistor heads, vref on top
    set x [dict get $comp_segment x]
    set top_y [antler::block::centre [dict get $comp_segment top] y]
    set bottom_y [antler::block::centre [dict get $comp_segment bottom] y]
    stack $x $top_y metal1 metal2
    band metal2 $line_width $x $top_y $spine_right $top_y
    band metal2 $spine_width $spine_right $top_y $spine_right $vref_y
    stack $x $bottom_y metal1 metal2
    set plate_via [expr {$comp_x + $ckx1 + $mim_via_clearance + 0.15}]
    band metal2 $line_width $x $bottom_y $plate_via $bottom_y
    stack $plate_via $bottom_y metal2 metal3

    # g along the gap under the PNP array, clear of the emitter columns
    set out_box [dict get $amp_labels out]
    set out_x [antler::block::centre $out_box x]
    stack $out_x [antler::block::centre $out_box y] metal3 metal4
    band metal4 $bus_width $out_x [antler::block::centre $out_box y] $out_x [expr {[lindex $comp_plate 1] + 0.5}]
    band metal4 $bus_width $column_x $gap_y $out_x $gap_y
    band metal4 $bus_width $column_x $bottom_gate $column_x $gap_y
    set pull_drain [expr {$su_pull_x + $q_d}]
    stack $pull_drain $q_y metal1 metal4 0 $strip_cut
    band metal4 $bus_width $pull_drain $q_y $pull_drain $gap_y

    # bias
    set bias_box [dict get $amp_labels bias]
    set bias_y [antler::block::centre $bias_box y]
    set bias_x [expr {($supply_x + $supply_width / 2.0 + $column_x) / 2.0}]
    if {$bias_x - $bus_width / 2.0 < $supply_x + $supply_width / 2.0 + 0.3
            || $bias_x + $bus_width / 2.0 > $column_x - 0.55} {
        error "bias has no room between the vdd_f drop and the pass gates"
    }
    set copy_ys [lrange $unit_ys $pass_units end]
    band metal2 $line_width $drain_x [lindex $copy_ys 0] $drain_x [lindex $copy_ys end]
    set copy_y [lindex $copy_ys end]
    stack $drain_x $copy_y metal2 metal4
    stack $bias_x $bias_y metal2 metal4
    band metal4 $bus_width $drain_x $copy_y $bias_x $copy_y
    band metal4 $bus_width $bias_x $copy_y $bias_x $bias_y

    # ports, and vdd_f named on its metal
    set block_top [expr {max($cap_top, [lindex $res_bbox 3])}]
    label_port vdd metal2 1 {*}[lmap value $vdd_pin {um $value}]
    set x [lindex $bridges 1]
    label_port vss metal1 2 [um $x] [um [lindex $pnp_ring 3]] [um [expr {$x + $bridge_width}]] [um $ry0]
    label_port vref metal2 3 [um [expr {$spine_left - $spine_width / 2.0}]] [um [expr {$ref_y - 0.3}]] \
        [um [expr {$spine_left + $spine_width / 2.0}]] [um [expr {$ref_y + 0.3}]]
    box [um [expr {$hx0}]]um [um [expr {$supply_y - 0.19}]]um [um [expr {$hx0 + 1.0}]]um [um [expr {$supply_y + 0.19}]]um
    label vdd_f c metal2

    set width [expr {$block_right - $block_left}]
    set height [expr {$block_top - [lindex $amp_box 1]}]
    puts [format "bandgap layout: %.2f um by %.2f um, %.1f um2" $width $height [expr {$width * $height}]]
    return [antler::block::finish $root bandgap]
}

antler::magic::run bandgap
