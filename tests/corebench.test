package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

set design [antler::design::load [file join $root design bandgap.tcl]]
set corners {{name tt process tt} {name ss_cold process ss}}

# an outcome of two corners, each figure just inside its limit unless changed
proc corner_row {args} {
    set row [dict create vref 1.218 current 2.5e-6 drop 0.099 supply 8e-6 startup 0.49e-6 \
        tc0 39.9 tc1 39.9 top 0.99 settle 100e-6]
    return [dict merge $row $args]
}

proc outcome {tt ss_cold {predicted {}}} {
    set outcome [dict create corners [dict create tt $tt ss_cold $ss_cold] faults {} \
        hand {125 {measured 8.5e-3 hand 8.5e-3}}]
    if {$predicted ne ""} {
        dict set outcome predicted $predicted
    }
    return $outcome
}

proc verdict_of {rows figure} {
    foreach row $rows {
        if {[string match $figure* [lindex $row 0]]} {
            return [list [lindex $row 1] [lindex $row 2] [lindex $row end]]
        }
    }
    error "no row $figure"
}

# runs
test names-every-corner {five runs a corner, named by kind and corner, and the whole extraction at tt} -body {
    antler::corebench::names $corners
} -result {op_tt tc0_tt tc1_tt rest_tt start_tt op_ss_cold tc0_ss_cold tc1_ss_cold rest_ss_cold start_ss_cold full_tt}

test startup-count {the start-up devices counted by their units} -body {
    antler::corebench::startup_count $design
} -result 3

test run-unknown {a run of no kind fails before any simulation} -body {
    antler::corebench::run_one $root nokit.spice nokit.spice soak_tt
} -returnCodes error -result {block bench: no run named 'soak_tt'}

test load-missing {a run without figures fails} -body {
    antler::corebench::load $root op_nokit
} -returnCodes error -match glob -result {block bench: run op_nokit has no figures at *}

# the held pass gate
test hold-inserted {the hold goes in before the end of the subcircuit} -body {
    antler::corebench::hold ".subckt bandgap vdd vss vref\nx1 vref g vdd_f vdd_f p\n.ends bandgap\n" bandgap
} -result ".subckt bandgap vdd vss vref\nx1 vref g vdd_f vdd_f p\nbhold g vdd_f i = v(release) * (v(g) - v(vdd_f)) * 0.1\n.ends bandgap\n"

test hold-no-gate {a subcircuit without the net g fails} -body {
    antler::corebench::hold ".subckt bandgap vdd vss vref\nx1 vref gate vdd_f vdd_f p\n.ends bandgap\n" bandgap
} -returnCodes error -result {block bench: subcircuit bandgap has no net g to hold}

test hold-no-end {a subcircuit without its end fails} -body {
    antler::corebench::hold ".subckt bandgap vdd vss vref\nx1 vref g vdd_f vdd_f p\n" bandgap
} -returnCodes error -result {block bench: the netlist has no end of subcircuit bandgap}

# settling
test settle-enters {the first reading within the band from which every later one stays} -body {
    antler::corebench::settle {1 2 3 4} {0.5 1.1 1.205 1.21} 1.21 0.01
} -result 3

test settle-leaves {a reading that leaves the band starts the count again} -body {
    antler::corebench::settle {1 2 3 4} {1.21 1.10 1.21 1.21} 1.21 0.01
} -result 3

test settle-just-past {a last reading just past the band never settles} -body {
    antler::corebench::settle {1 2} [list 1.21 [expr {1.21 * 1.0101}]] 1.21 0.01
} -result {}

test settle-garbled {a reading that is not a number fails} -body {
    antler::corebench::settle {1 2} {1.21 nan} 1.21 0.01
} -returnCodes error -result {block bench: a reading of vref is 'nan'}

test settle-lengths {times and readings of other lengths fail} -body {
    antler::corebench::settle {1 2 3} {1.21 1.21} 1.21 0.01
} -returnCodes error -result {block bench: 3 times for 2 readings}

