#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require oscmeas

# Figures at READY come from this much of the run after READY rises.
set after_ready_ns 0.25

proc FallTime {time value} {
    set negated [lmap v $value {expr {-$v}}]
    set level [expr {-0.5 * [tcl::mathfunc::max {*}$value]}]
    set edges [oscmeas::crossings $time $negated $level [lindex $time 0] [lindex $time end]]
    if {[llength $edges] == 0} {
        error "PD never falls"
    }
    return [lindex $edges 0]
}

proc main {argv} {
    global after_ready_ns
    lassign [oscmeas::arguments wake.tcl $argv] path
    set waves [oscmeas::read $path]
    set time [oscmeas::column $waves time]
    set released [FallTime $time [oscmeas::column $waves pd]]
    set ready [oscmeas::enable_time $time [oscmeas::column $waves ready]]
    if {$ready <= $released} {
        error "READY rises before PD falls"
    }
    set t1 [expr {$ready + $after_ready_ns * 1e-9}]
    if {$t1 > [lindex $time end]} {
        error "the run ends less than $after_ready_ns ns after READY"
    }

    set pair [oscmeas::pair $time [oscmeas::column $waves vda] [oscmeas::column $waves vdb] $ready $t1 10]
    set power [oscmeas::mean $time [oscmeas::column $waves power] $ready $t1]
    return [dict create swing_at_ready_v [dict get $pair swing] \
        phase_at_ready_deg [dict get $pair phase_max_deg] \
        ready_ns [expr {($ready - $released) * 1e9}] \
        power_mw [expr {$power * 1e3}] f0_ghz [dict get $pair f0_ghz]]
}

if {[catch {main $argv} figures]} {
    puts stderr "wake.tcl: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = [format %.9g $value]"
}
