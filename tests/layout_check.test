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

# the check run with an exception planted at one stage
proc crash {stage args} {
    global python script cases
    run_command $python [file join $cases planted_crash.py] $stage $script {*}$args
}

# small layouts drawn at test time, each a PNP array and a resistor row in one cell
file delete -force $work
exec $python [file join $cases draw_layout_cases.py] $work \
    whole pnp_corner pnp_edge pnp_emitter_cut pnp_frame_unjoined pnp_ring_step pnp_ring_side \
    pnp_ring_unjoined pnp_ring_bare pnp_ring_no_mcon pnp_via2_missing pnp_q1_swapped \
    pnp_q1_offset_in pnp_q1_offset_out pnp_q2_offset_in pnp_q2_offset_out pnp_dummy_small \
    pnp_dummy_size_in pnp_dummy_size_out res_left res_right res_gap res_head_cut res_ring_step \
    res_ring_metal_cut res_ring_metal_step res_ring_bare res_ring_no_contacts \
    res_ring_contacts_in res_ring_contacts_out res_reach_in res_reach_out res_dummy_short \
    res_dummy_narrow res_dummy_device res_dummy_long_in res_dummy_long_out res_dummy_wide_in \
    res_dummy_wide_out res_swapped res_centroid_in res_centroid_out res_break_in res_break_out \
    res_spacing_in res_spacing_out res_dummy_island res_ring_notch no_label \
    no_devices no_emitter_pin 2>@1

# small amplifiers drawn at test time, an input pair quad and a load row in one ring
exec $python [file join $cases draw_amp_cases.py] $work \
    amp_whole amp_swapped amp_centroid_in amp_centroid_out amp_unit_missing amp_width_in amp_width_out \
    amp_width_out_inp amp_pair_dummy_missing amp_dummy_far_in amp_dummy_far_out amp_dummy_narrow \
    amp_dummy_long_in amp_dummy_long_out amp_dummy_fingers amp_dummy_device amp_dummy_gate_untied \
    amp_load_swapped amp_load_dummy_missing amp_load_dummy_untied amp_ring_gap amp_ring_side \
    amp_no_pair_label 2>@1

# small blocks drawn at test time, the PNP array, the core row and the amplifier as subcells whose
# pins are not in the top cell, beside the core row a filter row and below it a compensation row
# drawn flat, and vdd_f a plain label
exec $python [file join $cases draw_block_cases.py] $work \
    block_whole block_flat block_filter_dummy_missing block_filter_ring_gap block_no_well_label \
    block_pnp_corner block_pnp_q1_swapped block_pnp_q1_low block_core_swapped block_pair_swapped \
    block_vb_unrouted block_emitters_joined block_well_shorted block_core_links_joined 2>@1

proc drawn {name} {
    global work
    return [file join $work $name.gds]
}

set planned [join [lmap line [split [string trim $pnp_map] \n] {string trim $line}] \n]

test built-array {the built PNP array passes} -body {
    layout_check [file join $root build gds pnp_array.gds] pnp_array vss
} -result {0 {pnp_array layout check: 25 PNP units in 1 arrays, 0 resistor segments in 0 rows, 0 faults: pass}}

test built-row {the built resistor row passes} -body {
    layout_check [file join $root build gds res_array.gds] res_array vss
} -result {0 {res_array layout check: 0 PNP units in 0 arrays, 42 resistor segments in 1 rows, 0 faults: pass}}

test built-amp {the built amplifier passes} -body {
    layout_check [file join $root build gds error_amp.gds] error_amp vss vdd
} -result {0 {error_amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 25 MOS devices, 0 faults: pass}}

test built-amp-no-well {the built amplifier without its well net cannot pass} -body {
    layout_check [file join $root build gds error_amp.gds] error_amp vss
} -result {2 {error_amp layout check: error_amp has pfet devices and no well net was given}}

test built-roles {the roles read from the built array's emitter pins are the design's map} -body {
    layout_check --roles [file join $root build gds pnp_array.gds] pnp_array vss
} -result [list 0 $planned]

test whole-roles {the drawn array's roles are the design's map} -body {
    layout_check --roles [drawn whole] block vss
} -result [list 0 $planned]

test swapped-roles {Q1 is the unit that reaches e1, wherever it stands} -body {
    layout_check --roles [drawn pnp_q1_swapped] block vss
} -result {0 {d d d d d
d 2 1 2 d
d 2 2 2 d
d 2 2 2 d
d d d d d}}

test whole {a whole array and a whole row, each in a ring whose four sides differ, pass} -body {
    layout_check [drawn whole] block vss
} -result {0 {block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 0 faults: pass}}

