package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

set cases [file join $root tests cases amp]
set window {vref_low 1.0 vref_high 1.4 current_spread 0.05 offset_largest 5e-3 step_largest 0.01}

proc devices {name {subckt error_amp}} {
    global cases
    antler::ampbench::devices [antler::char::read_text [file join $cases $name]] $subckt
}

proc faults {vref vos ione itwo {previous ""}} {
    antler::ampbench::point_faults here $vref $vos $ione $itwo $previous $::window
}

# devices read from an extracted netlist
test devices-read {the MOS devices of the subcircuit, continuation lines joined, other devices left out} -body {
    devices extracted.spice
} -result {{x0 sky130_fd_pr__nfet_01v8_lvt d1 inp tail} {x1 sky130_fd_pr__nfet_01v8_lvt vss vss vss} {x2 sky130_fd_pr__pfet_01v8_lvt out x1 vdd}}

test devices-active {a device with drain, gate and source on one net is a dummy and is left out} -body {
    lmap device [antler::ampbench::active [devices extracted.spice]] {lindex $device 0}
} -result {x0 x2}

test devices-no-subckt {a netlist without the subcircuit fails} -body {
    devices extracted.spice nokit_amp
} -returnCodes error -result {amplifier bench: the netlist has no subcircuit nokit_amp}

test devices-no-mos {a subcircuit without a MOS device fails} -body {
    devices no_mos.spice
} -returnCodes error -result {amplifier bench: subcircuit error_amp has no MOS device}

test probe-nested {a device inside the amplifier is reached through its instance} -body {
    antler::ampbench::probe xamp {x0 sky130_fd_pr__nfet_01v8_lvt}
} -result {@m.xamp.x0.msky130_fd_pr__nfet_01v8_lvt}

test probe-top {a pass unit is reached at the top} -body {
    antler::ampbench::probe {} {xpass_1 sky130_fd_pr__pfet_01v8_lvt}
} -result {@m.xpass_1.msky130_fd_pr__pfet_01v8_lvt}

test pass-text {pass and copy units, one instance a unit, the copy on its own drain} -body {
    antler::ampbench::pass_text pmodel {2 4} 2 1 feed
} -result "xpass_1 vref g vdd_f vdd_f pmodel w=2 l=4\nxpass_2 vref g vdd_f vdd_f pmodel w=2 l=4\nxcopy_1 feed g vdd_f vdd_f pmodel w=2 l=4"

# the working point of one operating point
test point-working {a balanced point inside the window has no fault} -body {
    faults 1.218 2e-6 2.5e-6 2.5e-6 1.217
} -result {}

test point-vref-low {vref just under the window's floor} -body {
    faults 0.9999 0 2.5e-6 2.5e-6
} -result {{here: vref 0.9999 V is outside 1.0 to 1.4 V}}

test point-vref-high {vref just over the window's ceiling} -body {
    faults 1.4001 0 2.5e-6 2.5e-6
} -result {{here: vref 1.4001 V is outside 1.0 to 1.4 V}}

test point-currents-apart {branch currents just over 5% apart, either one larger} -body {
    list [llength [faults 1.2 0 2.5e-6 2.63e-6]] [llength [faults 1.2 0 2.63e-6 2.5e-6]]
} -result {1 1}

test point-currents-close {branch currents just under 5% apart} -body {
    faults 1.2 0 2.5e-6 2.62e-6
} -result {}

test point-offset {an offset just over the largest, either sign, marks an unbalanced amplifier} -body {
    list [llength [faults 1.2 5.01e-3 2.5e-6 2.5e-6]] [llength [faults 1.2 -5.01e-3 2.5e-6 2.5e-6]] \
        [llength [faults 1.2 4.99e-3 2.5e-6 2.5e-6]]
} -result {1 1 0}

test point-step {a step of just over 1% from the last point, up or down} -body {
    list [llength [faults 1.2122 0 2.5e-6 2.5e-6 1.2]] [llength [faults 1.1878 0 2.5e-6 2.5e-6 1.2]] \
        [llength [faults 1.2118 0 2.5e-6 2.5e-6 1.2]]
} -result {1 1 0}

