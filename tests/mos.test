package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

set cases [file join $root tests cases mos]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# the made-up sweep log: two devices at l 2 and w 10, six gate points from 0 to 0.5 V, rows from
# 1 nA to 100 nA per square and reach 50 nA
set nfet sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
set log_devices [list $nfet $pfet]
set log_gates {0.0 0.1 0.2 0.3 0.4 0.5}
set log_names [antler::mos::sweep_names $log_devices 2 6]
set log_figures [antler::spice::figures [read_text [file join $cases sweep_log.txt]] $log_names]

proc table_of {figures} {
    global log_devices log_gates
    antler::mos::gmid_table $figures $log_devices 2 10 $log_gates {1e-9 1e-7} 5e-8 27.0
}

# made-up pair figures: side a of every pair 1 mV above side b in vth, with the currents of a
# threshold shift at gm/ID of 5 and a current factor 0.2% above
proc pair_figures {devices areas count} {
    set figures {}
    foreach device $devices {
        for {set index 0} {$index < [llength $areas]} {incr index} {
            for {set pair 1} {$pair <= $count} {incr pair} {
                foreach side {a b} vth {0.451 0.450} id [list [expr {1.002e-5 * (1.0 - 5.0 * 1e-3)}] 1.0e-5] {
                    set instance [antler::mos::pair_instance $device $index $pair $side]
                    dict set figures vth_$instance $vth
                    dict set figures id_$instance $id
                    dict set figures gm_$instance [expr {5.0 * $id}]
                }
            }
        }
    }
    return $figures
}

# names
test short-names {each kit device gives its short name, polarity and curve tag} -body {
    list [antler::mos::short $lvt] [antler::mos::polarity $pfet] [antler::mos::curve $nfet 0.5] \
        [antler::mos::internal nfet_01v8_l1 $nfet vth]
} -result {nfet_01v8_lvt p nfet_01v8_l0p5 {@m.xnfet_01v8_l1.msky130_fd_pr__nfet_01v8[vth]}}

test short-other {a device that is not a kit nfet or pfet fails} -body {
    antler::mos::short sky130_fd_pr__res_xhigh_po
} -returnCodes error -result {mos device 'sky130_fd_pr__res_xhigh_po' is not a kit nfet or pfet}

test gmid-limit {q/kT at 27 C is 38.66 /V} -body {
    near [antler::mos::gmid_limit 27.0] 38.66 0.01
} -result 1

# gate sweep deck
test sweep-deck {the project's sweep deck holds each device and length once, with nothing left over} -body {
    set deck [antler::mos::sweep_deck [read_text [file join $root char mos.sp]] /kit/models.spice \
        [list $nfet $pfet] {1 16} 10 0.4 {-0.3 1.8 0.01} {0.05 0.3} 125]
    list [regexp -line {^xnfet_01v8_l1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1$} $deck] \
        [regexp -line {^xpfet_01v8_lvt_l16 drain_p gate_p 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=16$} $deck] \
        [regexp -all -line {^x\S+ } $deck] [regexp -line {^vdrain drain 0 0\.4$} $deck] \
        [regexp -line {^option temp = 125$} $deck] [regexp -line {^dc vgate -0\.3 1\.8 0\.01$} $deck] \
        [regexp -line {^save @m\.xnfet_01v8_l16\.msky130_fd_pr__nfet_01v8\[id\] @m\.xnfet_01v8_l16\.msky130_fd_pr__nfet_01v8\[gm\]$} $deck] \
        [regexp -line {^let gm_pfet_01v8_lvt_l1 = @m\.xpfet_01v8_lvt_l1\.msky130_fd_pr__pfet_01v8_lvt\[gm\]$} $deck] \
        [regexp -line {^\s+foreach curve nfet_01v8_l1 nfet_01v8_l16 pfet_01v8_lvt_l1 pfet_01v8_lvt_l16$} $deck] \
        [regexp -line {^alter vdrain dc = 0\.05$} $deck] [regexp -line {^alter vgate dc = 0\.3$} $deck] \
        [regexp -all -line {^print vth_\S+$} $deck] [regexp {@[a-z_]+@} $deck]
} -result {1 1 4 1 1 1 1 1 1 1 1 4 0}

