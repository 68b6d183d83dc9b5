namespace eval ::antler::magic {
    # signoff counts in the kit's full rules, and Magic starts in the fast style, which has no met1.3a
    variable drc_style drc(full)
}

# errors of the loaded top cell, and the count of each reason
proc ::antler::magic::drc_errors {} {
    variable drc_style
    drc style $drc_style
    select top cell
    drc on
    drc check
    drc catchup
    set total [drc listall count total]
    if {![string is integer -strict $total]} {
        error "magic drc: count '$total' cannot be read"
    }
    set reasons {}
    foreach {why boxes} [drc listall why] {
        lappend reasons $why [llength $boxes]
    }
    return [list $total $reasons]
}
