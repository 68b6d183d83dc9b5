package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

set cases [file join $root tests cases extracted]
set runs [file join $root build test extracted]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    antler::char::read_text [file join $::cases $name.spice]
}

# the block's text with one line changed, which must be there
proc changed {from to} {
    set text [case block]
    if {[string first $from $text] < 0} {
        error "the block case has no line '$from'"
    }
    string map [list $from $to] $text
}

proc names {devices} {
    lmap device $devices {dict get $device name}
}

# base
test base-piece {a piece is named after its net} -body {
    lmap piece {va va__label1xt0 net_15_225_7_395__a_3045_1479t0 net_15_225_7_395 vss__label4xn573} {
        antler::extracted::base $piece
    }
} -result {va va net_15_225_7_395 net_15_225_7_395 vss}

# devices
test devices-read {device lines of the subcircuit only, each with its kind, continuation lines joined} -body {
    set devices [antler::extracted::devices [case block] bandgap]
    list [llength $devices] [lindex $devices 0] [lsearch -inline -index 1 $devices Xr2] \
        [dict get [lsearch -inline -index 1 $devices Xn1] params]
} -result {30 {name Xq1 kind pnp model sky130_fd_pr__pnp_05v5_W3p40L3p40 nets {vss vss va__q1} params {}} {name Xr2 kind res model sky130_fd_pr__res_xhigh_po_2p85 nets {net_5_5_7_395__a_1_2t0 ve2__r1 vss} params {l 14.95}} {ad 1.19625 pd 8.54 as 1.19625 ps 8.54 w 8.25 l 8}}

test devices-kinds {pnp, res, mos and cap by the kit's names, anything else other} -body {
    set text ".subckt kinds a b\nX1 a b nokit_cell w=1\nXc a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends"
    lmap device [antler::extracted::devices [case block]\n$text kinds] {dict get $device kind}
} -result {other cap}

test devices-count {a kit device with a terminal too many fails} -body {
    antler::extracted::devices [changed "Xpass vref g" "Xpass vref vref g"] bandgap
} -returnCodes error -match glob -result {extracted netlist: line * mos device Xpass has 5 terminals, not 4}

test devices-missing {a netlist without the subcircuit fails} -body {
    antler::extracted::devices [case block] nokit_bandgap
} -returnCodes error -result {extracted netlist: no subcircuit nokit_bandgap}

test devices-no-ends {a subcircuit without .ends fails} -body {
    antler::extracted::devices [string map {.ends {}} [case segment]] segment
} -returnCodes error -result {extracted netlist: subcircuit segment has no .ends}

test devices-garbled-parameter {a word after the parameters that is no parameter fails} -body {
    antler::extracted::devices [changed "Xrd1 vss vss vss sky130_fd_pr__res_xhigh_po_2p85 l=14.95" \
        "Xrd1 vss vss vss sky130_fd_pr__res_xhigh_po_2p85 l=14.95 vss"] bandgap
} -returnCodes error -match glob -result {extracted netlist: line *: 'vss' is not a parameter}

test devices-garbled-value {an R element with a garbled value fails} -body {
    antler::extracted::devices [changed "Rw2 va va__q1 3" "Rw2 va va__q1 3x"] bandgap
} -returnCodes error -match glob -result {extracted netlist: line *: Rw2 has the value '3x'}

test devices-garbled-element {an R element without its value fails} -body {
    antler::extracted::devices [changed "Rw2 va va__q1 3" "Rw2 va va__q1"] bandgap
} -returnCodes error -match glob -result {extracted netlist: line *: 'Rw2 va va__q1' is not an element with two nodes and a value}

test devices-unread {an element of another letter fails, since it is not read} -body {
    antler::extracted::devices [changed "Rw2 va va__q1 3" "Dw2 va va__q1 diode"] bandgap
} -returnCodes error -match glob -result {extracted netlist: line *: 'Dw2 va va__q1 diode' is not read here}

test devices-twice {an element named twice fails} -body {
    antler::extracted::devices [changed "Rw3 va va__r 5" "Rw2 va va__r 5"] bandgap
} -returnCodes error -match glob -result {extracted netlist: line *: element Rw2 is named twice}

test devices-scale {a value with a spice scale is read} -body {
    antler::extracted::number 1.5k
} -result 1500.0

# path_resistance, against hand values
test path-series {3, 4 and 5 ohm in series} -body {
    near [antler::extracted::path_resistance [case paths] paths s {{X1 0}} {{X2 0}}] 12.0 1e-12
} -result 1