test sweep-names {the count, then each point's gate voltage, ID and gm of each curve, then each vth} -body {
    list [llength $log_names] [lrange $log_names 0 5] [lrange $log_names end-1 end]
} -result {33 {points vgs_0 id_nfet_01v8_l2_0 gm_nfet_01v8_l2_0 id_pfet_01v8_lvt_l2_0 gm_pfet_01v8_lvt_l2_0} {vth_nfet_01v8_l2 vth_pfet_01v8_lvt_l2}}

# sweep figures
test sweep-log {a whole log gives every figure} -body {
    list [dict size $log_figures] [dict get $log_figures gm_pfet_01v8_lvt_l2_3]
} -result {33 1.0000000000e-06}

test sweep-log-garbled {a log with a garbled value fails, naming the figure} -body {
    antler::spice::figures [read_text [file join $cases sweep_log_garbled.txt]] $log_names
} -returnCodes error -result {figure gm_pfet_01v8_lvt_l2_3 is garbled: '1.00000.0e-06'}

test sweep-log-cut {a log without the last threshold fails, naming it} -body {
    antler::spice::figures [read_text [file join $cases sweep_log_cut.txt]] $log_names
} -returnCodes error -result {figure vth_pfet_01v8_lvt_l2 is missing from the ngspice output}

test gmid-rows {the rows run from the last point under the window to the first over it} -body {
    set table [table_of $log_figures]
    list [dict get $table $nfet 2] [llength [dict get $table $pfet 2]]
} -result {{{5e-10 25 0.1} {3e-09 24 0.2} {2e-08 20 0.3} {1e-07 15 0.4} {5e-07 10 0.5}} 5}

test gmid-pfet-signed {the pfet's rows carry its negative gate voltage and its own currents} -body {
    lindex [dict get [table_of $log_figures] $pfet 2] 0
} -result {2.5e-10 25 -0.1}

test gmid-reach-inside {a sweep that ends on the reach passes} -body {
    llength [dict get [antler::mos::gmid_table $log_figures $log_devices 2 10 $log_gates {1e-9 1e-5} 2.49e-7 27.0] $pfet 2]
} -result 5

test gmid-reach-past {a sweep that ends just under the reach fails} -body {
    antler::mos::gmid_table $log_figures $log_devices 2 10 $log_gates {1e-9 1e-5} 2.51e-7 27.0
} -returnCodes error -result {mos sweep of sky130_fd_pr__pfet_01v8_lvt at l 2: the sweep stops below 2.51e-07 A per square}

test gmid-start {a sweep whose first point lies in the window fails} -body {
    antler::mos::gmid_table $log_figures $log_devices 2 10 $log_gates {1e-10 1e-7} 5e-8 27.0
} -returnCodes error -result {mos sweep of sky130_fd_pr__nfet_01v8 at l 2: the sweep starts above 1e-10 A per square}

test gmid-over-kt {a gm/ID just over q/kT fails, and one just under passes} -body {
    set limit [antler::mos::gmid_limit 27.0]
    set over [dict replace $log_figures gm_nfet_01v8_l2_2 [expr {1.5e-8 * $limit * 1.0001}]]
    set under [dict replace $log_figures gm_nfet_01v8_l2_2 [expr {1.5e-8 * $limit * 0.9999}]]
    list [catch {table_of $over} message] [string match {*gm/ID at 0.2 V is * /V, over q/kT*} $message] \
        [catch {table_of $under}]
} -result {1 1 0}

test gmid-zero-gm {a gm of zero inside the rows fails} -body {
    table_of [dict replace $log_figures gm_pfet_01v8_lvt_l2_4 0.0]
} -returnCodes error -result {mos sweep of sky130_fd_pr__pfet_01v8_lvt at l 2: ID 2.5000000000e-07 A and gm 0.0 S at 0.4 V are not both positive}