# the body coefficient's hand figure, worked from the card's numbers at 125 C for two 14.95 um
# segments 2.85 um wide: bodies of 2000 (l - 0.0592) / (w - 0.056) moved by tc1 = -2.47e-3 and
# tc2 = 2.7e-6 about 25 C, heads of 2 x 188.2 / (w - 0.056 + 1.41) moved by -4.3e-4 and -1.3e-5
test hand-body-125 {VT ln of R1's change at 125 C, against the card worked out here} -body {
    set body [expr {2 * 2000 * (14.95 - 0.0592) / (2.85 - 0.056)}]
    set heads [expr {2 * 2 * 188.2 / (2.85 - 0.056 + 1.41) * (1 - 4.3e-4 * 100 - 1.3e-5 * 1e4)}]
    set moved [expr {$body * (1 - 2.47e-3 * 100 + 2.7e-6 * 1e4)}]
    set hand [expr {8.617333e-5 * 398.15 * log(($body + $heads) / ($moved + $heads))}]
    set value [antler::corebench::hand_body $design {res_width 2.85 r1_segments {2 14.95}} 125]
    list [expr {abs($value / $hand - 1) < 1e-3}] [expr {$value > 8e-3 && $value < 9e-3}]
} -result {1 1}

test hand-body-cold {at -40 C the coefficient raises R1 and lowers the current, so the shift is negative} -body {
    expr {[antler::corebench::hand_body $design {res_width 2.85 r1_segments {2 14.95}} -40] < 0}
} -result 1

# the amplifier's offset table
test offset-table-sign {the table holds vb - va and the equations take va - vb} -body {
    antler::ampbench::offset_table {tt {-40 2e-6 125 -1e-6}} tt
} -result {-40 -2e-6 125 1e-6}

test offset-table-missing {a process the table lacks fails} -body {
    antler::ampbench::offset_table {tt {-40 2e-6 125 -1e-6}} fs
} -returnCodes error -result {amplifier offset: the table has no process fs}

test offset-table-garbled {a value that is not a number fails} -body {
    antler::ampbench::offset_table {tt {-40 2e-6 125 x}} tt
} -returnCodes error -result {amplifier offset: process tt holds '125 x'}

test plan-offset-between {the offset between two temperatures is linear} -body {
    antler::bandgap::plan_offset {offsets {tt {25 1e-6 30 2e-6}}} tt 27
} -result 1.4e-6

test plan-offset-none {a plan without a table has no offset} -body {
    antler::bandgap::plan_offset {width 2.85} tt 27
} -result 0.0

test plan-offset-outside {a temperature past the table fails} -body {
    antler::bandgap::plan_offset {offsets {tt {25 1e-6 30 2e-6}}} tt 31
} -returnCodes error -result {core: 31 C lies outside the offset table of tt}

test plan-offset-falling {a table that does not rise in temperature fails} -body {
    antler::bandgap::plan_offset {offsets {tt {30 1e-6 25 2e-6}}} tt 27
} -returnCodes error -result {core: the offset table of tt does not rise in temperature at 25 C}

