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

    set tails [dict filter $waves key vtail_*]
    if {[dict size $tails] == 0} {
        error "no vtail_ column in $path"
    }
    set tail [oscmeas::smallest_mean $time [dict values $tails] $t0 $t1]

    return [dict create f0_ghz [dict get $pair f0_ghz] phase_deg [dict get $pair phase_max_deg] \
        swing_v [dict get $pair swing] startup_ns $startup \
        vce_peak_v $vce tail_vce_v $tail]
}

if {[catch {main $argv} figures]} {
    puts stderr "pair.tcl: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = [format %.9g $value]"
}