test gmid-falling {a current that falls inside the rows fails} -body {
    table_of [dict replace $log_figures id_nfet_01v8_l2_3 1.4e-8 gm_nfet_01v8_l2_3 2.8e-7]
} -returnCodes error -result {mos sweep of sky130_fd_pr__nfet_01v8 at l 2: the current does not rise at 0.3 V}

test gmid-falls-back {a current that falls back under the window after crossing it fails} -body {
    set figures [dict replace $log_figures id_nfet_01v8_l2_5 2.5e-9 gm_nfet_01v8_l2_5 2.5e-8]
    antler::mos::gmid_table $figures $log_devices 2 10 $log_gates {1e-9 5e-8} 5e-8 27.0
} -returnCodes error -result {mos sweep of sky130_fd_pr__nfet_01v8 at l 2: the current falls back under 1e-09 A per square}

test gmid-gate-off {a gate point off its place fails} -body {
    table_of [dict replace $log_figures vgs_3 0.31]
} -returnCodes error -result {mos sweep point 3 is at 0.31 V, not 0.3 V}

test gmid-points {a point count other than the sweep's fails} -body {
    table_of [dict replace $log_figures points 7.0]
} -returnCodes error -result {mos sweep has 7.0 points, not 6}

test gmid-garbled {a garbled figure fails, even under the window} -body {
    table_of [dict replace $log_figures id_nfet_01v8_l2_0 5e-10x]
} -returnCodes error -result {mos sweep of sky130_fd_pr__nfet_01v8 at l 2: figure id_nfet_01v8_l2_0 is garbled: '5e-10x'}

test gmid-missing {a missing figure fails} -body {
    table_of [dict remove $log_figures gm_pfet_01v8_lvt_l2_5]
} -returnCodes error -result {mos sweep of sky130_fd_pr__pfet_01v8_lvt at l 2: figure gm_pfet_01v8_lvt_l2_5 is missing}

# thresholds
test thresholds-signed {the pfet's vth is stored negative} -body {
    antler::mos::thresholds $log_figures $log_devices 2
} -result {sky130_fd_pr__nfet_01v8 {2 5.4873585192e-01} sky130_fd_pr__pfet_01v8_lvt {2 -0.47082153232}}

test thresholds-range {a vth of zero or over 1.5 V fails, and 1.5 V passes} -body {
    list [catch {antler::mos::thresholds [dict replace $log_figures vth_nfet_01v8_l2 0.0] $log_devices 2} zero] $zero \
        [catch {antler::mos::thresholds [dict replace $log_figures vth_nfet_01v8_l2 1.5001] $log_devices 2}] \
        [catch {antler::mos::thresholds [dict replace $log_figures vth_nfet_01v8_l2 1.5] $log_devices 2}]
} -result {1 {mos threshold of sky130_fd_pr__nfet_01v8 at l 2 is 0.0 V} 1 0}

test thresholds-garbled {a garbled or missing vth fails} -body {
    list [catch {antler::mos::thresholds [dict replace $log_figures vth_pfet_01v8_lvt_l2 0.47V] $log_devices 2} garbled] \
        $garbled [catch {antler::mos::thresholds [dict remove $log_figures vth_pfet_01v8_lvt_l2] $log_devices 2} missing] \
        $missing
} -result {1 {mos threshold: figure vth_pfet_01v8_lvt_l2 is garbled: '0.47V'} 1 {mos threshold: figure vth_pfet_01v8_lvt_l2 is missing}}

# pairs deck and samples
test pair-size {a pair of W/L 4 at 4, 36 and 256 um2 is 4/1, 12/3 and 32/8} -body {
    lmap area {4 36 256} {antler::mos::pair_size $area 4}
} -result {{4 1} {12 3} {32 8}}

test pair-size-garbled {a garbled area fails} -body {
    antler::mos::pair_size 4um 4
} -returnCodes error -result {mos pair of area '4um' and W/L '4' is not two positive numbers}