test pnp-corner {a dummy left out at a corner fails at its slot} -body {
    layout_check [drawn pnp_corner] block vss
} -result {1 {block layout check: PNP array: dummy position row 0 col 0 at (0.200, 25.960) to (6.500, 32.260) um is empty
block layout check: 24 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test pnp-edge {a dummy left out at an edge fails at its slot} -body {
    layout_check [drawn pnp_edge] block vss
} -result {1 {block layout check: PNP array: dummy position row 2 col 4 at (25.960, 13.080) to (32.260, 19.380) um is empty
block layout check: 24 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test pnp-emitter-cut {a dummy whose emitter tie is cut fails} -body {
    layout_check [drawn pnp_emitter_cut] block vss
} -result {1 {block layout check: PNP array: dummy at (6.640, 25.960) to (12.940, 32.260) um has its emitter not tied to vss in metal
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test pnp-frame-unjoined {dummies shorted whole but off vss in metal fail at every terminal} -body {
    layout_check [drawn pnp_frame_unjoined] block vss
} -match glob -result {1 {block layout check: PNP array: dummy at (0.200, 25.960) to (6.500, 32.260) um has its emitter not tied to vss in metal
block layout check: PNP array: dummy at (0.200, 25.960) to (6.500, 32.260) um has its base not tied to vss in metal
block layout check: PNP array: dummy at (0.200, 25.960) to (6.500, 32.260) um has its collector not tied to vss in metal
*
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 48 faults: fail}}

test pnp-ring-step {a PNP ring whose tap is cut by one 5 nm step fails at the cut} -body {
    layout_check [drawn pnp_ring_step] block vss
} -result {1 {block layout check: PNP array: guard ring is not closed, gap at (-1.600, 20.000) to (-1.000, 20.005) um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test pnp-ring-side {a PNP ring with its left side left out fails along that side} -body {
    layout_check [drawn pnp_ring_side] block vss
} -result {1 {block layout check: PNP array: guard ring is not closed, gap at (-1.600, -1.100) to (-0.800, 33.760) um
block layout check: PNP array: guard ring li1 is broken on its left side at (-1.600, -1.100) to (-0.800, 33.760) um
block layout check: PNP array: guard ring has no licon for 35.490 um on its left side, at (-1.600, -1.365) to (-0.800, 34.125) um
block layout check: PNP array: guard ring has no mcon for 35.490 um on its left side, at (-1.600, -1.365) to (-0.800, 34.125) um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 4 faults: fail}}

test pnp-ring-unjoined {a ring without mcon, whose metal1 alone is on vss, fails} -body {
    layout_check [drawn pnp_ring_unjoined] block vss
} -result {1 {block layout check: PNP array: guard ring has no mcon for 36.460 um on its left side, at (-1.600, -1.800) to (-1.000, 34.660) um
block layout check: PNP array: guard ring has no mcon for 36.460 um on its right side, at (33.660, -1.800) to (34.460, 34.660) um
block layout check: PNP array: guard ring has no mcon for 36.060 um on its bottom side, at (-1.600, -1.800) to (34.460, -1.100) um
block layout check: PNP array: guard ring has no mcon for 36.060 um on its top side, at (-1.600, 33.760) to (34.460, 34.660) um
block layout check: PNP array: guard ring at (-1.600, -1.800) to (34.460, 34.660) um is not joined to vss in metal
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 5 faults: fail}}

test pnp-ring-bare {a PNP ring side of bare tap fails on its li1 and both contact rows} -body {
    layout_check [drawn pnp_ring_bare] block vss
} -result {1 {block layout check: PNP array: guard ring li1 is broken on its right side at (33.660, -1.100) to (34.460, 33.760) um
block layout check: PNP array: guard ring has no licon for 35.490 um on its right side, at (33.660, -1.365) to (34.460, 34.125) um
block layout check: PNP array: guard ring has no mcon for 35.490 um on its right side, at (33.660, -1.365) to (34.460, 34.125) um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 3 faults: fail}}

test pnp-ring-no-mcon {a PNP ring side without its mcon row fails} -body {
    layout_check [drawn pnp_ring_no_mcon] block vss
} -result {1 {block layout check: PNP array: guard ring has no mcon for 35.190 um on its bottom side, at (-1.215, -1.800) to (33.975, -1.100) um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test pnp-via2-missing {a Q2 unit that reaches e2 without its via2 fails on its emitter path} -body {
    layout_check [drawn pnp_via2_missing] block vss
} -result {1 {block layout check: PNP array: Q2 unit at (6.640, 19.520) to (12.940, 25.820) um reaches e2 through 1 licon, 1 mcon, 1 via, 0 via2, where the other core units have 1 licon, 1 mcon, 1 via, 1 via2
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test pnp-q1-swapped {Q1 swapped with the Q2 above it fails at its place} -body {
    layout_check [drawn pnp_q1_swapped] block vss
} -result {1 {block layout check: PNP array: Q1 at (13.080, 19.520) to (19.380, 25.820) um is 6.440 um from the array's centre at (16.230, 16.230) um, over 0.050 um
block layout check: PNP array: the centroid of Q2 at (16.230, 15.425) um is 0.805 um from the array's centre at (16.230, 16.230) um, over 0.050 um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 2 faults: fail}}

test pnp-q1-offset-in {Q1 0.050 um from the array's centre passes} -body {
    layout_check [drawn pnp_q1_offset_in] block vss
} -result {0 {block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 0 faults: pass}}

test pnp-q1-offset-out {Q1 0.055 um from the array's centre fails} -body {
    layout_check [drawn pnp_q1_offset_out] block vss
} -result {1 {block layout check: PNP array: Q1 at (13.135, 13.080) to (19.435, 19.380) um is 0.055 um from the array's centre at (16.230, 16.230) um, over 0.050 um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test pnp-q2-offset-in {the centroid of Q2 0.050 um from the array's centre passes} -body {
    layout_check [drawn pnp_q2_offset_in] block vss
} -result {0 {block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 0 faults: pass}}

test pnp-q2-offset-out {the centroid of Q2 0.055 um from the array's centre fails} -body {
    layout_check [drawn pnp_q2_offset_out] block vss
} -result {1 {block layout check: PNP array: the centroid of Q2 at (16.285, 16.230) um is 0.055 um from the array's centre at (16.230, 16.230) um, over 0.050 um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test pnp-dummy-small {a dummy with a smaller emitter fails} -body {
    layout_check [drawn pnp_dummy_small] block vss
} -result {1 {block layout check: PNP array: dummy at (6.640, 25.960) to (12.940, 32.260) um has an emitter of 2.400 by 2.400 um, the core units 3.400 by 3.400 um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test pnp-dummy-size-in {a dummy emitter 0.010 um larger passes} -body {
    layout_check [drawn pnp_dummy_size_in] block vss
} -result {0 {block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 0 faults: pass}}

test pnp-dummy-size-out {a dummy emitter 0.015 um larger fails} -body {
    layout_check [drawn pnp_dummy_size_out] block vss
} -result {1 {block layout check: PNP array: dummy at (6.640, 25.960) to (12.940, 32.260) um has an emitter of 3.415 by 3.415 um, the core units 3.400 by 3.400 um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-left {a row without its left dummy fails at its new end} -body {
    layout_check [drawn res_left] block vss
} -result {1 {block layout check: resistor row: no dummy at the left end, the end segment at (48.000, 0.000) to (49.000, 12.000) um is not tied to vss
block layout check: 25 PNP units in 1 arrays, 7 resistor segments in 1 rows, 1 faults: fail}}

test res-right {a row without its right dummy fails at its new end} -body {
    layout_check [drawn res_right] block vss
} -result {1 {block layout check: resistor row: no dummy at the right end, the end segment at (63.000, 0.000) to (64.000, 12.000) um is not tied to vss
block layout check: 25 PNP units in 1 arrays, 7 resistor segments in 1 rows, 1 faults: fail}}

test res-gap {a segment left out inside the row fails at its place and breaks R2b} -body {
    layout_check [drawn res_gap] block vss
} -result {1 {block layout check: resistor row: no chain of segments joins vref to vb for R2b
block layout check: resistor row: position at (51.000, 0.000) to (52.000, 12.000) um is empty
block layout check: 25 PNP units in 1 arrays, 7 resistor segments in 1 rows, 2 faults: fail}}

test res-head-cut {an end dummy with one head untied fails at that head} -body {
    layout_check [drawn res_head_cut] block vss
} -result {1 {block layout check: resistor row: dummy at the left end has its top head not tied to vss in metal, head at (45.000, 10.000) to (46.000, 12.000) um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-ring-step {a row ring whose tap is cut by one 5 nm step fails at the cut} -body {
    layout_check [drawn res_ring_step] block vss
} -result {1 {block layout check: resistor row: guard ring is not closed, gap at (68.100, 6.000) to (68.800, 6.005) um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-ring-metal-cut {a row ring side with its metal1 cut by 1 um over whole tap fails} -body {
    layout_check [drawn res_ring_metal_cut] block vss
} -result {1 {block layout check: resistor row: guard ring metal1 is broken on its right side at (68.100, 6.000) to (68.800, 7.000) um
block layout check: resistor row: guard ring has no mcon for 1.400 um on its right side, at (68.100, 5.800) to (68.800, 7.200) um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 2 faults: fail}}

test res-ring-metal-step {a row ring side with its metal1 cut by one 5 nm step fails} -body {
    layout_check [drawn res_ring_metal_step] block vss
} -result {1 {block layout check: resistor row: guard ring metal1 is broken on its right side at (68.100, 6.000) to (68.800, 6.005) um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-ring-notch {a ring side with its metal1 notched to half width, still whole along it, passes} -body {
    layout_check [drawn res_ring_notch] block vss
} -result {0 {block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 0 faults: pass}}

test res-ring-bare {a row ring side of bare tap fails on li1, metal1 and both contact rows} -body {
    layout_check [drawn res_ring_bare] block vss
} -result {1 {block layout check: resistor row: guard ring li1 is broken on its top side at (44.000, 16.400) to (68.100, 17.300) um
block layout check: resistor row: guard ring metal1 is broken on its top side at (44.000, 16.400) to (68.100, 17.300) um
block layout check: resistor row: guard ring has no licon for 24.580 um on its top side, at (43.785, 16.400) to (68.365, 17.300) um
block layout check: resistor row: guard ring has no mcon for 24.580 um on its top side, at (43.785, 16.400) to (68.365, 17.300) um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 4 faults: fail}}

test res-ring-no-contacts {a row ring side without licon and mcon fails on both rows} -body {
    layout_check [drawn res_ring_no_contacts] block vss
} -result {1 {block layout check: resistor row: guard ring has no licon for 21.380 um on its left side, at (43.400, -4.615) to (44.000, 16.765) um
block layout check: resistor row: guard ring has no mcon for 21.380 um on its left side, at (43.400, -4.615) to (44.000, 16.765) um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 2 faults: fail}}

test res-ring-contacts-in {a ring side with 1.000 um free of licon passes} -body {
    layout_check [drawn res_ring_contacts_in] block vss
} -result {0 {block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 0 faults: pass}}

test res-ring-contacts-out {a ring side with 1.005 um free of licon fails} -body {
    layout_check [drawn res_ring_contacts_out] block vss
} -result {1 {block layout check: resistor row: guard ring has no licon for 1.005 um on its top side, at (55.000, 16.400) to (56.005, 17.300) um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-reach-in {a ring side 6.000 um out, two steps, belongs to the row and leaves its corners open} -body {
    layout_check [drawn res_reach_in] block vss
} -result {1 {block layout check: resistor row: no dummy at the right end, the end segment at (66.000, 0.000) to (67.000, 12.000) um is not tied to vss
block layout check: resistor row: guard ring is not closed, gap at (68.100, -5.100) to (73.000, -4.300) um
block layout check: resistor row: guard ring is not closed, gap at (68.100, 16.400) to (73.000, 17.300) um
block layout check: resistor row: guard ring li1 is broken on its bottom side at (68.100, -5.100) to (73.000, -4.300) um
block layout check: resistor row: guard ring li1 is broken on its top side at (68.100, 16.400) to (73.000, 17.300) um
block layout check: resistor row: guard ring metal1 is broken on its bottom side at (68.100, -5.100) to (73.000, -4.300) um
block layout check: resistor row: guard ring metal1 is broken on its top side at (68.100, 16.400) to (73.000, 17.300) um
block layout check: resistor row: guard ring has no licon for 5.455 um on its bottom side, at (67.810, -5.100) to (73.265, -4.300) um
block layout check: resistor row: guard ring has no licon for 5.455 um on its top side, at (67.810, 16.400) to (73.265, 17.300) um
block layout check: resistor row: guard ring has no mcon for 5.455 um on its bottom side, at (67.810, -5.100) to (73.265, -4.300) um
block layout check: resistor row: guard ring has no mcon for 5.455 um on its top side, at (67.810, 16.400) to (73.265, 17.300) um
block layout check: resistor row: guard ring at (73.000, -5.100) to (73.700, 17.300) um is not joined to vss in metal
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 12 faults: fail}}

test res-reach-out {a ring side 6.005 um out belongs to no array, so the row's right side is missing} -body {
    layout_check [drawn res_reach_out] block vss
} -result {1 {block layout check: resistor row: no dummy at the right end, the end segment at (66.000, 0.000) to (67.000, 12.000) um is not tied to vss
block layout check: resistor row: guard ring is not closed, gap at (67.500, -4.300) to (68.100, 16.400) um
block layout check: resistor row: guard ring li1 is broken on its right side at (67.500, -4.300) to (68.100, 16.400) um
block layout check: resistor row: guard ring metal1 is broken on its right side at (67.500, -4.300) to (68.100, 0.100) um
block layout check: resistor row: guard ring metal1 is broken on its right side at (67.500, 1.900) to (68.100, 10.100) um
block layout check: resistor row: guard ring metal1 is broken on its right side at (67.500, 11.900) to (68.100, 16.400) um
block layout check: resistor row: guard ring has no licon for 21.380 um on its right side, at (67.500, -4.615) to (68.100, 16.765) um
block layout check: resistor row: guard ring has no mcon for 21.380 um on its right side, at (67.500, -4.615) to (68.100, 16.765) um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 8 faults: fail}}

test res-dummy-short {an end dummy at a quarter of the active length fails} -body {
    layout_check [drawn res_dummy_short] block vss
} -result {1 {block layout check: resistor row: dummy at (45.000, 0.000) to (46.000, 6.000) um is 2.000 um long, the active segments 8.000 um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-dummy-narrow {an end dummy at half the active width fails} -body {
    layout_check [drawn res_dummy_narrow] block vss
} -result {1 {block layout check: resistor row: dummy at (45.000, 0.000) to (45.500, 12.000) um is 0.500 um wide, the active segments 1.000 um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-dummy-device {an end dummy without the active segments' urpm fails} -body {
    layout_check [drawn res_dummy_device] block vss
} -result {1 {block layout check: resistor row: dummy at (45.000, 0.000) to (46.000, 12.000) um is not the active segments' device, it has no marker where they have urpm
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-dummy-long-in {an end dummy 0.010 um longer passes} -body {
    layout_check [drawn res_dummy_long_in] block vss
} -result {0 {block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 0 faults: pass}}

test res-dummy-long-out {an end dummy 0.015 um longer fails} -body {
    layout_check [drawn res_dummy_long_out] block vss
} -result {1 {block layout check: resistor row: dummy at (45.000, 0.000) to (46.000, 12.015) um is 8.015 um long, the active segments 8.000 um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-dummy-wide-in {an end dummy 0.010 um wider passes} -body {
    layout_check [drawn res_dummy_wide_in] block vss
} -result {0 {block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 0 faults: pass}}

test res-dummy-wide-out {an end dummy 0.015 um wider fails} -body {
    layout_check [drawn res_dummy_wide_out] block vss
} -result {1 {block layout check: resistor row: dummy at (45.000, 0.000) to (46.015, 12.000) um is 1.015 um wide, the active segments 1.000 um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-swapped {R2a and R2b swapped in the row fail on their centroids} -body {
    layout_check [drawn res_swapped] block vss
} -result {1 {block layout check: resistor row: the centroids of R1, R2a and R2b lie 3.000 um apart, over 0.050 um: R1 at x = 56.000, R2a at x = 54.500, R2b at x = 57.500 um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-centroid-in {centroids 0.050 um apart pass} -body {
    layout_check [drawn res_centroid_in] block vss
} -result {0 {block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 0 faults: pass}}

test res-centroid-out {centroids 0.055 um apart fail} -body {
    layout_check [drawn res_centroid_out] block vss
} -result {1 {block layout check: resistor row: the centroids of R1, R2a and R2b lie 0.055 um apart, over 0.050 um: R1 at x = 56.000, R2a at x = 56.055, R2b at x = 56.000 um
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-break-in {neighbours four steps apart stay one row with three empty positions} -body {
    layout_check [drawn res_break_in] block vss
} -result {1 {block layout check: resistor row: position at (57.000, 0.000) to (58.000, 12.000) um is empty
block layout check: resistor row: position at (60.000, 0.000) to (61.000, 12.000) um is empty
block layout check: resistor row: position at (63.000, 0.000) to (64.000, 12.000) um is empty
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 3 faults: fail}}

test res-break-out {neighbours 5 nm more than four steps apart split the row} -body {
    layout_check [drawn res_break_out] block vss
} -result {1 {block layout check: resistor row: no dummy at the right end, the end segment at (54.000, 0.000) to (55.000, 12.000) um is not tied to vss
block layout check: resistor row: no dummy at the left end, the end segment at (66.005, 0.000) to (67.005, 12.000) um is not tied to vss
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 2 rows, 2 faults: fail}}

test res-spacing-in {neighbours one and a half steps apart leave no empty position} -body {
    layout_check [drawn res_spacing_in] block vss
} -result {0 {block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 0 faults: pass}}

test res-spacing-out {neighbours 5 nm more than one and a half steps apart leave one} -body {
    layout_check [drawn res_spacing_out] block vss
} -result {1 {block layout check: resistor row: position at (57.000, 0.000) to (58.000, 12.000) um is empty
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 1 faults: fail}}

test res-dummy-island {a dummy tied to its own island with a second vss label fails on both} -body {
    layout_check [drawn res_dummy_island] block vss
} -result {1 {block layout check: vss is labelled at (67.450, 6.000) um on met1, on a net apart from the vss pin at (-1.300, 16.430) um
block layout check: resistor row: no dummy at the right end, the end segment at (66.000, 0.000) to (67.000, 12.000) um is not tied to vss
block layout check: 25 PNP units in 1 arrays, 8 resistor segments in 1 rows, 2 faults: fail}}

test amp-whole {a quad and a load row with their dummies, in a ring with a spine, pass} -body {
    layout_check [drawn amp_whole] amp vss vdd
} -result {0 {amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 0 faults: pass}}

test amp-swapped {an A and a B unit swapped in one row fail on the gate centroids} -body {
    layout_check [drawn amp_swapped] amp vss vdd
} -result {1 {amp layout check: input pair: the gate centroids of the inp and inn sides lie 4.600 um apart, over 0.050 um: inp at (2.300, 0.000) um, inn at (-2.300, 0.000) um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-centroid-in {gate centroids 0.050 um apart pass} -body {
    layout_check [drawn amp_centroid_in] amp vss vdd
} -result {0 {amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 0 faults: pass}}

test amp-centroid-out {gate centroids 0.055 um apart fail} -body {
    layout_check [drawn amp_centroid_out] amp vss vdd
} -result {1 {amp layout check: input pair: the gate centroids of the inp and inn sides lie 0.055 um apart, over 0.050 um: inp at (0.055, 0.000) um, inn at (0.000, 0.000) um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-unit-missing {a B unit left out fails on the count, the width, the centroids and the empty place} -body {
    layout_check [drawn amp_unit_missing] amp vss vdd
} -result {1 {amp layout check: input pair: the inp side has 2 units and the inn side 1
amp layout check: input pair: the inp side has 8.000 um of gate width and the inn side 4.000 um
amp layout check: input pair: the gate centroids of the inp and inn sides lie 4.614 um apart, over 0.050 um: inp at (0.000, 0.000) um, inn at (-2.300, -4.000) um
amp layout check: input pair: no dummy at the right end of the row, no device stands beside the unit at (-4.200, 3.000) to (-0.400, 5.000) um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 14 MOS devices, 4 faults: fail}}

test amp-width-in {an inn side 0.010 um wider in all passes} -body {
    layout_check [drawn amp_width_in] amp vss vdd
} -result {0 {amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 0 faults: pass}}

test amp-width-out {an inn side 0.012 um wider in all fails} -body {
    layout_check [drawn amp_width_out] amp vss vdd
} -result {1 {amp layout check: input pair: the inp side has 8.000 um of gate width and the inn side 8.012 um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-width-out-inp {an inp side 0.012 um wider in all fails} -body {
    layout_check [drawn amp_width_out_inp] amp vss vdd
} -result {1 {amp layout check: input pair: the inp side has 8.012 um of gate width and the inn side 8.000 um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-pair-dummy-missing {a pair row without its left dummy fails at its end unit} -body {
    layout_check [drawn amp_pair_dummy_missing] amp vss vdd
} -result {1 {amp layout check: input pair: no dummy at the left end of the row, no device stands beside the unit at (-4.200, 3.000) to (-0.400, 5.000) um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 14 MOS devices, 1 faults: fail}}

test amp-dummy-far-in {a dummy one and a half steps from the end unit passes} -body {
    layout_check [drawn amp_dummy_far_in] amp vss vdd
} -result {0 {amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 0 faults: pass}}

test amp-dummy-far-out {a dummy 5 nm more than one and a half steps away is not beside the row} -body {
    layout_check [drawn amp_dummy_far_out] amp vss vdd
} -result {1 {amp layout check: input pair: no dummy at the right end of the row, no device stands beside the unit at (0.400, 3.000) to (4.200, 5.000) um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-dummy-narrow {a pair dummy of half the units' width fails} -body {
    layout_check [drawn amp_dummy_narrow] amp vss vdd
} -result {1 {amp layout check: input pair: dummy at (-8.800, 3.000) to (-5.000, 4.000) um is 2.000 um wide in all, the active units 4.000 um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-dummy-long-in {a pair dummy with gates 0.010 um longer passes} -body {
    layout_check [drawn amp_dummy_long_in] amp vss vdd
} -result {0 {amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 0 faults: pass}}

test amp-dummy-long-out {a pair dummy with gates 0.015 um longer fails} -body {
    layout_check [drawn amp_dummy_long_out] amp vss vdd
} -result {1 {amp layout check: input pair: dummy at (-8.815, 3.000) to (-4.985, 5.000) um has gates 1.015 um long, the active units 1.000 um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-dummy-fingers {a pair dummy of the units' width in one finger fails} -body {
    layout_check [drawn amp_dummy_fingers] amp vss vdd
} -result {1 {amp layout check: input pair: dummy at (-8.000, 3.000) to (-5.800, 7.000) um has 1 finger, the active units 2
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-dummy-device {a pair dummy without the units' lvtn fails} -body {
    layout_check [drawn amp_dummy_device] amp vss vdd
} -result {1 {amp layout check: input pair: dummy at (-8.800, 3.000) to (-5.000, 5.000) um is not the active units' device, it has nsdm where they have nsdm lvtn
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-dummy-gate-untied {a pair dummy whose gates are off vss fails} -body {
    layout_check [drawn amp_dummy_gate_untied] amp vss vdd
} -result {1 {amp layout check: input pair: dummy at (-8.800, 3.000) to (-5.000, 5.000) um has its gates not tied to vss in metal
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-load-swapped {a P and an N unit of the load swapped fail on the gate centroids} -body {
    layout_check [drawn amp_load_swapped] amp vss vdd
} -result {1 {amp layout check: load: the gate centroids of the input and output sides lie 3.000 um apart, over 0.050 um: input at (1.500, 17.000) um, output at (-1.500, 17.000) um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-load-dummy-missing {a load row without its right dummy fails at its end unit} -body {
    layout_check [drawn amp_load_dummy_missing] amp vss vdd
} -result {1 {amp layout check: load: no dummy at the right end of the row, no device stands beside the unit at (3.400, 16.000) to (5.600, 18.000) um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 14 MOS devices, 1 faults: fail}}

test amp-load-dummy-untied {a load dummy whose gate is off vdd fails} -body {
    layout_check [drawn amp_load_dummy_untied] amp vss vdd
} -result {1 {amp layout check: load: dummy at (-8.600, 16.000) to (-6.400, 18.000) um has its gate not tied to vdd in metal
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-ring-gap {a ring whose tap is cut by one 5 nm step fails at the cut} -body {
    layout_check [drawn amp_ring_gap] amp vss vdd
} -result {1 {amp layout check: amplifier: guard ring is not closed, gap at (17.000, 5.000) to (17.600, 5.005) um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 1 faults: fail}}

test amp-ring-side {a ring without its left side fails on both sides of the spine, and its pair dummies lose vss} -body {
    layout_check [drawn amp_ring_side] amp vss vdd
} -result {1 {amp layout check: input pair: no dummy at the left end of the row, the device beside it at (-8.800, -5.000) to (-5.000, -3.000) um is not tied to vss
amp layout check: input pair: no dummy at the left end of the row, the device beside it at (-8.800, 3.000) to (-5.000, 5.000) um is not tied to vss
amp layout check: amplifier: guard ring is not closed, gap at (-17.600, -13.000) to (-17.000, -0.300) um
amp layout check: amplifier: guard ring is not closed, gap at (-17.600, 0.300) to (-17.000, 24.000) um
amp layout check: amplifier: guard ring li1 is broken on its left side at (-17.600, -13.000) to (-17.000, -0.300) um
amp layout check: amplifier: guard ring li1 is broken on its left side at (-17.600, 0.300) to (-17.000, 24.000) um
amp layout check: amplifier: guard ring metal1 is broken on its left side at (-17.600, -13.000) to (-17.000, -0.300) um
amp layout check: amplifier: guard ring metal1 is broken on its left side at (-17.600, 0.300) to (-17.000, 24.000) um
amp layout check: amplifier: guard ring has no licon for 13.130 um on its left side, at (-17.600, -13.215) to (-17.000, -0.085) um
amp layout check: amplifier: guard ring has no licon for 24.130 um on its left side, at (-17.600, 0.085) to (-17.000, 24.215) um
amp layout check: amplifier: guard ring has no mcon for 13.130 um on its left side, at (-17.600, -13.215) to (-17.000, -0.085) um
amp layout check: amplifier: guard ring has no mcon for 24.130 um on its left side, at (-17.600, 0.085) to (-17.000, 24.215) um
amp layout check: 0 PNP units in 0 arrays, 0 resistor segments in 0 rows, 15 MOS devices, 12 faults: fail}}

test block-whole {a block with its arrays and amplifier found by their devices inside subcells passes} -body {
    layout_check [drawn block_whole] block vss vdd_f
} -result {0 {block layout check: 25 PNP units in 1 arrays, 15 resistor segments in 3 rows, 16 MOS devices, 0 faults: pass}}

test block-flat {the same block drawn flat, with no label but its own, passes} -body {
    layout_check [drawn block_flat] block vss vdd_f
} -result {0 {block layout check: 25 PNP units in 1 arrays, 15 resistor segments in 3 rows, 16 MOS devices, 0 faults: pass}}

test block-roles {Q1 and Q2 told apart by their emitter nets are the design's map} -body {
    layout_check --roles [drawn block_whole] block vss vdd_f
} -result [list 0 $planned]

test block-filter-dummy-missing {a filter row without its left dummy fails at its new end} -body {
    layout_check [drawn block_filter_dummy_missing] block vss vdd_f
} -result {1 {block layout check: resistor row: no dummy at the left end, the end segment at (75.000, 0.000) to (76.000, 14.000) um is not tied to vss
block layout check: 25 PNP units in 1 arrays, 14 resistor segments in 3 rows, 16 MOS devices, 1 faults: fail}}

test block-filter-ring-gap {a filter row ring whose tap is cut by one 5 nm step fails at the cut} -body {
    layout_check [drawn block_filter_ring_gap] block vss vdd_f
} -result {1 {block layout check: resistor row: guard ring is not closed, gap at (83.100, 7.050) to (83.700, 7.055) um
block layout check: 25 PNP units in 1 arrays, 15 resistor segments in 3 rows, 16 MOS devices, 1 faults: fail}}

test block-pnp-corner {a dummy left out of the PNP subcell fails at its slot} -body {
    layout_check [drawn block_pnp_corner] block vss vdd_f
} -result {1 {block layout check: PNP array: dummy position row 0 col 0 at (0.200, 25.960) to (6.500, 32.260) um is empty
block layout check: 24 PNP units in 1 arrays, 15 resistor segments in 3 rows, 16 MOS devices, 1 faults: fail}}

test block-pnp-q1-swapped {Q1 swapped with the Q2 above it is still the unit alone on its emitter net} -body {
    layout_check [drawn block_pnp_q1_swapped] block vss vdd_f
} -result {1 {block layout check: PNP array: Q1 at (13.080, 19.520) to (19.380, 25.820) um is 6.440 um from the array's centre at (16.230, 16.230) um, over 0.050 um
block layout check: PNP array: the centroid of Q2 at (16.230, 15.425) um is 0.805 um from the array's centre at (16.230, 16.230) um, over 0.050 um
block layout check: 25 PNP units in 1 arrays, 15 resistor segments in 3 rows, 16 MOS devices, 2 faults: fail}}

test block-pnp-q1-low {Q1 read ahead of every Q2 unit is still the unit alone on its emitter net} -body {
    layout_check [drawn block_pnp_q1_low] block vss vdd_f
} -result {1 {block layout check: PNP array: Q1 at (6.640, 6.640) to (12.940, 12.940) um is 9.108 um from the array's centre at (16.230, 16.230) um, over 0.050 um
block layout check: PNP array: the centroid of Q2 at (17.035, 17.035) um is 1.138 um from the array's centre at (16.230, 16.230) um, over 0.050 um
block layout check: 25 PNP units in 1 arrays, 15 resistor segments in 3 rows, 16 MOS devices, 2 faults: fail}}

test block-core-swapped {R2a and R2b swapped in the core subcell fail on the centroids of the traced chain} -body {
    layout_check [drawn block_core_swapped] block vss vdd_f
} -result {1 {block layout check: resistor row: the centroids of R1, R2a and R2b lie 3.000 um apart, over 0.050 um: R1 at x = 56.000, R2a at x = 54.500, R2b at x = 57.500 um
block layout check: 25 PNP units in 1 arrays, 15 resistor segments in 3 rows, 16 MOS devices, 1 faults: fail}}

test block-pair-swapped {an A and a B unit swapped in the amplifier subcell fail on the gate centroids} -body {
    layout_check [drawn block_pair_swapped] block vss vdd_f
} -result {1 {block layout check: input pair: the gate centroids of the first and second sides lie 4.600 um apart, over 0.050 um: first at (107.700, 10.000) um, second at (112.300, 10.000) um
block layout check: 25 PNP units in 1 arrays, 15 resistor segments in 3 rows, 16 MOS devices, 1 faults: fail}}

test block-vb-unrouted {a core chain tapped by a device at vref alone cannot be split into its resistors} -body {
    layout_check [drawn block_vb_unrouted] block vss vdd_f
} -result {1 {block layout check: resistor row: the chain of segments from the Q1 emitter net to the Q2 emitter net meets a device at 1 nets along it, not 2
block layout check: 25 PNP units in 1 arrays, 15 resistor segments in 3 rows, 16 MOS devices, 1 faults: fail}}

test block-emitters-joined {Q1's emitter joined to Q2's leaves neither to be told apart nor the core to be traced} -body {
    layout_check [drawn block_emitters_joined] block vss vdd_f
} -result {1 {block layout check: resistor row: no single Q1 and Q2 emitter net to trace R1, R2a and R2b between
block layout check: PNP array: the emitters of its core units are on 1 nets, not 2
block layout check: 25 PNP units in 1 arrays, 15 resistor segments in 3 rows, 16 MOS devices, 2 faults: fail}}

test block-core-links-joined {links of R2a, R2b and R1 shorted across their tracks fail on the shared net} -body {
    layout_check [drawn block_core_links_joined] block vss vdd_f
} -result {1 {block layout check: resistor row: 6 segment heads share one net along the chain from the Q1 emitter net to the Q2 emitter net, where a link joins 2, over (48.000, -3.500) to (64.000, 2.000) um
block layout check: 25 PNP units in 1 arrays, 15 resistor segments in 3 rows, 16 MOS devices, 1 faults: fail}}

test block-well-shorted {a well net joined to the ground net fails} -body {
    layout_check [drawn block_well_shorted] block vss vdd_f
} -result {1 {block layout check: vdd_f and vss are one net
block layout check: 25 PNP units in 1 arrays, 15 resistor segments in 3 rows, 16 MOS devices, 1 faults: fail}}

# inputs that leave nothing to judge
test no-label {a cell without the vss label cannot pass} -body {
    layout_check [drawn no_label] block vss
} -result {2 {block layout check: block has no label vss on metal}}

test no-devices {a cell with a ring and no devices cannot pass} -body {
    layout_check [drawn no_devices] block vss
} -result {2 {block layout check: block has no PNP unit, no resistor segment and no MOS device}}

test no-emitter-pin {PNP units without the e1 label cannot be told apart} -body {
    layout_check [drawn no_emitter_pin] block vss
} -result {2 {block layout check: block has no label e1 on metal}}

test amp-no-pair-label {an amplifier without the inp label cannot be judged} -body {
    layout_check [drawn amp_no_pair_label] amp vss vdd
} -result {2 {amp layout check: amp has no label inp on metal}}

test amp-no-well-label {an amplifier whose well net has no label cannot be judged} -body {
    layout_check [drawn amp_whole] amp vss vcc
} -result {2 {amp layout check: amp has no label vcc on metal}}

test block-no-well-label {a block without the vdd_f label cannot be judged} -body {
    layout_check [drawn block_no_well_label] block vss vdd_f
} -result {2 {block layout check: block has no label vdd_f on metal}}

test block-no-well {a block judged without its well net cannot pass} -body {
    layout_check [drawn block_whole] block vss
} -result {2 {block layout check: block has pfet devices and no well net was given}}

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
} -result {2 {usage: layout_check.py [--roles] GDS CELL NET [WELL_NET]}}

test usage-five {a call with five arguments fails} -body {
    layout_check [drawn amp_whole] amp vss vdd vdd
} -result {2 {usage: layout_check.py [--roles] GDS CELL NET [WELL_NET]}}

test usage-option {an unknown option fails} -body {
    layout_check --map [drawn whole] block vss
} -result {2 {usage: layout_check.py [--roles] GDS CELL NET [WELL_NET]}}

# a crash is exit 2, apart from a pass (0) and a fail (1), wherever it happens
test crash-import {a check that cannot import KLayout exits 2} -body {
    crash import [drawn whole] block vss
} -match glob -result {2 {*block layout check: cannot run: the check failed with ModuleNotFoundError: *}}

test crash-extraction {a crash inside the check exits 2} -body {
    crash extraction [drawn whole] block vss
} -match glob -result {2 {*block layout check: cannot run: the check failed with RuntimeError: planted in the netlist extraction}}

test crash-verdict {a crash while the verdict is printed exits 2} -body {
    crash verdict [drawn pnp_corner] block vss
} -match glob -result {2 {block layout check: PNP array: dummy position row 0 col 0 *block layout check: cannot run: the check failed with OSError: planted in the verdict}}

cleanupTests
