#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require oscmeas

proc main {argv} {
    lassign [oscmeas::arguments kick.tcl $argv] path window cycles
    set waves [oscmeas::read $path]
    set time [oscmeas::column $waves time]
    lassign [oscmeas::final_window $time $window] t0 t1
    set pair [oscmeas::pair $time [oscmeas::column $waves vda] [oscmeas::column $waves vdb] $t0 $t1 $cycles]
    return [dict create phase_deg [dict get $pair phase_max_deg]]
}

if {[catch {main $argv} figures]} {
    puts stderr "kick.tcl: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = [format %.9g $value]"
}