test pairs-deck {the project's pairs deck holds two sides of each pair and three prints of each side} -body {
    set deck [antler::mos::pairs_deck [read_text [file join $root char mos_pairs.sp]] /kit/models.spice \
        [list $nfet $pfet] {4 36} 4 3 0.9 0.4 27]
    list [regexp -all -line {^x\S+ } $deck] \
        [regexp -line {^xnfet_01v8_area1_3_b drain gate 0 0 sky130_fd_pr__nfet_01v8 w=12 l=3$} $deck] \
        [regexp -line {^xpfet_01v8_lvt_area0_1_a drain_p gate_p 0 0 sky130_fd_pr__pfet_01v8_lvt w=4 l=1$} $deck] \
        [regexp -line {^vgate gate 0 0\.9$} $deck] [regexp -all -line {^print \S+$} $deck] \
        [regexp -all -line {^unlet \S+$} $deck] \
        [regexp -line {^let vth_pfet_01v8_lvt_area1_2_a = @m\.xpfet_01v8_lvt_area1_2_a\.msky130_fd_pr__pfet_01v8_lvt\[vth\]$} $deck] \
        [regexp {@[a-z_]+@} $deck]
} -result {24 1 1 1 72 72 1 0}

test pair-names {three figures of each side of each pair} -body {
    set names [antler::mos::pair_names [list $nfet $pfet] {4 36} 3]
    list [llength $names] [lrange $names 0 3] [lindex $names end]
} -result {72 {vth_nfet_01v8_area0_1_a id_nfet_01v8_area0_1_a gm_nfet_01v8_area0_1_a vth_nfet_01v8_area0_1_b} gm_pfet_01v8_lvt_area1_3_b}

test pair-samples {a pair gives its vth difference and its current factor difference with the threshold's part taken out} -body {
    set samples [antler::mos::pair_samples [pair_figures [list $lvt] {4 36} 3] [list $lvt] {4 36} 3 27.0]
    lassign [lindex [dict get $samples $lvt 36] 2] dvt dbeta
    set ida [expr {1.002e-5 * 0.995}]
    set mean [expr {($ida + 1.0e-5) / 2.0}]
    set hand [expr {($ida - 1.0e-5) / $mean + 5.0 * (($ida + 1.0e-5) / 2.0) / $mean * 1e-3}]
    list [dict keys $samples] [dict keys [dict get $samples $lvt]] [llength [dict get $samples $lvt 4]] \
        [near $dvt 1e-3 1e-12] [near $dbeta $hand 1e-12] [near $dbeta 2e-3 1e-4]
} -result {sky130_fd_pr__nfet_01v8_lvt {4 36} 3 1 1 1}

test pair-samples-garbled {a garbled pair figure fails, naming it} -body {
    set figures [dict replace [pair_figures [list $lvt] {4} 2] id_nfet_01v8_lvt_area0_2_b 1e-5A]
    antler::mos::pair_samples $figures [list $lvt] {4} 2 27.0
} -returnCodes error -result {mos pair nfet_01v8_lvt_area0_2_b: figure id_nfet_01v8_lvt_area0_2_b is garbled: '1e-5A'}

test pair-samples-missing {a missing pair figure fails, naming it} -body {
    set figures [dict remove [pair_figures [list $lvt] {4} 2] vth_nfet_01v8_lvt_area0_1_a]
    antler::mos::pair_samples $figures [list $lvt] {4} 2 27.0
} -returnCodes error -result {mos pair nfet_01v8_lvt_area0_1_a: figure vth_nfet_01v8_lvt_area0_1_a is missing}

test pair-samples-range {a negative current or a vth over 1.5 V fails} -body {
    set figures [pair_figures [list $lvt] {4} 1]
    list [catch {antler::mos::pair_samples [dict replace $figures id_nfet_01v8_lvt_area0_1_a -1e-5] [list $lvt] {4} 1 27.0} current] \
        $current [catch {antler::mos::pair_samples [dict replace $figures vth_nfet_01v8_lvt_area0_1_b 1.6] [list $lvt] {4} 1 27.0} vth] $vth
} -match glob -result {1 {mos pair nfet_01v8_lvt_area0_1_a: ID -1e-5 A and gm * S are not both positive} 1 {mos pair nfet_01v8_lvt_area0_1_b: vth is 1.6 V}}

