package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout picture.py]
set cases [file join $root tests cases]
set work [file join $root build test picture]
source [file join $root tests common.tcl]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}

proc picture {args} {
    global python script
    run_command $python $script {*}$args
}

# small layouts drawn at test time, each a cell named block
file delete -force $work
exec $python [file join $cases draw_picture_cases.py] $work \
    whole unnamed wide_diffusion wide_metal4 wide_in wide_out undrawn_layers 2>@1

proc drawn {name} {
    global work
    return [file join $work $name.gds]
}

proc output {name} {
    global work
    return [file join $work $name.png]
}

# width, height and rows of pixels, each row a list of {r g b}, of a PNG as picture.py writes it:
# 8-bit RGB, every row unfiltered
proc read_png {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "$path is not a PNG"
    }
    set at 8
    set compressed ""
    while {$at < [string length $data]} {
        binary scan $data @${at}Iu length
        set kind [string range $data $at+4 $at+7]
        set body [string range $data $at+8 [expr {$at + 7 + $length}]]
        if {$kind eq "IHDR"} {
            binary scan $body IuIucucu width height depth colour
            if {$depth != 8 || $colour != 2} {
                error "$path is not 8-bit RGB"
            }
        } elseif {$kind eq "IDAT"} {
            append compressed $body
        }
        incr at [expr {12 + $length}]
    }
    set raw [zlib decompress $compressed]
    set stride [expr {1 + 3 * $width}]
    if {[string length $raw] != $stride * $height} {
        error "$path holds [string length $raw] bytes of pixels, not [expr {$stride * $height}]"
    }
    set rows {}
    for {set y 0} {$y < $height} {incr y} {
        binary scan $raw @[expr {$y * $stride}]cucu[expr {3 * $width}] filter bytes
        if {$filter != 0} {
            error "$path row $y has filter $filter"
        }
        set row {}
        foreach {r g b} $bytes {
            lappend row [list $r $g $b]
        }
        lappend rows $row
    }
    return [list $width $height $rows]
}

proc pixel {picture x y} {
    return [lindex $picture 2 $y $x]
}

# black pixels above the legend, whose rows are the last 36; only label text is black
proc black_above_legend {picture} {
    set count 0
    foreach row [lrange [lindex $picture 2] 0 end-36] {
        incr count [llength [lsearch -all -exact $row {0 0 0}]]
    }
    return $count
}

test whole {a block with every drawn layer is pictured 800 pixels wide} -body {
    picture [drawn whole] block [output whole]
} -result [list 0 "block picture: [output whole], 800 by 456 pixels, 0.100 um a pixel"]

test whole-png {the picture is an 8-bit RGB PNG of the size printed} -body {
    lrange [read_png [output whole]] 0 1
} -result {800 456}

test labels {named instances are labelled in black over the drawing} -body {
    expr {[black_above_legend [read_png [output whole]]] > 0}
} -result 1

test unnamed {instances without a name, or with an id as Magic makes one up, carry no label} -body {
    picture [drawn unnamed] block [output unnamed]
    black_above_legend [read_png [output unnamed]]
} -result 0

test fill {metal1 alone is tinted blue inside, drawn darker at its edge and white in the margin} -body {
    picture [drawn wide_in] block [output wide_in]
    set image [read_png [output wide_in]]
    lassign [pixel $image 400 210] r g b
    lassign [pixel $image 10 210] edge_r edge_g edge_b
    list [expr {$r < $g && $g < $b && $b < 255}] [expr {$edge_r < $r && $edge_g < $g && $edge_b < $b}] \
        [pixel $image 5 210] [pixel $image 400 5]
} -result {1 1 {255 255 255} {255 255 255}}

test wide-in {a block 78 um wide fills 780 pixels at 0.1 um a pixel} -body {
    picture [drawn wide_in] block [output wide_in]
} -result [list 0 "block picture: [output wide_in], 800 by 446 pixels, 0.100 um a pixel"]

test wide-out {a block 78.001 um wide takes a coarser pixel} -body {
    picture [drawn wide_out] block [output wide_out]
} -result [list 0 "block picture: [output wide_out], 800 by 443 pixels, 0.101 um a pixel"]

test widest-low {the width comes from the widest layer when it is the lowest} -body {
    picture [drawn wide_diffusion] block [output wide_diffusion]
} -result [list 0 "block picture: [output wide_diffusion], 800 by 446 pixels, 0.100 um a pixel"]

test widest-high {the width comes from the widest layer when it is the highest} -body {
    picture [drawn wide_metal4] block [output wide_metal4]
} -result [list 0 "block picture: [output wide_metal4], 800 by 446 pixels, 0.100 um a pixel"]

test missing-gds {a missing GDS fails} -body {
    picture [file join $work nothere.gds] block [output nothere]
} -result [list 1 "block picture: [file join $work nothere.gds] does not exist"]

test garbled-gds {a file that is not GDS fails} -body {
    picture [file join $cases garbled.sp] block [output garbled]
} -match glob -result {1 {block picture: * cannot be read as GDS: *}}

test missing-cell {a GDS without the cell fails} -body {
    picture [drawn whole] nocell [output nocell]
} -result [list 1 "nocell picture: [drawn whole] holds no cell nocell"]

test undrawn-layers {a cell with nothing on the drawn layers fails} -body {
    picture [drawn undrawn_layers] block [output undrawn_layers]
} -result {1 {block picture: block has no shapes on diffusion, poly, metal1 to metal4 or capm}}

test unwritable {an output in a missing folder fails and writes nothing} -body {
    set path [file join $work missing whole.png]
    list {*}[picture [drawn whole] block $path] [file exists $path]
} -result [list 1 "block picture: [file join $work missing whole.png] cannot be written: No such file or directory" 0]

test kept {a failed run leaves an earlier picture as it was} -setup {
    set path [output kept]
    set channel [open $path w]
    puts -nonewline $channel earlier
    close $channel
} -body {
    set code [lindex [picture [drawn whole] nocell $path] 0]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list $code $text
} -result {1 earlier}

test usage {a call without its three arguments fails} -body {
    picture [drawn whole] block
} -result {2 {usage: picture.py GDS CELL OUTPUT}}

cleanupTests
