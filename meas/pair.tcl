#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require oscmeas

proc main {argv} {
    lassign [oscmeas::arguments pair.tcl $argv] path window cycles
    set waves [oscmeas::read $path]
    set time [oscmeas::column $waves time]
    set vda [oscmeas::column $waves vda]
    set vdb [oscmeas::column $waves vdb]
    set enable [oscmeas::enable_time $time [oscmeas::column $waves core_en]]
    lassign [oscmeas::final_window $time $window] t0 t1

    set pair [oscmeas::pair $time $vda $vdb $t0 $t1 $cycles]
    set swingA [dict get $pair swing_a]
    set swingB [dict get $pair swing_b]
    set startup [oscmeas::startup_worst $time $enable [list [list $vda $swingA] [list $vdb $swingB]]]

    set devices [dict filter $waves key vce_*]
    if {[dict size $devices] == 0} {
        error "no vce_ column in $path"
    }
    set vce [oscmeas::peak $time [dict values $devices] $enable]

    # tail HBTs, collector to their own emitter
    set tails [dict values [dict filter $waves key vce_tail_*]]
    if {[llength $tails] == 0} {
        error "no vce_tail_ column in $path"
    }
    set tail [oscmeas::smallest_mean $time $tails $t0 $t1]
    set negated [lmap wave $tails {lmap v $wave {expr {-$v}}}]
    set tailLowest [expr {-[oscmeas::peak $time $negated $t0]}]

    return [dict create f0_ghz [dict get $pair f0_ghz] phase_deg [dict get $pair phase_max_deg] \
        swing_v [dict get $pair swing] startup_ns $startup \
        vce_peak_v $vce tail_vce_v $tail tail_vce_min_v $tailLowest]
}

if {[catch {main $argv} figures]} {
    puts stderr "pair.tcl: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = [format %.9g $value]"
}
