package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout net_check.py]
set cases [file join $root tests cases]
set work [file join $root build test net_check]
source [file join $root tests common.tcl]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}

proc net_check {args} {
    global python script
    run_command $python $script {*}$args
}

# the check run with an exception planted at one stage
proc crash {stage args} {
    global python script cases
    run_command $python [file join $cases planted_crash.py] $stage $script {*}$args
}

# small layouts drawn at test time
file delete -force $work
exec $python [file join $cases draw_net_cases.py] $work \
    joined unjoined covered beside one_step_over own_cover twice island no_pin no_tap ntap_joined \
    ntap_unjoined no_ntap through_channel 2>@1

# small blocks drawn at test time, with vdd_f an inner net under a plain label and the PNP array's
# bases in n-wells of their own tied to vss
exec $python [file join $cases draw_block_cases.py] $work \
    block_whole block_flat block_no_well_label block_well_apart block_well_port block_pnp_frame_unjoined \
    block_well_shorted 2>@1

proc drawn {name} {
    global work
    return [file join $work $name.gds]
}

test built-array {the built PNP array has every tap on vss and its pins clear} -body {
    net_check [file join $root build gds pnp_array.gds] pnp_array vss
} -result {0 {pnp_array net check: 27 taps, 3 pins, 0 faults: pass}}

test built-row {the built resistor row has its ring on vss and its pins clear} -body {
    net_check [file join $root build gds res_array.gds] res_array vss
} -result {0 {res_array net check: 1 taps, 5 pins, 0 faults: pass}}

test built-amp {the built amplifier has its p-taps on vss, its n-tap on vdd and its pins clear} -body {
    net_check [file join $root build gds error_amp.gds] error_amp vss vdd
} -result {0 {error_amp net check: 1 p-taps, 1 n-taps, 6 pins, 0 faults: pass}}

test joined {a tap joined to the ring in metal passes} -body {
    net_check [drawn joined] tiny vss
} -result {0 {tiny net check: 2 taps, 1 pins, 0 faults: pass}}

test unjoined {a tap reaching vss only through the substrate fails at its place} -body {
    net_check [drawn unjoined] tiny vss
} -result {1 {tiny net check: tap at (8.000, 8.000) to (12.000, 12.000) um is not joined to vss in metal
tiny net check: 2 taps, 1 pins, 1 faults: fail}}

test pin-covered {a pin under metal3 of another net fails} -body {
    net_check [drawn covered] tiny vss
} -result {1 {tiny net check: port vss pin at (0.000, 9.000) to (2.000, 11.000) um lies under met3 of another net at (0.500, 9.000) to (1.500, 11.000) um
tiny net check: 2 taps, 2 pins, 1 faults: fail}}

test pin-beside {metal3 of another net that only meets the pin's edge passes} -body {
    net_check [drawn beside] tiny vss
} -result {0 {tiny net check: 2 taps, 2 pins, 0 faults: pass}}

test pin-one-step-over {metal3 of another net one 5 nm step over the pin fails} -body {
    net_check [drawn one_step_over] tiny vss
} -result {1 {tiny net check: port vss pin at (0.000, 9.000) to (2.000, 11.000) um lies under met3 of another net at (1.995, 9.000) to (2.000, 11.000) um
tiny net check: 2 taps, 2 pins, 1 faults: fail}}

test pin-own-cover {a pin under metal of its own net passes} -body {
    net_check [drawn own_cover] tiny vss
} -result {0 {tiny net check: 2 taps, 1 pins, 0 faults: pass}}

test labelled-twice {a second pin of the net on a separate piece fails, and its tap with it} -body {
    net_check [drawn twice] tiny vss
} -result {1 {tiny net check: vss is labelled at (10.000, 10.000) um on met1, on a net apart from the vss pin at (1.000, 10.000) um
tiny net check: tap at (8.000, 8.000) to (12.000, 12.000) um is not joined to vss in metal
tiny net check: 2 taps, 2 pins, 2 faults: fail}}

test labelled-island {a label without a pin shape on a separate island joins nothing to the pin} -body {
    net_check [drawn island] tiny vss
} -result {1 {tiny net check: vss is labelled at (10.000, 10.000) um on met1, on a net apart from the vss pin at (1.000, 10.000) um
tiny net check: tap at (8.000, 8.000) to (12.000, 12.000) um is not joined to vss in metal
tiny net check: port vss on met1 has no pin shape
tiny net check: 2 taps, 1 pins, 3 faults: fail}}

