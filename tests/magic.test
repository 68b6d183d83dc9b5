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

# the layout script takes its tree from its own path, so a copy of it builds into a scratch tree that links
# the library and the design it reads
test drc-build-log {a fresh build of the PNP array writes its GDS and reports its count in the full rules} -body {
    global env
    set scratch [file join $root build test magic]
    file delete -force $scratch
    file mkdir [file join $scratch layout]
    file copy [file join $root layout pnp_array.tcl] [file join $scratch layout]
    foreach folder {lib design} {
        file link -symbolic [file join $scratch $folder] [file join $root $folder]
    }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc [file join $scratch layout pnp_array.tcl] </dev/null 2>@1} output]} {
        error "magic failed on the PNP array: [string range $output end-400 end]"
    }
    list [regexp -inline -line {^pnp_array layout: magic drc errors \d+ in the full rules$} $output] \
        [expr {[file size [file join $scratch build gds pnp_array.gds]] > 0}]
} -result {{{pnp_array layout: magic drc errors 0 in the full rules}} 1}

cleanupTests
