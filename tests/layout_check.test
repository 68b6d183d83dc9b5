package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout layout_check.py]
set cases [file join $root tests cases]
set work [file join $root build test layout_check]
source [file join $root tests common.tcl]
source [file join $root design pnp_array.tcl]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}

proc layout_check {args} {
    global python script
    run_command $python $script {*}$args
}

# small layouts drawn at test time, each a PNP array and a resistor row in one cell
file delete -force $work
exec $python [file join $cases draw_layout_cases.py] $work \
    whole pnp_corner pnp_edge pnp_emitter_cut pnp_frame_unjoined \
    pnp_ring_step pnp_ring_side pnp_ring_unjoined \
    res_left res_right res_gap res_head_cut res_ring_step no_label no_devices 2>@1

proc drawn {name} {
    global work
    return [file join $work $name.gds]
}

set built [file join $root build gds pnp_array.gds]
set planned [join [lmap line [split [string trim $pnp_map] \n] {string trim $line}] \n]

test built-array {the built PNP array passes} -body {
    layout_check $built pnp_array vss
} -result {0 {pnp_array layout check: 25 PNP units in 1 arrays, 0 resistor segments in 0 rows, 0 faults: pass}}

test built-roles {the roles read from the built array's geometry are the design's map} -body {
    layout_check --roles $built pnp_array vss
} -result [list 0 $planned]

test whole {a whole array and a whole row, each in its ring, pass} -body {
    layout_check [drawn whole] block vss
} -result {0 {block layout check: 25 PNP units in 1 arrays, 6 resistor segments in 1 rows, 0 faults: pass}}

test whole-roles {the drawn array's roles are the design's map} -body {
    layout_check --roles [drawn whole] block vss
} -result [list 0 $planned]

test pnp-corner {a dummy left out at a corner fails at its slot} -body {
    layout_check [drawn pnp_corner] block vss
} -result {1 {block layout check: PNP array: dummy position row 0 col 0 at (0.135, 25.895) to (6.565, 32.325) um is empty
block layout check: 24 PNP units in 1 arrays, 6 resistor segments in 1 rows, 1 faults: fail}}

test pnp-edge {a dummy left out at an edge fails at its slot} -body {
    layout_check [drawn pnp_edge] block vss
} -result {1 {block layout check: PNP array: dummy position row 2 col 4 at (25.895, 13.015) to (32.325, 19.445) um is empty
block layout check: 24 PNP units in 1 arrays, 6 resistor segments in 1 rows, 1 faults: fail}}

test pnp-emitter-cut {a dummy whose emitter tie is cut fails} -body {
    layout_check [drawn pnp_emitter_cut] block vss
} -result {1 {block layout check: PNP array: dummy at (6.575, 25.895) to (13.005, 32.325) um has its emitter not tied to vss in metal
block layout check: 25 PNP units in 1 arrays, 6 resistor segments in 1 rows, 1 faults: fail}}

test pnp-frame-unjoined {dummies shorted whole but off vss in metal fail at every terminal} -body {
    layout_check [drawn pnp_frame_unjoined] block vss
} -match glob -result {1 {block layout check: PNP array: dummy at (0.135, 25.895) to (6.565, 32.325) um has its emitter not tied to vss in metal
block layout check: PNP array: dummy at (0.135, 25.895) to (6.565, 32.325) um has its base not tied to vss in metal
block layout check: PNP array: dummy at (0.135, 25.895) to (6.565, 32.325) um has its collector not tied to vss in metal
*
block layout check: 25 PNP units in 1 arrays, 6 resistor segments in 1 rows, 48 faults: fail}}

test pnp-ring-step {a PNP ring cut by one 5 nm step fails at the cut} -body {
    layout_check [drawn pnp_ring_step] block vss
} -result {1 {block layout check: PNP array: guard ring is not closed, gap at (-1.600, 20.000) to (-1.000, 20.005) um
block layout check: 25 PNP units in 1 arrays, 6 resistor segments in 1 rows, 1 faults: fail}}

