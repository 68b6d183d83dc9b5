set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source $root/lib/antler/magic.tcl

proc paint_box {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# two fingers 0.2 um apart on a 4 um plate break met1.3a, which only the full rules hold
proc draw {cell fingers} {
    load $cell -silent
    paint_box metal1 0 0 4 4
    if {$fingers} {
        paint_box metal1 4 1.8 4.5 2.2
        paint_box metal1 4 2.4 4.5 3.0
    }
}

drc off
snap internal
foreach {cell fingers} {plate 0 fingers 1} {
    draw $cell $fingers
    drc style drc(fast)
    select top cell
    drc check
    drc catchup
    puts "drc case $cell: fast [drc listall count total]"
    lassign [antler::magic::drc_errors] total reasons
    puts "drc case $cell: full $total"
    foreach {why count} $reasons {
        puts "drc case $cell: full $count x $why"
    }
}
quit -noprompt
