#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/antler/pnp.tcl
source $root/design/pnp_array.tcl

set units [antler::pnp::placement $pnp_map $pnp_pitch]
antler::pnp::check $units $pnp_ratio
set output [lindex $argv 0]
file mkdir [file dirname $output]
set channel [open $output w]
puts -nonewline $channel [antler::pnp::netlist $units $pnp_device "cells/pnp_array.tcl from design/pnp_array.tcl"]
close $channel