test path-parallel {6 and 3 ohm in parallel give 2} -body {
    near [antler::extracted::path_resistance [case paths] paths p {{X1 1}} {{X2 1}}] 2.0 1e-12
} -result 1

# 10 and 20 ohm on one side, 20 and 10 on the other, 50 across: with 1 A in, symmetry puts
# v(b) + v(c) = v(a), node b gives 19 v(b) = 12 v(a) and node a gives v(a) - v(b) / 2 = 1, so 190/13 ohm
test path-mesh {a bridge of 10, 20, 20, 10 and 50 ohm} -body {
    near [antler::extracted::path_resistance [case paths] paths m {{X1 2}} {{X2 2}}] [expr {190.0 / 13}] 1e-12
} -result 1

test path-mesh-reversed {the same bridge measured the other way} -body {
    near [antler::extracted::path_resistance [case paths] paths m {{X2 2}} {{X1 2}}] [expr {190.0 / 13}] 1e-12
} -result 1

test path-shorted-set {two terminals of a set are shorted, which shorts the 50 ohm and leaves 20 and 10 in parallel} -body {
    near [antler::extracted::path_resistance [case paths] paths m {{X3 0} {X3 1}} {{X2 2}}] [expr {20.0 / 3}] 1e-12
} -result 1

test path-unjoined {two pieces the net's R elements do not join fail} -body {
    antler::extracted::path_resistance [case paths] paths u {{X1 3}} {{X2 3}}
} -returnCodes error -result {extracted netlist: the R elements of u do not join X1 3 to X2 3}

test path-no-piece {a terminal on another net fails} -body {
    antler::extracted::path_resistance [case paths] paths s {{X1 1}} {{X2 0}}
} -returnCodes error -result {extracted netlist: terminal 1 of X1 is on p__a, which is no piece of s}

test path-no-terminal {a terminal past the device's last fails} -body {
    antler::extracted::path_resistance [case paths] paths s {{X1 4}} {{X2 0}}
} -returnCodes error -result {extracted netlist: X1 has no terminal 4}

test path-no-device {a device that is not there fails} -body {
    antler::extracted::path_resistance [case paths] paths s {{X9 0}} {{X2 0}}
} -returnCodes error -result {extracted netlist: no device X9}

test path-missing {a netlist without the subcircuit fails} -body {
    antler::extracted::path_resistance [case paths] nokit_paths s {{X1 0}} {{X2 0}}
} -returnCodes error -result {extracted netlist: no subcircuit nokit_paths}

test path-garbled {a garbled R element fails} -body {
    antler::extracted::path_resistance [string map {"Rw1 s__b s__c 4" "Rw1 s__b s__c four"} [case paths]] \
        paths s {{X1 0}} {{X2 0}}
} -returnCodes error -match glob -result {extracted netlist: line *: Rw1 has the value 'four'}

test path-across-nets {an R element from a piece of the net to another net fails} -body {
    antler::extracted::path_resistance [string map {"Rw1 s__b s__c 4" "Rw1 s__b p 4"} [case paths]] \
        paths s {{X1 0}} {{X2 0}}
} -returnCodes error -result {extracted netlist: Rw1 joins s__b to p, which are not both pieces of s}

# wiring, against the hand values of the block case: va 2 || 2 + 3, vb 3 || 3 + 2.5, ve2 1 + 8 / 8
proc rounded {figures} {
    dict map {name value} $figures {format %.6g $value}
}

# the gate stubs meet each path at a junction and carry no current, so only the wiring from the
# junction on counts: 3 ohm to Q1, 2.5 ohm to R1's top, and 1 + 8 / 8 ohm from R1's foot to Q2
test wiring-block {both emitter paths of the block case, from the sensing junctions} -body {
    rounded [antler::extracted::wiring [case block] bandgap]
} -result {va 3 vb 2.5 ve2 2 one 3 two 4.5 difference 1.5}

test wiring-other-order {the va path the longer of the two gives a negative difference} -body {
    rounded [antler::extracted::wiring [changed "Rw2 va va__q1 3" "Rw2 va va__q1 7"] bandgap]
} -result {va 7 vb 2.5 ve2 2 one 7 two 4.5 difference -2.5}

test wiring-r1-chain {R1's top on vb and foot on ve2, found by walking from vb} -body {
    lrange [antler::extracted::r1_chain [antler::extracted::parse [case block] bandgap]] 0 2
} -result {{Xr1 0} {Xr2 1} {Xr1 Xr2}}

test wiring-no-r1 {no resistor chain from vb to ve2 fails} -body {
    antler::extracted::wiring [changed "Xr2 net_5_5_7_395__a_1_2t0 ve2__r1" "Xr2 net_5_5_7_395__a_1_2t0 vref"] bandgap
} -returnCodes error -result {extracted netlist: 0 resistor chains from vb reach ve2, not 1}