test sigma-hand {the sample sigma of 1, 2, 3, 4 is sqrt(5/3)} -body {
    near [antler::sigma {1 2 3 4}] [expr {sqrt(5.0 / 3.0)}] 1e-12
} -result 1

test sigma-one {one value fails} -body {
    antler::sigma {1.0}
} -returnCodes error -result {sigma: 1 value(s) are too few}

test correlation-signs {a rising set correlates +1 with itself and -1 with its negative} -body {
    list [antler::mos::correlation {1 2 3} {2 4 6}] [antler::mos::correlation {1 2 3} {-1 -2 -3}]
} -result {1.0 -1.0}

test correlation-flat {a set that does not vary shows no correlation} -body {
    antler::mos::correlation {1 2 3} {0.0 0.0 0.0}
} -result 0.0

test correlation-short {sets of unequal length fail} -body {
    antler::mos::correlation {1 2 3} {1 2}
} -returnCodes error -result {correlation: 3 and 2 values cannot be correlated}

# Pelgrom fit
set areas {4 36 256}
proc sigmas_of {coefficient {areas {4 36 256}}} {
    lmap area $areas {expr {$coefficient / sqrt($area)}}
}

test pelgrom-recovers {sigmas of A / sqrt(W L) give back A with no residual} -body {
    set fit [antler::mos::fit_pelgrom $areas [sigmas_of 7.7e-3]]
    list [near [dict get $fit coefficient] 7.7e-3 1e-15] [expr {[dict get $fit residual] < 1e-15}]
} -result {1 1}

test pelgrom-zero {sigmas of zero give a coefficient of zero, which the absolute residual passes} -body {
    set fit [antler::mos::fit_pelgrom $areas {0.0 0.0 0.0}]
    list [dict get $fit coefficient] [antler::mos::check_pelgrom $fit 5e-3 absolute "delta beta"]
} -result {0.0 0.0}

# one area's sigma scaled by 1 + s puts it 2s / (3 + s) of the fitted A off the fit of three,
# so s = 3r / (2 - r) puts it r off
proc off_fit {share index} {
    set sigmas [sigmas_of 7.7e-3]
    set scale [expr {1.0 + 3.0 * $share / (2.0 - $share)}]
    lset sigmas $index [expr {[lindex $sigmas $index] * $scale}]
    return $sigmas
}

test pelgrom-residual-inside {an area 0.249 of A off the fit passes a 0.25 limit, first or last} -body {
    lmap index {0 2} {
        set fit [antler::mos::fit_pelgrom $areas [off_fit 0.249 $index]]
        near [antler::mos::check_pelgrom $fit 0.25 relative "delta VT"] 0.249 1e-12
    }
} -result {1 1}

test pelgrom-residual-past {an area 0.251 of A off the fit fails a 0.25 limit, first or last} -body {
    lmap index {0 2} {
        set fit [antler::mos::fit_pelgrom $areas [off_fit 0.251 $index]]
        list [catch {antler::mos::check_pelgrom $fit 0.25 relative "delta VT"} message] $message
    }
} -result {{1 {pelgrom fit of delta VT: one area is 0.251 off the fit, over 0.25}} {1 {pelgrom fit of delta VT: one area is 0.251 off the fit, over 0.25}}}

test pelgrom-absolute {an area 4.9e-3 off the fit passes a 5e-3 limit, and 5.1e-3 fails} -body {
    set under [antler::mos::fit_pelgrom $areas [list [expr {(2e-3 + 1.5 * 4.9e-3) / 2.0}] [expr {2e-3 / 6.0}] [expr {2e-3 / 16.0}]]]
    set over [antler::mos::fit_pelgrom $areas [list [expr {(2e-3 + 1.5 * 5.1e-3) / 2.0}] [expr {2e-3 / 6.0}] [expr {2e-3 / 16.0}]]]
    list [near [antler::mos::check_pelgrom $under 5e-3 absolute "delta beta"] 4.9e-3 1e-12] \
        [catch {antler::mos::check_pelgrom $over 5e-3 absolute "delta beta"} message] $message
} -result {1 1 {pelgrom fit of delta beta: one area is 0.0051 off the fit, over 0.005}}