test pnp-ring-side {a PNP ring with its left side left out fails along that side} -body {
    layout_check [drawn pnp_ring_side] block vss
} -result {1 {block layout check: PNP array: guard ring is not closed, gap at (-1.600, -1.000) to (-1.000, 33.460) um
block layout check: 25 PNP units in 1 arrays, 6 resistor segments in 1 rows, 1 faults: fail}}

test pnp-ring-unjoined {a ring that reaches vss only through its metal1, without contacts, fails} -body {
    layout_check [drawn pnp_ring_unjoined] block vss
} -result {1 {block layout check: PNP array: guard ring at (-1.600, -1.600) to (34.060, 34.060) um is not joined to vss in metal
block layout check: 25 PNP units in 1 arrays, 6 resistor segments in 1 rows, 1 faults: fail}}

test res-left {a row without its left dummy fails at its new end} -body {
    layout_check [drawn res_left] block vss
} -result {1 {block layout check: resistor row: no dummy at the left end, the end segment at (48.000, 0.000) to (49.000, 12.000) um is not tied to vss
block layout check: 25 PNP units in 1 arrays, 5 resistor segments in 1 rows, 1 faults: fail}}

test res-right {a row without its right dummy fails at its new end} -body {
    layout_check [drawn res_right] block vss
} -result {1 {block layout check: resistor row: no dummy at the right end, the end segment at (57.000, 0.000) to (58.000, 12.000) um is not tied to vss
block layout check: 25 PNP units in 1 arrays, 5 resistor segments in 1 rows, 1 faults: fail}}

test res-gap {a segment left out inside the row fails at its place} -body {
    layout_check [drawn res_gap] block vss
} -result {1 {block layout check: resistor row: position at (51.000, 0.000) to (52.000, 12.000) um is empty
block layout check: 25 PNP units in 1 arrays, 5 resistor segments in 1 rows, 1 faults: fail}}

test res-head-cut {an end dummy with one head untied fails at that head} -body {
    layout_check [drawn res_head_cut] block vss
} -result {1 {block layout check: resistor row: dummy at the left end has its top head not tied to vss in metal, head at (45.000, 10.000) to (46.000, 12.000) um
block layout check: 25 PNP units in 1 arrays, 6 resistor segments in 1 rows, 1 faults: fail}}

test res-ring-step {a row ring cut by one 5 nm step fails at the cut} -body {
    layout_check [drawn res_ring_step] block vss
} -result {1 {block layout check: resistor row: guard ring is not closed, gap at (62.000, 6.000) to (62.600, 6.005) um
block layout check: 25 PNP units in 1 arrays, 6 resistor segments in 1 rows, 1 faults: fail}}

# inputs that leave nothing to judge
test no-label {a cell without the vss label cannot pass} -body {
    layout_check [drawn no_label] block vss
} -result {2 {block layout check: block has no label vss on metal}}

test no-devices {a cell with a ring and no devices cannot pass} -body {
    layout_check [drawn no_devices] block vss
} -result {2 {block layout check: block has no PNP unit and no resistor segment}}

test no-cell {a GDS without the cell fails} -body {
    layout_check [drawn whole] nosuchcell vss
} -match glob -result {2 {nosuchcell layout check: * has no cell nosuchcell}}

test missing-gds {a missing GDS fails} -body {
    layout_check [file join $work nothere.gds] block vss
} -match glob -result {2 {block layout check: * cannot be read as GDS: Unable to open file*}}

test garbled-gds {a file that is not GDS fails} -body {
    layout_check [file join $cases garbled.sp] block vss
} -match glob -result {2 {block layout check: * cannot be read as GDS: *}}

test cut-gds {a GDS cut off mid-stream fails} -body {
    set channel [open [drawn whole] rb]
    set bytes [read $channel 2000]
    close $channel
    set path [file join $work cut.gds]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    layout_check $path block vss
} -match glob -result {2 {block layout check: * cannot be read as GDS: *}}

test usage {a call without its three arguments fails} -body {
    layout_check [drawn whole] block
} -result {2 {usage: layout_check.py [--roles] GDS CELL NET}}

test usage-option {an unknown option fails} -body {
    layout_check --map [drawn whole] block vss
} -result {2 {usage: layout_check.py [--roles] GDS CELL NET}}

cleanupTests