test wiring-two-r1 {two resistor chains from vb to ve2 fail} -body {
    antler::extracted::wiring [changed "Xb1 b_1_2 vref__b" "Xb1 b_1_2 ve2"] bandgap
} -returnCodes error -result {extracted netlist: 2 resistor chains from vb reach ve2, not 1}

test wiring-branch {an inner net with a third terminal ends the chain} -body {
    antler::extracted::wiring [changed "Xcr1 comp vref__c" "Xcr1 comp net_5_5_7_395"] bandgap
} -returnCodes error -result {extracted netlist: 0 resistor chains from vb reach ve2, not 1}

test wiring-no-gate {no amplifier gate on vb fails} -body {
    antler::extracted::wiring [string map {"d1 vb__a" "d1 vdd_f" "vb__b d1" "vdd_f d1"} [case block]] bandgap
} -returnCodes error -result {extracted netlist: no MOS gate is on vb}

test wiring-unjoined {a Q2 emitter the ve2 wiring does not reach fails} -body {
    antler::extracted::wiring [changed "Rw18 ve2 ve2__q8 8" "Rw18 ve2__q7 ve2__q9 8"] bandgap
} -returnCodes error -match glob -result {extracted netlist: the R elements of ve2 do not join Xr2 1 to *}

test wiring-missing {a netlist without the subcircuit fails} -body {
    antler::extracted::wiring [case block] nokit_bandgap
} -returnCodes error -result {extracted netlist: no subcircuit nokit_bandgap}

# sense_emitters
test sense-block {one source at Q1 and eight at Q2, each in series with its emitter} -body {
    lassign [antler::extracted::sense_emitters [case block] bandgap va ve2] text one two
    set devices [antler::extracted::devices $text bandgap]
    list $one $two [dict get [lsearch -inline -index 1 $devices Xq1] nets] \
        [regexp -line {^vxq1_emitter va__q1 xq1_emitter 0$} $text] \
        [regexp -line {^vxq2_8_emitter ve2__q8 xq2_8_emitter 0$} $text] \
        [dict get [lsearch -inline -index 1 $devices Xd1] nets]
} -result {vxq1_emitter {vxq2_1_emitter vxq2_2_emitter vxq2_3_emitter vxq2_4_emitter vxq2_5_emitter vxq2_6_emitter vxq2_7_emitter vxq2_8_emitter} {vss vss xq1_emitter} 1 1 {vss vss vss__d1}}

test sense-no-q1 {no emitter on va fails} -body {
    antler::extracted::sense_emitters [changed "vss vss va__q1" "vss vss vss__q1"] bandgap va ve2
} -returnCodes error -result {extracted netlist: 0 PNP emitters are on va, not 1}

test sense-two-q1 {two emitters on va fail} -body {
    antler::extracted::sense_emitters [changed "Xd1 vss vss vss__d1" "Xd1 vss vss va__d1"] bandgap va ve2
} -returnCodes error -result {extracted netlist: 2 PNP emitters are on va, not 1}

test sense-seven-q2 {seven emitters on ve2 fail} -body {
    antler::extracted::sense_emitters [changed "vss vss ve2__q8" "vss vss vss__q8"] bandgap va ve2
} -returnCodes error -result {extracted netlist: 7 PNP emitters are on ve2, not 8}

test sense-nine-q2 {nine emitters on ve2 fail} -body {
    antler::extracted::sense_emitters [changed "Xd1 vss vss vss__d1" "Xd1 vss vss ve2__d1"] bandgap va ve2
} -returnCodes error -result {extracted netlist: 9 PNP emitters are on ve2, not 8}

test sense-stray {an emitter on another net fails} -body {
    antler::extracted::sense_emitters [changed "Xd1 vss vss vss__d1" "Xd1 vss vss vb__d1"] bandgap va ve2
} -returnCodes error -result {extracted netlist: PNP Xd1 has its emitter on vb, not va, ve2 or vss}

test sense-name-taken {a new node whose name is in use fails} -body {
    antler::extracted::sense_emitters [changed "Rw3 va va__r 5" "Rw3 va xq1_emitter 5"] bandgap va ve2
} -returnCodes error -result {extracted netlist: the new name xq1_emitter is already in use}

test sense-missing {a netlist without the subcircuit fails} -body {
    antler::extracted::sense_emitters [case block] nokit_bandgap va ve2
} -returnCodes error -result {extracted netlist: no subcircuit nokit_bandgap}