test pelgrom-garbled {a garbled sigma fails} -body {
    antler::mos::fit_pelgrom $areas {3.9e-3 1.3e-3x 4.8e-4}
} -returnCodes error -result {pelgrom fit: sigma '1.3e-3x' is not a number of zero or more}

test pelgrom-missing {a missing sigma fails} -body {
    antler::mos::fit_pelgrom $areas {3.9e-3 1.3e-3}
} -returnCodes error -result {pelgrom fit: 3 areas and 2 sigmas cannot be fitted}

test pelgrom-check-missing {a fit without its residual fails its check} -body {
    antler::mos::check_pelgrom {coefficient 7.7e-3} 0.25 relative "delta VT"
} -returnCodes error -result {pelgrom fit of delta VT has no residual}

test pelgrom-relative-zero {a relative check of a coefficient of zero fails} -body {
    antler::mos::check_pelgrom {coefficient 0.0 residual 0.0} 0.25 relative "delta VT"
} -returnCodes error -result {pelgrom fit of delta VT: the coefficient 0.0 is not positive}

test pelgrom-entries {the pairs give each device's entry, with a pure threshold draw leaving A_beta near zero} -body {
    # side a draws +d and side b -d, d alternating in sign, with the currents of a square law at 0.4 V
    set figures {}
    set index 0
    foreach area $areas {
        set draw [expr {5e-3 / sqrt($area) / sqrt(2.0)}]
        for {set pair 1} {$pair <= 4} {incr pair} {
            set d [expr {$pair % 2 ? $draw : -$draw}]
            foreach side {a b} sign {1 -1} {
                set instance [antler::mos::pair_instance $lvt $index $pair $side]
                set overdrive [expr {0.4 - $sign * $d}]
                dict set figures vth_$instance [expr {0.45 + $sign * $d}]
                dict set figures id_$instance [expr {1e-4 * $overdrive ** 2}]
                dict set figures gm_$instance [expr {2e-4 * $overdrive}]
            }
        }
        incr index
    }
    set entry [dict get [antler::mos::pelgrom [antler::mos::pair_samples $figures [list $lvt] $areas 4 27.0] \
        $areas 4 0.25 5e-3] $lvt]
    # four pairs of +-2d have a sample sigma of 2d sqrt(4/3)
    list [near [dict get $entry avt] [expr {sqrt(2.0) * 5e-3 * sqrt(4.0 / 3.0)}] 1e-8] \
        [expr {abs([dict get $entry abeta]) < 1e-4}] [dict get $entry areas] [dict get $entry sizes] \
        [llength [dict get $entry sigmas]] [dict get $entry pairs]
} -result {1 1 {4 36 256} {{4 1} {12 3} {32 8}} 3 4}

# gm/ID lookup
set loaded [antler::char::load_mos [file join $cases char] tt]
set mos [dict get $loaded tt mos]

test lookup-inside {halfway between two rows in log current gives the mean of their gm/ID and VGS} -body {
    set current [expr {sqrt(1e-8 * 1e-7)}]
    list [near [antler::char::gm_over_id $mos $lvt 1 $current] 24.5 1e-9] \
        [near [antler::char::gate_voltage $mos $lvt 1 $current] 0.35 1e-9]
} -result {1 1}

test lookup-log {a tenth of the way in log current is a tenth of the way in gm/ID} -body {
    near [antler::char::gm_over_id $mos $lvt 1 [expr {1e-8 * 10 ** 0.1}]] 26.5 1e-9
} -result 1