test plan-offset-corner {a corner the table lacks fails} -body {
    antler::bandgap::plan_offset {offsets {tt {25 1e-6 30 2e-6}}} ss_cold 27
} -returnCodes error -result {core: the plan's offset table has no corner ss_cold}

# verdicts, each limit just inside and just past, the worst found in both orders
test verdicts-within {every figure just inside its limit passes} -body {
    set rows [antler::corebench::verdicts $design [outcome [corner_row] [corner_row]]]
    lsort -unique [lmap row $rows {lindex $row end}]
} -result pass

foreach {key figure past} {
    drop "vdd_f below vdd" 0.101
    startup "start-up current" 0.51e-6
    top "greatest vref without" 1.01
    tc0 "box tc as ngspice" 40.1
    tc1 "box tc with the card" 40.1
} {
    test verdicts-past-$key "$figure just past its limit fails at that corner, in either order" -body {
        set one [verdict_of [antler::corebench::verdicts $design \
            [outcome [corner_row $key $past] [corner_row]]] $figure]
        set two [verdict_of [antler::corebench::verdicts $design \
            [outcome [corner_row] [corner_row $key $past]]] $figure]
        list [lindex $one 0] [lindex $one 2] [lindex $two 0] [lindex $two 2]
    } -result {tt fail ss_cold fail}
}

test verdicts-never-settles {a run with the start-up that never settles fails} -body {
    verdict_of [antler::corebench::verdicts $design [outcome [corner_row settle ""] [corner_row]]] settling
} -match glob -result {tt * fail}

test verdicts-settles-late {settling just past the run's length after the release fails} -body {
    set late [expr {[dict get $design core_stop] + 1e-6}]
    lindex [verdict_of [antler::corebench::verdicts $design [outcome [corner_row] [corner_row settle $late]]] settling] end
} -result fail

test verdicts-hand-past {a VEB1 shift just past its tolerance of the hand figure fails} -body {
    set outcome [outcome [corner_row] [corner_row]]
    dict set outcome hand {125 {measured 9.4e-3 hand 8.5e-3}}
    verdict_of [antler::corebench::verdicts $design $outcome] "body coefficient's VEB1 shift"
} -match glob -result {tt 10.58* fail}

test verdicts-hand-sign {a VEB1 shift of the wrong sign fails} -body {
    set outcome [outcome [corner_row] [corner_row]]
    dict set outcome hand {125 {measured -8.5e-3 hand 8.5e-3}}
    lindex [verdict_of [antler::corebench::verdicts $design $outcome] "body coefficient's VEB1 shift"] end
} -result fail

test verdicts-hand-zero {a hand figure of zero cannot judge and fails} -body {
    set outcome [outcome [corner_row] [corner_row]]
    dict set outcome hand {125 {measured 8.5e-3 hand 0.0}}
    antler::corebench::verdicts $design $outcome
} -returnCodes error -result {block bench: the hand shift at 125 C is '0.0'}

test verdicts-prediction-past {a tool figure just past its tolerance of the block fails, in either order} -body {
    set near {vref 1.218 current 2.5e-6 tc0 39.9 tc1 39.9}
    set far {vref 1.2231 current 2.5e-6 tc0 39.9 tc1 39.9}
    set one [verdict_of [antler::corebench::verdicts $design \
        [outcome [corner_row] [corner_row] [dict create tt $far ss_cold $near]]] "vref at the corner"]
    set two [verdict_of [antler::corebench::verdicts $design \
        [outcome [corner_row] [corner_row] [dict create tt $near ss_cold $far]]] "vref at the corner"]
    list [lindex $one 0] [lindex $one 2] [lindex $two 0] [lindex $two 2]
} -result {tt fail ss_cold fail}

test verdicts-current-past {a branch current 3.1% off fails} -body {
    set near {vref 1.218 current 2.5e-6 tc0 39.9 tc1 39.9}
    set far {vref 1.218 current 2.5775e-6 tc0 39.9 tc1 39.9}
    lindex [verdict_of [antler::corebench::verdicts $design \
        [outcome [corner_row] [corner_row] [dict create tt $near ss_cold $far]]] "branch current"] end
} -result fail

test verdicts-garbled {a figure that is not a number fails} -body {
    antler::corebench::verdicts $design [outcome [corner_row drop x] [corner_row]]
} -returnCodes error -match glob -result {*'x'*}

test verdicts-faults {a point off the working point fails the whole bench} -body {
    set outcome [outcome [corner_row] [corner_row]]
    dict set outcome faults {{tt: vref 0.3000 V is outside 1.0 to 1.4 V}}
    lindex [verdict_of [antler::corebench::verdicts $design $outcome] "points off"] end
} -result fail

# misses the pending list names
test misses-read {the keys of the miss rows of a pending list} -body {
    set path [makeFile "bandgap:spec:tc*  not yet\nmiss:tc-body-prediction  a reason\nmiss:other  another\n" pending_case]
    antler::corebench::misses $path
} -result {tc-body-prediction other}

test misses-unreadable {a pending list that cannot be read fails} -body {
    antler::corebench::misses [file join $root tests cases nokit_pending]
} -returnCodes error -match glob -result {block bench: the pending list * cannot be read}

test listed-miss {a failing row whose key is listed is a miss, and other rows keep their verdicts} -body {
    set rows [list {{box tc with the card's body coefficient, tool against block} ff_cold 2.27 1.0 max fail} \
        {{vref at the corner, tool against block} ff_hot 0.002 0.005 max pass}]
    lmap row [antler::corebench::listed $rows {tc-body-prediction}] {lindex $row end}
} -result {miss pass}

test listed-met {a listed row that passes fails, so that its listing goes} -body {
    set rows [list {{box tc with the card's body coefficient, tool against block} ff_cold 0.5 1.0 max pass}]
    lindex [antler::corebench::listed $rows {tc-body-prediction}] 0
} -result {{box tc with the card's body coefficient, tool against block, listed as miss:tc-body-prediction but met} ff_cold 0.5 1.0 max fail}

test listed-unlisted {a failing row that no miss names still fails} -body {
    set rows [list {{box tc with the card's body coefficient, tool against block} ff_cold 2.27 1.0 max fail}]
    list [lindex [antler::corebench::listed $rows {tc-prediction}] 0 end] [antler::ampbench::failed [antler::corebench::listed $rows {}]]
} -result {fail {{box tc with the card's body coefficient, tool against block}}}

# the emitter path wiring in the equations
set data_tt [antler::char::load [file join $root build char] {tt}]
set plan {width 2.85 r1 {2 14.95} r2 {18 14.95 1 13.08}}

test wiring-equal-cancels {equal wiring in both paths leaves the current nearly as without} -body {
    set bare [antler::bandgap::core $design $data_tt tt $plan 27.0 0]
    set wired [antler::bandgap::core $design $data_tt tt [dict merge $plan {wiring {one 20.0 two 20.0}}] 27.0 0]
    expr {abs([dict get $wired i2] / [dict get $bare i2] - 1) < 1e-5}
} -result 1

test wiring-two-is-r1 {wiring in series with R1 alone acts as a longer R1} -body {
    set wired [antler::bandgap::core $design $data_tt tt [dict merge $plan {wiring {one 0.0 two 100.0}}] 27.0 0]
    set pnp [dict get $data_tt tt pnp]
    lassign [antler::bandgap::currents $pnp 27.0 [expr {[dict get $wired r1] + 100.0}] [dict get $wired r2a] \
        [dict get $wired r2b]] i1 i2
    expr {abs([dict get $wired i2] / $i2 - 1) < 1e-9}
} -result 1

test wiring-one-raises {wiring in series with Q1 alone raises the current, as a shorter R1 would} -body {
    set bare [antler::bandgap::core $design $data_tt tt $plan 27.0 0]
    set wired [antler::bandgap::core $design $data_tt tt [dict merge $plan {wiring {one 100.0 two 0.0}}] 27.0 0]
    expr {[dict get $wired i2] > [dict get $bare i2]}
} -result 1

# the start-up's supply, found by its inner net
set block_case [antler::char::read_text [file join $root tests cases extracted block.spice]]

test startup-supply {the start-up's pfet and its vdd_f terminal} -body {
    antler::corebench::startup_supply $block_case
} -result {Xsu_p 2}

test startup-supply-none {a block whose start-up draws nothing from vdd_f fails} -body {
    antler::corebench::startup_supply [string map {"Xsu_p su__d vref__g vdd_f vdd_f" "Xsu_p su__d vref__g vss vdd_f"} $block_case]
} -returnCodes error -result {block bench: 0 start-up devices draw from vdd_f, not 1}

test startup-supply-two {a second start-up device on vdd_f fails} -body {
    antler::corebench::startup_supply [string map {"Xsu_n su vref__g vss vss" "Xsu_n su vref__g vdd_f vss"} $block_case]
} -returnCodes error -result {block bench: 2 start-up devices draw from vdd_f, not 1}

# what the sizing takes in from the committed measurements
proc extras_root {wiring offset block} {
    set folder [makeDirectory extras_[incr ::extras_count]]
    file mkdir [file join $folder design]
    foreach {name text} [list bandgap.wiring.tcl $wiring bandgap.offset.tcl $offset bandgap.block.tcl $block] {
        if {$text ne ""} {
            set channel [open [file join $folder design $name] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}
set extras_count 0
set wiring_text "set wiring_one 24.72\nset wiring_two 24.73\n"
set offset_text "set amp_offset {tt {-40 2e-6 125 1e-6} ss {-40 2e-6 125 1e-6}}\n"
set block_text "set block_tc_difference {tt {-0.80 2.00} ss_cold {-0.73 1.74}}\n"

test extras-read {the wiring, each corner's offset as va - vb and the block's differences} -body {
    set extras [antler::sizing::extras [extras_root $wiring_text $offset_text $block_text] $corners]
    list [dict get $extras wiring] [dict get $extras offsets ss_cold] [dict get $extras tc_difference tt]
} -result {{one 24.72 two 24.73} {-40 -2e-6 125 -1e-6} {-0.80 2.00}}

test extras-no-block {without the block's differences, the bench's own plan reads the rest} -body {
    dict keys [antler::sizing::extras [extras_root $wiring_text $offset_text ""] $corners 0]
} -result {wiring offsets}

test extras-block-missing {the sizing fails without the block's differences} -body {
    antler::sizing::extras [extras_root $wiring_text $offset_text ""] $corners
} -returnCodes error -match glob -result {file */design/bandgap.block.tcl cannot be read}

test extras-wiring-garbled {a wiring that is not a resistance fails} -body {
    antler::sizing::extras [extras_root "set wiring_one 24.72\nset wiring_two -1\n" $offset_text $block_text] $corners
} -returnCodes error -result {design/bandgap.wiring.tcl: wiring_two is '-1', not a resistance}

test extras-offset-process {an offset table without a corner's process fails} -body {
    antler::sizing::extras [extras_root $wiring_text "set amp_offset {tt {-40 2e-6 125 1e-6}}\n" $block_text] $corners
} -returnCodes error -result {amplifier offset: the table has no process ss}

test size-difference-garbled {a garbled difference of the block stops the ratio's solve} -body {
    set all [antler::limits::corners [file join $root signoff bandgap.limits.toml]]
    set data [antler::char::load [file join $root build char] [lmap corner $all {dict get $corner name}]]
    set differences {}
    foreach corner $all {
        dict set differences [dict get $corner name] {0.0 0.0}
    }
    dict set differences sf {0.0 x}
    antler::bandgap::size_width $design $data $all 2.85 [dict create tc_difference $differences]
} -returnCodes error -result {width 2.85: the block's tc difference at sf in model 1 is 'x'}

test size-difference-missing {a corner without the block's differences stops the ratio's solve} -body {
    set all [antler::limits::corners [file join $root signoff bandgap.limits.toml]]
    set data [antler::char::load [file join $root build char] [lmap corner $all {dict get $corner name}]]
    antler::bandgap::size_width $design $data $all 2.85 {tc_difference {tt {0.0 0.0}}}
} -returnCodes error -result {width 2.85: the block's tc differences have no pair for corner ss_cold}

# sweeps of the supply within a sweep of temperature
proc sweep_figures {temps vdd args} {
    set figures [dict create total [expr {3 * [llength $temps]}] inner 3]
    set k 0
    foreach celsius $temps {
        dict set figures temp_$k $celsius
        dict set figures supply_$k $vdd
        dict set figures vref_$k 1.2
        dict set figures vos_$k 1e-6
        dict set figures ione_$k 2e-6
        dict set figures itwo_$k 2e-6
        dict set figures va_$k 0.7
        incr k
    }
    return [dict merge $figures $args]
}

test sweep-rows-read {each temperature's row from the end of its supply sweep} -body {
    antler::corebench::sweep_rows [sweep_figures {-40 125} 1.8] {-40 125} 1.8
} -result {{-40 1.2 1e-6 2e-6 2e-6 0.7} {125 1.2 1e-6 2e-6 2e-6 0.7}}

test sweep-rows-count {a sweep whose points are not whole supply sweeps fails} -body {
    antler::corebench::sweep_rows [sweep_figures {-40 125} 1.8 total 7] {-40 125} 1.8
} -returnCodes error -result {block bench: the sweep has 7 points, not 2 supply sweeps of 3}

test sweep-rows-supply {a supply sweep that ends just off the supply fails} -body {
    antler::corebench::sweep_rows [sweep_figures {-40 125} 1.8 supply_1 1.80001] {-40 125} 1.8
} -returnCodes error -result {block bench: the supply sweep at 125 C ends at 1.80001 V, not 1.8 V}

cleanupTests