# without_net
test without-startup {the three start-up devices go, with the wiring of su, and nothing else} -body {
    set before [antler::extracted::parse [case block] bandgap]
    set after [antler::extracted::parse [antler::extracted::without_net [case block] bandgap su 3] bandgap]
    set kept [lmap wire [dict get $after wires] {dict get $wire name}]
    list [expr {[llength [dict get $before devices]] - [llength [dict get $after devices]]}] \
        [lsearch -all -inline -glob [names [dict get $after devices]] Xsu*] \
        [lmap name {Rw22 Rw23 Rw24 Cw2 Cw3 Cw4} {expr {$name in $kept}}]
} -result {3 {} {1 0 0 0 0 1}}

test without-other-text {the rest of the text is kept as it was} -body {
    set text [antler::extracted::without_net [case block] bandgap su 3]
    list [expr {[string first "Xr2 net_5_5_7_395__a_1_2t0 ve2__r1 vss sky130_fd_pr__res_xhigh_po_2p85\n+ l=14.95" $text] > 0}] \
        [string match "* bandgap, *\n.subckt other va vb\n*" $text] [string equal [string index $text end] \n]
} -result {1 1 1}

test without-too-few {a count one past the devices on su fails} -body {
    antler::extracted::without_net [case block] bandgap su 4
} -returnCodes error -result {extracted netlist: 3 devices of bandgap have a terminal on su, not 4}

test without-too-many {a count one short of the devices on su fails} -body {
    antler::extracted::without_net [case block] bandgap su 2
} -returnCodes error -result {extracted netlist: 3 devices of bandgap have a terminal on su, not 2}

test without-missing {a netlist without the subcircuit fails} -body {
    antler::extracted::without_net [case block] nokit_bandgap su 3
} -returnCodes error -result {extracted netlist: no subcircuit nokit_bandgap}

# body_coefficient
set design [antler::design::load [file join $root design bandgap.tcl]]

test body-block {every res_xhigh_po of the block gets a body source and a sense source, dummies included} -body {
    set text [antler::extracted::body_coefficient [case block] bandgap $design]
    set devices [antler::extracted::devices $text bandgap]
    list [regexp -all -line {^bx\w+_body } $text] [regexp -all -line {^vx\w+_body } $text] \
        [dict get [lsearch -inline -index 1 $devices Xr2] nets] \
        [regexp -line {^vxr2_body xr2_body ve2__r1 0$} $text] \
        [regexp -line {^bxrd1_body xrd1_foot xrd1_body v = i\(vxrd1_body\) \* } $text] \
        [regexp -line {^bxcr1_body .*\(0\.69 - 0\.056 \+ 2 \* sw_polycd\)} $text]
} -result {9 9 {net_5_5_7_395__a_1_2t0 xr2_foot vss} 1 1 1}

test body-width {a res_xhigh_po without a width in its model name fails} -body {
    antler::extracted::body_coefficient [changed "vss sky130_fd_pr__res_xhigh_po_0p69 l=28" \
        "vss sky130_fd_pr__res_xhigh_po l=28 w=0.69"] bandgap $design
} -returnCodes error -result {extracted netlist: sky130_fd_pr__res_xhigh_po names no width}

test body-length {a res_xhigh_po without l fails} -body {
    antler::extracted::body_coefficient [changed "vss sky130_fd_pr__res_xhigh_po_0p69 l=28" \
        "vss sky130_fd_pr__res_xhigh_po_0p69"] bandgap $design
} -returnCodes error -result {extracted netlist: Xcr1 has no length}

test body-mult {a res_xhigh_po of several units fails, as the source carries one unit's body} -body {
    antler::extracted::body_coefficient [changed "vss sky130_fd_pr__res_xhigh_po_0p69 l=28" \
        "vss sky130_fd_pr__res_xhigh_po_0p69 l=28 mult=2"] bandgap $design
} -returnCodes error -result {extracted netlist: Xcr1 has mult=2, which the body source does not split}

test body-none {a subcircuit without res_xhigh_po fails} -body {
    antler::extracted::body_coefficient [case paths] paths $design
} -returnCodes error -result {extracted netlist: subcircuit paths has no res_xhigh_po}

test body-missing {a netlist without the subcircuit fails} -body {
    antler::extracted::body_coefficient [case block] nokit_bandgap $design
} -returnCodes error -result {extracted netlist: no subcircuit nokit_bandgap}

test transforms-in-turn {each transform reads the copy of the one before} -body {
    set text [antler::extracted::body_coefficient [case block] bandgap $design]
    set text [lindex [antler::extracted::sense_emitters $text bandgap va ve2] 0]
    set text [antler::extracted::without_net $text bandgap su 3]
    set netlist [antler::extracted::parse $text bandgap]
    list [llength [dict get $netlist devices]] [llength [dict get $netlist sources]]
} -result {27 27}

