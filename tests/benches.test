package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require antler

# a sign-off bench with the stand-in block and a supply of 1.8 v, its figure as printed
proc bench {name figure args} {
    global root
    set text [antler::char::read_text [file join $root benches $name.sp]]
    set stub [antler::char::read_text [file join $root tests cases benches block_stub.sp]]
    set newline [string first \n $text]
    set parameters [join [lmap {key value} $args {string cat ".param $key=$value"}] \n]
    set deck "[string range $text 0 $newline].param vdd=1.8\n$stub\n$parameters\n[string range $text [expr {$newline + 1}] end]"
    set figures [antler::spice::run [file join $root build test benches $name] $deck [list $figure] "" ""]
    return [dict get $figures $figure]
}

# a linear vref of 1.2 v at 27 c and 10 uv/c: (max - min) / (mean 165) with the mean at 42.5 c
test tc-linear {the box tc of a straight line against its hand figure} -body {
    set hand [expr {1e6 * 1e-5 / (1.2 + 1e-5 * (42.5 - 27))}]
    expr {abs([bench tc tc_ppm] / $hand - 1) < 1e-6}
} -result 1

test tc-jump-past {a step of 1.1% between neighbours prints the failing figure} -body {
    bench tc tc_ppm jump [expr {0.011 * 1.2}]
} -result 1.0000000000e+06

test tc-jump-within {a step of 0.9% is judged by the box tc alone} -body {
    expr {[bench tc tc_ppm jump [expr {0.009 * 1.2}]] < 100}
} -result 1

test tc-window-low {vref just under 1.0 v at one end prints the failing figure} -body {
    bench tc tc_ppm base 1.0005 slope 1e-5
} -result 1.0000000000e+06

test tc-window-within {vref just above 1.0 v everywhere is judged by the box tc alone} -body {
    expr {[bench tc tc_ppm base 1.0008 slope 1e-5] < 100}
} -result 1

test tc-window-high {vref just over 1.4 v at one end prints the failing figure} -body {
    bench tc tc_ppm base 1.3995 slope 1e-5
} -result 1.0000000000e+06

# drops of 0.5 v and 0.5 (1 + spread) v are apart by spread / (1 + spread / 2) of their mean
test tc-branches-past {branch drops 5.1% apart print the failing figure} -body {
    bench tc tc_ppm spread 0.0524
} -result 1.0000000000e+06

test tc-branches-within {branch drops 4.9% apart are judged by the box tc alone} -body {
    expr {[bench tc tc_ppm spread 0.0502] < 100}
} -result 1

test tc-branches-other-order {branch drops 5.1% apart the other way print the failing figure} -body {
    bench tc tc_ppm spread -0.0498
} -result 1.0000000000e+06

test vref-end {vref is read at the end of the supply sweep} -body {
    format %.6f [bench vref vref]
} -result 1.200000

cleanupTests