test point-garbled {a garbled figure is one fault, not a pass} -body {
    faults 1.2 nan 2.5e-6 2.5e-6
} -result {{here: input offset is 'nan'}}

test point-zero-current {no current in either branch is the zero state} -body {
    llength [faults 1.2 0 0 0]
} -result 1

# picks and statistics
test spread {the spread is the greatest less the least} -body {
    antler::ampbench::spread {3e-6 -1e-6 2e-6}
} -result 4e-6

test spread-one {one value has no spread} -body {
    antler::ampbench::spread {1e-6}
} -returnCodes error -match glob -result {*needs two values*}

test spread-garbled {a garbled value fails} -body {
    antler::ampbench::spread {1e-6 x}
} -returnCodes error -result {amplifier bench: 'x' is not a number}

test sigma-hand {sample sigma of four values against a hand value} -body {
    format %.6f [antler::sigma {1 2 3 4}]
} -result 1.290994

test sigma-garbled {a garbled sample fails} -body {
    antler::sigma {1 2 inf}
} -returnCodes error -result {sigma: sample 'inf' is not a number}

# judged figures
test judge-min-just-under {a figure just under its min fails} -body {
    lindex [antler::ampbench::judge gain tt 59.99 60 min] end
} -result fail

test judge-min-at {a figure at its min passes} -body {
    lindex [antler::ampbench::judge gain tt 60 60 min] end
} -result pass

test judge-max-just-over {a figure just over its max fails} -body {
    lindex [antler::ampbench::judge drift tt 35.01e-6 35e-6 max] end
} -result fail

test judge-max-under {a figure just under its max passes} -body {
    lindex [antler::ampbench::judge drift tt 34.99e-6 35e-6 max] end
} -result pass

test judge-garbled {a garbled figure fails} -body {
    antler::ampbench::judge gain tt {} 60 min
} -returnCodes error -result {amplifier bench: gain at tt is ''}

test judge-sense {a sense other than min or max fails} -body {
    antler::ampbench::judge gain tt 61 60 least
} -returnCodes error -result {amplifier bench: sense 'least' of gain is not min or max}

# a sweep's rows
test sweep-rows {rows of a sweep in temperature order} -body {
    antler::ampbench::sweep_rows {points 2 temp_0 -40 vref_0 1.21 vos_0 1e-6 ione_0 1e-6 itwo_0 1e-6
        temp_1 125 vref_1 1.22 vos_1 2e-6 ione_1 3e-6 itwo_1 3e-6} {-40 125}
} -result {{-40 1.21 1e-6 1e-6 1e-6} {125 1.22 2e-6 3e-6 3e-6}}

test sweep-rows-count {a sweep with a point missing fails} -body {
    antler::ampbench::sweep_rows {points 1 temp_0 -40 vref_0 1.21 vos_0 1e-6 ione_0 1e-6 itwo_0 1e-6} {-40 125}
} -returnCodes error -result {amplifier bench: the sweep has 1 points, not 2}

test sweep-rows-temperature {a point at another temperature fails} -body {
    antler::ampbench::sweep_rows {points 1 temp_0 -35 vref_0 1.21 vos_0 1e-6 ione_0 1e-6 itwo_0 1e-6} {-40}
} -returnCodes error -result {amplifier bench: sweep point 0 is at -35 C, not -40 C}

# the figures of one run, as a run writes them
set scratch [file join [temporaryDirectory] ampbench_root]
file mkdir [file join $scratch build amp]
antler::design::write [file join $scratch build amp ac_tt.tcl] "written for a test" {name ac_tt figures {vref 1.218}}
antler::design::write [file join $scratch build amp ac_ss_hot.tcl] "written for a test" {name ac_tt figures {vref 1.211}}

test load-run {a run's figures are read back} -body {
    antler::ampbench::load $scratch ac_tt
} -result {vref 1.218}

test load-missing {a run without its figures fails} -body {
    antler::ampbench::load $scratch ac_ff_hot
} -returnCodes error -match glob -result {amplifier bench: run ac_ff_hot has no figures at *}

