package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc magic_run {script} {
    global root env
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output]
    if {$status} {
        error "magic failed on $script: [string range $output end-400 end]"
    }
    return [lsearch -all -inline -glob [split $output \n] {drc case *}]
}

test drc-full-style {the build counts met1.3a, which the fast rules pass} -body {
    magic_run [file join $root tests cases drc_styles.tcl]
} -result [list \
    {drc case plate: fast 0} \
    {drc case plate: full 0} \
    {drc case fingers: fast 0} \
    {drc case fingers: full 2} \
    {drc case fingers: full 2 x Spacing of metal1 features attached to and within 0.28um of large metal1 < 56 (met1.3a)}]

test drc-build-log {the PNP array build reports its count in the full rules} -body {
    set channel [open [file join $root build log pnp_array.magic.log] r]
    set text [read $channel]
    close $channel
    regexp -inline {pnp_array layout: magic drc errors \d+ in the full rules} $text
} -result {{pnp_array layout: magic drc errors 0 in the full rules}}

cleanupTests
