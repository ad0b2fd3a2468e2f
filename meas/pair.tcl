#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require oscmeas

# The swing and the start-up are read against the final window's swing, so either swing may
# change by no more than 1 % (0.09 dB, a tenth of the start-up band) between the window's two
# halves.
set drift_limit 0.01

proc main {argv} {
    global drift_limit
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

    # settled window
    set drift 0.0
    foreach wave [list $vda $vdb] {
        set change [oscmeas::swing_change $time $wave $t0 $t1]
        if {abs($change) > abs($drift)} {
            set drift $change
        }
    }
    set problems {}
    if {abs($drift) > $drift_limit} {
        lappend problems "the swing changes by [format %.2f [expr {100.0 * $drift}]] % between the\
            halves of the final window, more than [expr {100.0 * $drift_limit}] %, so the window\
            has not settled and swing_v and startup_ns have no value"
    }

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

    set figures [dict create f0_ghz [dict get $pair f0_ghz] phase_deg [dict get $pair phase_max_deg]]
    if {[llength $problems] == 0} {
        dict set figures swing_v [dict get $pair swing]
        dict set figures startup_ns [oscmeas::startup_worst $time $enable \
            [list [list $vda $swingA] [list $vdb $swingB]]]
    }
    dict set figures swing_drift_pct [expr {100.0 * $drift}]
    dict set figures vce_peak_v $vce
    dict set figures tail_vce_v $tail
    dict set figures tail_vce_min_v $tailLowest
    return [list $figures $problems]
}

if {[catch {main $argv} result]} {
    puts stderr "pair.tcl: $result"
    exit 1
}
lassign $result figures problems
dict for {name value} $figures {
    puts "$name = [format %.9g $value]"
}
# The other figures stand, and the rows of the missing ones have no value and fail.
foreach problem $problems {
    puts stderr "pair.tcl: $problem"
}