test lookup-ends {the first and last rows give their own values} -body {
    list [antler::char::gm_over_id $mos $lvt 1 1e-9] [antler::char::gm_over_id $mos $lvt 1 1e-6] \
        [antler::char::gm_over_id $mos $lvt 2.0 1e-6]
} -result {30.0 14.0 15.0}

test lookup-row {a current on a row gives that row} -body {
    antler::char::gm_over_id $mos $lvt 1 1e-7
} -result 22.0

test lookup-below {a current just under the first row fails} -body {
    antler::char::gm_over_id $mos $lvt 1 0.99e-9
} -returnCodes error -result {gm/ID: 0.99e-9 A per square is outside the rows of sky130_fd_pr__nfet_01v8_lvt at l 1, 1e-9 to 1e-6 A}

test lookup-above {a current just over the last row fails} -body {
    antler::char::gm_over_id $mos $lvt 1 1.01e-6
} -returnCodes error -result {gm/ID: 1.01e-6 A per square is outside the rows of sky130_fd_pr__nfet_01v8_lvt at l 1, 1e-9 to 1e-6 A}

test lookup-length {a length without rows fails} -body {
    antler::char::gm_over_id $mos $lvt 4 1e-7
} -returnCodes error -result {gm/ID: no rows of sky130_fd_pr__nfet_01v8_lvt at l 4}

test lookup-device {a device without rows fails} -body {
    antler::char::gm_over_id $mos $pfet 1 1e-7
} -returnCodes error -result {gm/ID: no rows of sky130_fd_pr__pfet_01v8_lvt}

test lookup-current {a garbled or zero current fails} -body {
    list [catch {antler::char::gm_over_id $mos $lvt 1 1e-7A} garbled] $garbled \
        [catch {antler::char::gm_over_id $mos $lvt 1 0} zero] $zero
} -result {1 {gm/ID: current '1e-7A' is not a positive number} 1 {gm/ID: current '0' is not a positive number}}

# loaded files
test load-tt {the mismatch corner's two files read} -body {
    list [dict keys [dict get $loaded tt]] [dict get $loaded tt mos vt $lvt 2] \
        [dict get $loaded tt mismatch pelgrom $lvt avt]
} -result {{mos mismatch} 0.46 0.0078}

test load-other-corner-only-mos {a corner other than the mismatch corner reads its MOS file alone} -body {
    dict keys [dict get [antler::char::load_mos [file join $cases char] {ff_cold}] ff_cold]
} -result mos

test load-missing {a corner never characterised fails, naming the file} -body {
    antler::char::load_mos [file join $cases char] {tt nocorner}
} -returnCodes error -result "characterisation file [file join $cases char nocorner mos.tcl] is missing; run 'make characterise'"

test load-no-vt {a MOS file without its thresholds fails} -body {
    antler::char::load_mos [file join $cases char] sf
} -returnCodes error -result "file [file join $cases char sf mos.tcl] does not set vt"

test load-other-corner {a MOS file of another corner fails} -body {
    antler::char::load_mos [file join $cases char] ss_hot
} -returnCodes error -result "characterisation file [file join $cases char ss_hot mos.tcl] is of corner 'ss_cold'"

test load-garbled-row {a garbled row fails} -body {
    antler::char::load_mos [file join $cases char] ff_hot
} -returnCodes error -result "characterisation file [file join $cases char ff_hot mos.tcl]: sky130_fd_pr__nfet_01v8_lvt at l 1 has row '1e-8 27.0x 0.3'"

test load-falling {rows that fall in current fail} -body {
    antler::char::load_mos [file join $cases char] fs
} -returnCodes error -result "characterisation file [file join $cases char fs mos.tcl]: sky130_fd_pr__nfet_01v8_lvt at l 1 does not rise in current at '1e-9 22.0 0.4'"

test load-no-pelgrom {a mismatch file without its Pelgrom entries fails} -body {
    antler::char::load_mos [file join $cases char] ff_cold ff_cold
} -returnCodes error -result "file [file join $cases char ff_cold mismatch.tcl] does not set pelgrom"

