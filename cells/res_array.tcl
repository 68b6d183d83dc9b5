#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/antler/design.tcl
source $root/lib/antler/resarray.tcl
source $root/design/res_array.tcl

set sizes [antler::design::load $root/design/bandgap.sizes.tcl {res_width r1_segments r2_segments}]
set slots [antler::resarray::segments $res_order $res_pitch $sizes]
antler::resarray::check $slots $res_centroid_limit
set device [antler::resarray::device [dict get $sizes res_width]]
set output [lindex $argv 0]
file mkdir [file dirname $output]
set channel [open $output w]
puts -nonewline $channel [antler::resarray::netlist $slots $device \
    "cells/res_array.tcl from design/res_array.tcl and design/bandgap.sizes.tcl"]
close $channel