test source-garbled {a source without its value fails} -body {
    antler::extracted::devices [changed "Rw2 va va__q1 3" "vw2 va va__q1"] bandgap
} -returnCodes error -match glob -result {extracted netlist: line *: 'vw2 va va__q1' is not a source with two nodes and a value}

# one segment at 125 C with its foot at 0.9 V: the extracted copy against the same segment typed
# out by the schematic's chain, and against the segment without the coefficient
proc segment_current {name body} {
    global design runs
    set models [antler::spice::models [dict get $design kit]]
    set deck [join [list "one res_xhigh_po segment, $name" ".lib $models tt" $body ".temp 125" \
        "xseg top foot 0 segment" "vtop top 0 dc 1.9" "vfoot foot 0 dc 0.9" \
        ".control" "set numdgt=10" "op" "let current = -i(vtop)" "print current" ".endc" ".end"] \n]
    dict get [antler::spice::run [file join $runs $name] $deck {current}] current
}

test body-segment {the body source on the extracted segment gives the schematic chain's current at 125 C} -body {
    set extracted [segment_current extracted [antler::extracted::body_coefficient [case segment] segment $design]]
    set chain [segment_current chain [join [list ".subckt segment top foot vss" "vr_body top r_top 0" \
        {*}[antler::checks::chain r r_top foot 2.85 {1 14.95} sky130_fd_pr__res_xhigh_po $design] ".ends segment"] \n]]
    set plain [segment_current plain [case segment]]
    list [expr {abs($extracted / $chain - 1.0) < 1e-6}] [expr {$extracted / $plain > 1.2}]
} -result {1 1}

# the ground joined into one node
test collapse-joined {the pieces of vss join vss, their wiring goes and every other element stays} -body {
    set text [antler::extracted::collapse [case block] bandgap vss]
    set netlist [antler::extracted::parse $text bandgap]
    list [lsearch -all -inline [lmap wire [dict get $netlist wires] {dict get $wire nets}] *vss__*] \
        [dict get [lsearch -inline -index 1 [antler::extracted::devices $text bandgap] Xd1] nets] \
        [llength [dict get $netlist devices]] [llength [dict get [antler::extracted::parse [case block] bandgap] devices]]
} -result {{} {vss vss vss} 30 30}

test collapse-wires-gone {the R elements between two pieces of vss go and the others stay} -body {
    set before [lmap wire [dict get [antler::extracted::parse [case block] bandgap] wires] {dict get $wire name}]
    set after [lmap wire [dict get [antler::extracted::parse [antler::extracted::collapse [case block] bandgap vss] bandgap] wires] {dict get $wire name}]
    lmap name $before {expr {$name in $after ? [continue] : $name}}
} -result {Rw25 Rw26}

test collapse-no-port {a net that is no port of the subcircuit fails} -body {
    antler::extracted::collapse [case block] bandgap va
} -returnCodes error -result {extracted netlist: va is no port of bandgap}

test collapse-no-wiring {a port without pieces to join fails} -body {
    antler::extracted::collapse [case block] bandgap vdd
} -returnCodes error -result {extracted netlist: vdd of bandgap has no wiring to join}

# a sense source at one terminal
test sense-terminal {a 0 V source goes in series with the terminal, and the device keeps its other nets} -body {
    lassign [antler::extracted::sense_terminal [case block] bandgap {Xsu_p 2} vstartup] text source
    list $source [dict get [lsearch -inline -index 1 [antler::extracted::devices $text bandgap] Xsu_p] nets] \
        [regexp -line {^vstartup vdd_f vstartup_node 0$} $text]
} -result {vstartup {su__d vref__g vstartup_node vdd_f} 1}

test sense-terminal-unknown {a device the subcircuit lacks fails} -body {
    antler::extracted::sense_terminal [case block] bandgap {Xnokit 2} vstartup
} -returnCodes error -result {extracted netlist: no device Xnokit in bandgap}

test sense-terminal-index {a terminal past the device's last fails} -body {
    antler::extracted::sense_terminal [case block] bandgap {Xsu_p 4} vstartup
} -returnCodes error -result {extracted netlist: Xsu_p has no terminal 4}

test sense-terminal-taken {a source name already in use fails} -body {
    antler::extracted::sense_terminal [case block] bandgap {Xsu_p 2} comp
} -returnCodes error -result {extracted netlist: the new name comp is already in use}

cleanupTests