test no-pin {a port label without a pin shape fails} -body {
    net_check [drawn no_pin] tiny vss
} -result {1 {tiny net check: port vss on met1 has no pin shape
tiny net check: 2 taps, 0 pins, 1 faults: fail}}

test through-channel {a tap that reaches vss only through a transistor's source and drain fails} -body {
    net_check [drawn through_channel] tiny vss
} -result {1 {tiny net check: tap at (8.000, 8.000) to (12.000, 12.000) um is not joined to vss in metal
tiny net check: 2 taps, 1 pins, 1 faults: fail}}

test ntap-joined {an n-tap joined to the vdd pin in metal passes with vdd as the well net} -body {
    net_check [drawn ntap_joined] tiny vss vdd
} -result {0 {tiny net check: 2 p-taps, 1 n-taps, 2 pins, 0 faults: pass}}

test ntap-unjoined {an n-tap apart from the vdd pin fails at its place} -body {
    net_check [drawn ntap_unjoined] tiny vss vdd
} -result {1 {tiny net check: n-tap at (4.000, 14.000) to (6.000, 16.000) um is not joined to vdd in metal
tiny net check: 2 p-taps, 1 n-taps, 2 pins, 1 faults: fail}}

test ntap-one-net {without a well net, an n-tap must reach the one net as every tap does} -body {
    net_check [drawn ntap_joined] tiny vss
} -result {1 {tiny net check: tap at (4.000, 14.000) to (6.000, 16.000) um is not joined to vss in metal
tiny net check: 3 taps, 2 pins, 1 faults: fail}}

test ntap-well-swapped {taps judged with the two nets swapped fail on every tap} -body {
    net_check [drawn ntap_joined] tiny vdd vss
} -result {1 {tiny net check: p-tap at (0.000, 0.000) to (20.000, 20.000) um is not joined to vdd in metal
tiny net check: p-tap at (8.000, 8.000) to (12.000, 12.000) um is not joined to vdd in metal
tiny net check: n-tap at (4.000, 14.000) to (6.000, 16.000) um is not joined to vss in metal
tiny net check: 2 p-taps, 1 n-taps, 2 pins, 3 faults: fail}}

test no-ntap {an n-well without a tap fails with a well net} -body {
    net_check [drawn no_ntap] tiny vss vdd
} -result {1 {tiny net check: n-well at (3.000, 13.000) to (7.000, 17.000) um has no tap
tiny net check: 2 p-taps, 0 n-taps, 2 pins, 1 faults: fail}}

test block-whole {a block with vdd_f under a plain label and its PNP bases on vss passes} -body {
    net_check [drawn block_whole] block vss vdd_f
} -result {0 {block net check: 30 p-taps, 25 PNP bases, 2 n-taps, 3 pins, 0 faults: pass}}

test block-flat {the same block drawn flat passes} -body {
    net_check [drawn block_flat] block vss vdd_f
} -result {0 {block net check: 30 p-taps, 25 PNP bases, 2 n-taps, 3 pins, 0 faults: pass}}

test block-well-apart {a plain vdd_f label on an island apart from the n-taps fails at each n-tap} -body {
    net_check [drawn block_well_apart] block vss vdd_f
} -result {1 {block net check: n-tap at (52.300, 24.000) to (53.300, 26.000) um is not joined to vdd_f in metal
block net check: n-tap at (100.500, 31.000) to (123.500, 31.600) um is not joined to vdd_f in metal
block net check: 30 p-taps, 25 PNP bases, 2 n-taps, 3 pins, 2 faults: fail}}

test block-well-port {once vdd_f is a port, its plain label fails for want of a pin shape} -body {
    net_check [drawn block_well_port] block vss vdd_f
} -result {1 {block net check: port vdd_f on met5 has no pin shape
block net check: 30 p-taps, 25 PNP bases, 2 n-taps, 4 pins, 1 faults: fail}}

