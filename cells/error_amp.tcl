#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/antler/antler.tcl
source $root/design/error_amp.tcl

set sizes [antler::design::load $root/design/bandgap.sizes.tcl {amp_pair_width}]
set groups [antler::amp::groups $amp_devices [dict get $sizes amp_pair_width]]
set output [lindex $argv 0]
file mkdir [file dirname $output]
set channel [open $output w]
puts -nonewline $channel [antler::amp::netlist $groups $amp_dummies $amp_models $amp_ports \
    "cells/error_amp.tcl from design/error_amp.tcl and design/bandgap.sizes.tcl"]
close $channel
