#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/antler/antler.tcl

set design [antler::design::load $root/design/bandgap.tcl]
set sizes [antler::design::load $root/design/bandgap.sizes.tcl {res_width r1_segments}]
set output [lindex $argv 0]
file mkdir [file dirname $output]
set channel [open $output w]
puts -nonewline $channel [antler::core::netlist $design $sizes \
    "cells/bandgap.tcl from design/bandgap.tcl and design/bandgap.sizes.tcl"]
close $channel
