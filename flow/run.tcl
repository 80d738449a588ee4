#!/usr/bin/env tclsh
# Put rtl/ through the kit's stock OpenROAD flow, with its work under build/flow.
set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "FLOW_HOME does not name OpenROAD-flow-scripts' flow folder"
    exit 2
}
set work [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : "$root/build/flow"}]
file mkdir $work

set target [expr {[llength $argv] > 1 ? [lindex $argv 1] : "finish"}]
set status [catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$work $target \
        >@ stdout 2>@ stderr
} message]
if {$status} {
    puts stderr "flow stopped: $message"
    exit 1
}