test block-pnp-bases-unjoined {PNP bases off vss in metal fail against vss, not against the well net} -body {
    net_check [drawn block_pnp_frame_unjoined] block vss vdd_f
} -match glob -result {1 {block net check: p-tap at (0.200, 0.200) to (6.500, 6.500) um is not joined to vss in metal
*
block net check: PNP base at (0.945, 0.945) to (5.755, 5.755) um is not joined to vss in metal
*
block net check: 30 p-taps, 25 PNP bases, 2 n-taps, 3 pins, 50 faults: fail}}

test block-well-shorted {a well net joined to the ground net fails, though every n-tap then reaches it} -body {
    net_check [drawn block_well_shorted] block vss vdd_f
} -result {1 {block net check: vdd_f and vss are one net, labelled vdd_f at (60.500, 48.000) um, vss at (-1.300, 16.430) um
block net check: 30 p-taps, 25 PNP bases, 2 n-taps, 3 pins, 1 faults: fail}}

test block-one-net {without its well net every tap and label is held to vss, and the filter capacitor joins no vdd_f tap to vss} -body {
    net_check [drawn block_whole] block vss
} -result {1 {block net check: tap at (52.300, 24.000) to (53.300, 26.000) um is not joined to vss in metal
block net check: tap at (100.500, 31.000) to (123.500, 31.600) um is not joined to vss in metal
block net check: port vdd_f on met5 has no pin shape
block net check: 57 taps, 3 pins, 3 faults: fail}}

# inputs that leave nothing to judge
test no-tap {a cell without a tap cannot pass} -body {
    net_check [drawn no_tap] tiny vss
} -result {2 {tiny net check: tiny has no tap}}

test no-label {a net without a label cannot pass} -body {
    net_check [drawn joined] tiny vdd
} -result {2 {tiny net check: tiny has no label vdd on metal}}

test no-well-label {a well net without a label cannot pass} -body {
    net_check [drawn ntap_joined] tiny vss vcc
} -result {2 {tiny net check: tiny has no label vcc on metal}}

test block-no-well-label {a block with neither a port nor a label of its well net cannot pass} -body {
    net_check [drawn block_no_well_label] block vss vdd_f
} -result {2 {block net check: block has no label vdd_f on metal}}

test no-cell {a GDS without the cell fails} -body {
    net_check [drawn joined] nosuchcell vss
} -match glob -result {2 {nosuchcell net check: * has no cell nosuchcell}}

test missing-gds {a missing GDS fails} -body {
    net_check [file join $work nothere.gds] tiny vss
} -match glob -result {2 {tiny net check: * cannot be read as GDS: Unable to open file*}}

test garbled-gds {a file that is not GDS fails} -body {
    net_check [file join $cases garbled.sp] tiny vss
} -match glob -result {2 {tiny net check: * cannot be read as GDS: *}}

test cut-gds {a GDS cut off mid-stream fails} -body {
    set channel [open [drawn joined] rb]
    set bytes [read $channel 200]
    close $channel
    set path [file join $work cut.gds]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    net_check $path tiny vss
} -match glob -result {2 {tiny net check: * cannot be read as GDS: *}}

test usage {a call without its three arguments fails} -body {
    net_check [drawn joined] tiny
} -result {2 {usage: net_check.py GDS CELL NET [WELL_NET]}}

test usage-five {a call with five arguments fails} -body {
    net_check [drawn ntap_joined] tiny vss vdd vdd
} -result {2 {usage: net_check.py GDS CELL NET [WELL_NET]}}

# a crash is exit 2, apart from a pass (0) and a fail (1), wherever it happens
test crash-import {a check that cannot import KLayout exits 2} -body {
    crash import [drawn joined] tiny vss
} -match glob -result {2 {*tiny net check: cannot run: the check failed with ModuleNotFoundError: *}}

test crash-extraction {a crash inside the check exits 2} -body {
    crash extraction [drawn joined] tiny vss
} -match glob -result {2 {*tiny net check: cannot run: the check failed with RuntimeError: planted in the netlist extraction}}

test crash-verdict {a crash while the verdict is printed exits 2} -body {
    crash verdict [drawn unjoined] tiny vss
} -match glob -result {2 {tiny net check: tap at (8.000, 8.000) to (12.000, 12.000) um is not joined to vss in metal*tiny net check: cannot run: the check failed with OSError: planted in the verdict}}

cleanupTests