test load-other-run {a file holding another run's figures fails} -body {
    antler::ampbench::load $scratch ac_ss_hot
} -returnCodes error -match glob -result {amplifier bench: * holds run ac_tt, not ac_ss_hot}

# the verdicts of a whole outcome, from the design's limits
set design [antler::design::load [file join $root design bandgap.tcl]]
proc corner {gain_dc gain_1k phase gain_margin current margin} {
    dict create vref 1.218 vos 2e-6 ione 2.5e-6 itwo 2.5e-6 iamp $current ibias 0 gate 1.0 gm_pass 6e-5 \
        loop_dc_db 60 unity 1e5 phase_margin $phase gain_margin $gain_margin gain_dc_db $gain_dc gain_1k_db $gain_1k \
        margin_0 $margin
}
proc outcome {args} {
    set values [dict merge {gain_dc 70 gain_1k 50 phase 70 gain_margin 12 current 3e-6 margin 0.05 drift 5e-6 \
        sigma 4e-4 hand 60.5 faults {}} $args]
    dict with values {}
    set corners {}
    foreach name {tt ss_cold ss_hot ff_cold ff_hot} {
        dict set corners $name [corner 70 50 70 12 3e-6 0.05]
    }
    dict set corners ff_hot [corner $gain_dc $gain_1k $phase $gain_margin $current $margin]
    dict create corners $corners drift [dict create tt [dict create spread $drift] ss [dict create spread 1e-6]] \
        faults $faults names {x0} sigma $sigma budget 5.236e-4 hand [dict create loop $hand measured 60]
}
proc verdict {figure args} {
    foreach row [antler::ampbench::verdicts $::design [outcome {*}$args]] {
        if {[lindex $row 0] eq $figure} {
            return [list [lindex $row 1] [lindex $row end]]
        }
    }
    error "no row $figure"
}

test verdicts-pass {an outcome inside every limit fails nothing} -body {
    antler::ampbench::failed [antler::ampbench::verdicts $design [outcome]]
} -result {}

test verdicts-gain-dc {a DC gain just under 60 dB at one corner fails there} -body {
    verdict "open-loop DC gain" gain_dc 59.99
} -result {ff_hot fail}

test verdicts-gain-1k {a gain at 1 kHz just under 45 dB fails} -body {
    verdict "gain at 1 kHz" gain_1k 44.99
} -result {ff_hot fail}

test verdicts-phase {a phase margin just under 60 degrees fails} -body {
    verdict "loop phase margin" phase 59.99
} -result {ff_hot fail}

test verdicts-gain-margin {a gain margin just under 10 dB fails} -body {
    verdict "loop gain margin" gain_margin 9.99
} -result {ff_hot fail}

test verdicts-drift {a drift just over 35 uV fails at its process} -body {
    verdict "systematic offset drift, -40 to 125 C" drift 35.01e-6
} -result {tt fail}

test verdicts-sigma {an offset sigma just over the budget's figure fails} -body {
    verdict "input offset sigma, 40 samples" sigma 5.237e-4
} -result {tt fail}

test verdicts-current {amplifier current just over 8 uA at ff_hot fails} -body {
    verdict "amplifier supply and bias current" current 8.01e-6
} -result {ff_hot fail}

test verdicts-saturation {a device out of saturation at ss_hot fails and is named} -body {
    set corners [dict get [outcome] corners]
    dict set corners ss_hot margin_0 -0.001
    set rows [antler::ampbench::verdicts $design [dict replace [outcome] corners $corners]]
    lrange [lindex $rows 7] 1 2
} -result {{ss_hot x0} -0.001}

test verdicts-hand {a loop gain more than 2 dB off the hand product fails} -body {
    verdict "loop gain against the hand product, difference" hand 62.01
} -result {tt fail}

test verdicts-working-point {one point off the working point fails} -body {
    verdict "points off the working point" faults {{sweep: vref steps}}
} -result {{every run} fail}

test verdicts-garbled {a garbled figure in an outcome fails the whole judgement} -body {
    antler::ampbench::verdicts $design [outcome gain_1k nan]
} -returnCodes error -result {worst: ff_hot has no number but 'nan'}

file delete -force $scratch
cleanupTests