test load-no-abeta {a Pelgrom entry without A_beta fails} -body {
    antler::char::load_mos [file join $cases char] ss_cold ss_cold
} -returnCodes error -result "characterisation file [file join $cases char ss_cold mismatch.tcl]: sky130_fd_pr__nfet_01v8_lvt has no abeta"

test load-no-mismatch {a mismatch corner without its mismatch file fails} -body {
    antler::char::load_mos [file join $cases char] ll ll
} -returnCodes error -result "characterisation file [file join $cases char ll mismatch.tcl] is missing; run 'make characterise'"

# the card's matching constants and the hand check
test card-read {each device's own constant is read, nfet_01v8 apart from nfet_01v8_lvt} -body {
    lmap device [list $nfet $lvt $pfet] {antler::mos::card_mismatch [file join $cases card_matching.spice] $device}
} -result {4.000e-03 5.000e-03 1.000e-02}

test card-garbled {a garbled constant fails} -body {
    antler::mos::card_mismatch [file join $cases card_garbled.spice] $pfet
} -returnCodes error -result "card [file join $cases card_garbled.spice]: sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt is '1.0e-02x'"

test card-missing {a device the card does not name fails} -body {
    antler::mos::card_mismatch [file join $cases card_short.spice] $pfet
} -returnCodes error -result "card [file join $cases card_short.spice] sets no sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"

test card-no-file {a card that cannot be read fails} -body {
    antler::mos::card_mismatch [file join $cases nothere.spice] $pfet
} -returnCodes error -result "deck [file join $cases nothere.spice] cannot be read"

test card-kit {the kit's card gives nfet_01v8_lvt a positive constant} -body {
    expr {[antler::mos::card_mismatch [antler::mos::card_path sky130A] $lvt] > 0}
} -result 1

proc hand_results {avt} {
    global cases lvt
    lmap result [antler::checks::hand_avt [dict create $lvt [dict create avt $avt]] [list $lvt] \
        [file join $cases card_matching.spice] 15.0 tt] {dict get $result pass}
}

test hand-avt-inside {an A_VT 14.9% over or under sqrt(2) times the card's constant passes a 15% limit} -body {
    set reference [expr {sqrt(2.0) * 5e-3}]
    list [hand_results [expr {$reference * 1.149}]] [hand_results [expr {$reference * 0.851}]]
} -result {1 1}

test hand-avt-past {an A_VT 15.1% over or under fails, and so does one sqrt(2) off} -body {
    set reference [expr {sqrt(2.0) * 5e-3}]
    list [hand_results [expr {$reference * 1.151}]] [hand_results [expr {$reference * 0.849}]] \
        [hand_results [expr {$reference / sqrt(2.0)}]]
} -result {0 0 0}

test hand-avt-row {the check names the device and the corner and reads in V um} -body {
    set result [lindex [antler::checks::hand_avt [dict create $lvt {avt 0.0071}] [list $lvt] \
        [file join $cases card_matching.spice] 15.0 tt] 0]
    list [dict get $result name] [dict get $result unit] [near [dict get $result reference] 7.0711e-3 1e-7]
} -result {{A_VT of sky130_fd_pr__nfet_01v8_lvt at tt against sqrt(2) sw_mm_vth0 of the card} {V um} 1}

test hand-avt-missing {a device without an A_VT fails} -body {
    antler::checks::hand_avt [dict create $lvt {avt 0.0071}] [list $lvt $pfet] [file join $cases card_matching.spice] 15.0 tt
} -returnCodes error -result {hand A_VT: the mismatch file has no A_VT of sky130_fd_pr__pfet_01v8_lvt}

test hand-avt-garbled {a garbled A_VT fails} -body {
    antler::checks::hand_avt [dict create $lvt {avt 0.0071x}] [list $lvt] [file join $cases card_matching.spice] 15.0 tt
} -returnCodes error -result {check A_VT of sky130_fd_pr__nfet_01v8_lvt at tt against sqrt(2) sw_mm_vth0 of the card: '0.0071x' is not a number}

cleanupTests
