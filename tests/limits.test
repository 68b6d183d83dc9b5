package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

set cases [file join $root tests cases limits]
set signoff [file join $root signoff bandgap.limits.toml]

proc limits {name} {
    global cases
    antler::limits::corners [file join $cases $name.toml]
}

proc includes {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]} {
            lappend names [file tail $path]
        }
    }
    return $names
}

# the project's limits file
test corners-signoff {the limits file gives seven corners in file order} -body {
    lmap corner [antler::limits::corners $signoff] {dict get $corner name}
} -result {tt ss_cold ss_hot ff_cold ff_hot sf fs}

test corners-signoff-passives {res and cap default to nom where the file leaves them out} -body {
    lmap corner [antler::limits::corners $signoff] {list [dict get $corner res] [dict get $corner cap]}
} -result {{nom nom} {high high} {high high} {low low} {low low} {nom nom} {nom nom}}

test corners-signoff-tt {the tt corner reads whole} -body {
    antler::limits::corner [antler::limits::corners $signoff] tt
} -result {name tt process tt vdd 1.8 temp 27 res nom cap nom}

test corners-signoff-ff-hot {ff_hot is at 125 C and 1.98 V with low passives} -body {
    antler::limits::corner [antler::limits::corners $signoff] ff_hot
} -result {name ff_hot process ff vdd 1.98 temp 125 res low cap low}

test corner-unknown {a corner that is not in the file fails} -body {
    antler::limits::corner [antler::limits::corners $signoff] tt_hot
} -returnCodes error -result {corner 'tt_hot' is not in the limits file}

# a small file
test corners-small {spec tables between corners are skipped} -body {
    limits small
} -result {{name tt process tt vdd 1.8 temp 27 res nom cap nom} {name ss_hot process ss vdd 1.62 temp 125 res high cap high}}

# missing and garbled files
test corners-missing {a missing file fails} -body {
    antler::limits::corners [file join $cases nothere.toml]
} -returnCodes error -result "limits file [file join $cases nothere.toml] cannot be read"

test corners-none {a file without a corner fails} -body {
    limits no_corners
} -returnCodes error -result "limits file [file join $cases no_corners.toml] has no corners"

test corners-no-process {a corner without process fails, at its header line} -body {
    limits no_process
} -returnCodes error -result "[file join $cases no_process.toml]:7: corner has no process"

test corners-duplicate {a corner named twice fails} -body {
    limits duplicate
} -returnCodes error -result "limits file [file join $cases duplicate.toml] names corner 'tt' twice"

test corners-unknown-key {an unknown corner key fails} -body {
    limits unknown_key
} -returnCodes error -result "[file join $cases unknown_key.toml]:6: corner key 'vbb' is not known"

test corners-key-twice {a corner key given twice fails} -body {
    limits twice
} -returnCodes error -result "[file join $cases twice.toml]:6: corner key 'temp' is given twice"

test corners-garbled-value {a value with a unit stuck on fails} -body {
    limits garbled_value
} -returnCodes error -result "[file join $cases garbled_value.toml]:4: value of 'vdd' cannot be read: '1.8V'"

test corners-text-temp {a temperature given as a word fails} -body {
    limits text_temp
} -returnCodes error -result "[file join $cases text_temp.toml]:1: corner temp is not a number"

test corners-res-without-cap {res set without cap fails} -body {
    limits res_without_cap
} -returnCodes error -result \
    "[file join $cases res_without_cap.toml]:1: corner sets one of res and cap without the other"

test corners-typical-res {a passive corner of another name fails} -body {
    limits typical_res
} -returnCodes error -match glob -result "[file join $cases typical_res.toml]:1: corner res 'typical' is not *"

test corners-cut-header {a header cut short fails} -body {
    limits cut_header
} -returnCodes error -result "[file join $cases cut_header.toml]:1: header cannot be read: '\[\[corner\]'"

# model cards of a corner
test models-tt {tt with nominal passives keeps the kit's nominal files} -body {
    set names [includes [antler::spice::corner_models sky130A tt nom nom]]
    list [expr {"parameters_fet_tt.spice" in $names}] [expr {"parameters_res_nom.spice" in $names}] \
        [expr {"parameters_cap_nom.spice" in $names}] [expr {"res_typical__cap_typical.spice" in $names}]
} -result {1 1 1 1}

test models-ss-high {ss with high passives swaps in the high files} -body {
    set names [includes [antler::spice::corner_models sky130A ss high high]]
    list [expr {"parameters_fet_ss.spice" in $names}] [expr {"parameters_res_high.spice" in $names}] \
        [expr {"parameters_cap_high.spice" in $names}] [expr {"res_high__cap_high.spice" in $names}] \
        [expr {"res_high__cap_high__lin.spice" in $names}] [lsearch -all -inline $names *nom*] \
        [lsearch -all -inline $names *typical*]
} -result {1 1 1 1 1 {} {}}

test models-ff-low {ff with low passives swaps in the low files} -body {
    lsearch -all -inline [includes [antler::spice::corner_models sky130A ff low low]] *low*
} -result {parameters_res_low.spice parameters_cap_low.spice res_low__cap_low.spice res_low__cap_low__lin.spice}

test models-whole-paths {every include is a readable absolute path, and no section is called} -body {
    set text [antler::spice::corner_models sky130A ss high high]
    set bad {}
    foreach line [split $text \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]} {
            if {[file pathtype $path] ne "absolute" || ![file readable $path]} {
                lappend bad $path
            }
        } elseif {[regexp {^\.lib} $line]} {
            lappend bad $line
        }
    }
    set bad
} -result {}

test models-every-corner {every corner of the limits file has model cards} -body {
    lmap corner [antler::limits::corners $signoff] {
        dict with corner {}
        expr {[llength [includes [antler::spice::corner_models sky130A $process $res $cap]]] > 10}
    }
} -result {1 1 1 1 1 1 1}

test models-nokit {an unknown kit is refused} -body {
    antler::spice::corner_models nokit tt nom nom
} -returnCodes error -result {kit 'nokit' is not known; known: sky130A}

test models-unknown-process {an unknown process section is refused} -body {
    antler::spice::corner_models sky130A xx nom nom
} -returnCodes error -result {kit 'sky130A' has no process section 'xx'}

test models-process-pattern {a process that is a pattern is refused} -body {
    antler::spice::corner_models sky130A t. nom nom
} -returnCodes error -result {kit 'sky130A' has no process section 't.'}

test models-res-alone {res high with cap nom is refused} -body {
    antler::spice::corner_models sky130A ss high nom
} -returnCodes error -result {passive corner res 'high' cap 'nom' is not nom, low or high for both}

test models-cap-alone {res nom with cap low is refused} -body {
    antler::spice::corner_models sky130A ff nom low
} -returnCodes error -result {passive corner res 'nom' cap 'low' is not nom, low or high for both}

test models-garbled-passive {a passive corner of another name is refused} -body {
    antler::spice::corner_models sky130A tt typical typical
} -returnCodes error -result {passive corner res 'typical' cap 'typical' is not nom, low or high for both}

cleanupTests
