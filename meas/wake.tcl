#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require oscmeas

# Figures at READY come from this much of the run after READY rises.
set after_ready_ns 0.25

# The start-up noise must reach the collectors before core_en, at no less than a tenth of the
# thermal level (about 1e-4 V at a collector), and the swing must leave that floor soon after
# core_en. A later start comes from something else, such as a clock edge.
set least_floor_v 1e-5
set floor_factor 10.0
set leave_floor_ns 2.5
set final_ns 1.0

proc FallTime {time value} {
    set negated [lmap v $value {expr {-$v}}]
    set level [expr {-0.5 * [tcl::mathfunc::max {*}$value]}]
    set edges [oscmeas::crossings $time $negated $level [lindex $time 0] [lindex $time end]]
    if {[llength $edges] == 0} {
        error "PD never falls"
    }
    return [lindex $edges 0]
}

# Largest magnitude of any wave over [t0, t1].
proc Largest {time waves t0 t1} {
    set largest 0.0
    foreach wave $waves {
        lassign [oscmeas::Segment $time $wave $t0 $t1] ts vs
        foreach v $vs {
            set largest [expr {max($largest, abs($v))}]
        }
    }
    return $largest
}

# First sample after t0 at which any wave exceeds level in magnitude.
proc FirstAbove {time waves level t0} {
    set first Inf
    foreach wave $waves {
        foreach t $time v $wave {
            if {$t > $t0 && abs($v) > $level} {
                set first [expr {min($first, $t)}]
                break
            }
        }
    }
    return $first
}

proc measure {argv} {
    global after_ready_ns least_floor_v floor_factor leave_floor_ns final_ns
    lassign [oscmeas::arguments wake.tcl $argv] path
    set waves [oscmeas::read $path]
    set time [oscmeas::column $waves time]
    set vda [oscmeas::column $waves vda]
    set vdb [oscmeas::column $waves vdb]
    set released [FallTime $time [oscmeas::column $waves pd]]
    set enabled [oscmeas::enable_time $time [oscmeas::column $waves core_en]]
    set ready [oscmeas::enable_time $time [oscmeas::column $waves ready]]
    if {$enabled <= $released} {
        error "core_en rises before PD falls"
    }
    if {$ready <= $released} {
        error "READY rises before PD falls"
    }
    set t1 [expr {$ready + $after_ready_ns * 1e-9}]
    if {$t1 > [lindex $time end]} {
        error "the run ends less than $after_ready_ns ns after READY"
    }

    # start-up noise before core_en
    set floorStart [expr {0.5 * ($released + $enabled)}]
    set floor [Largest $time [list $vda $vdb] $floorStart $enabled]
    if {$floor < $least_floor_v} {
        error "no start-up noise at the collectors before core_en"
    }
    set left [FirstAbove $time [list $vda $vdb] [expr {$floor_factor * $floor}] $enabled]
    if {$left - $enabled > $leave_floor_ns * 1e-9} {
        error "the swing has not left the noise floor within $leave_floor_ns ns of core_en"
    }

    # start-up against the final swing
    lassign [oscmeas::final_window $time $final_ns] f0 f1
    set final [oscmeas::pair $time $vda $vdb $f0 $f1 10]
    set startup [oscmeas::startup_worst $time $enabled \
        [list [list $vda [dict get $final swing_a]] [list $vdb [dict get $final swing_b]]]]

    set pair [oscmeas::pair $time $vda $vdb $ready $t1 10]
    set power [oscmeas::mean $time [oscmeas::column $waves power] $ready $t1]
    set figures [dict create swing_at_ready_v [dict get $pair swing] \
        phase_at_ready_deg [dict get $pair phase_max_deg] \
        ready_ns [expr {($ready - $released) * 1e9}] \
        power_mw [expr {$power * 1e3}] f0_ghz [dict get $pair f0_ghz] \
        noise_floor_v $floor startup_ns $startup]

    set devices [dict filter $waves key vce_*]
    if {[dict size $devices] > 0} {
        dict set figures vce_peak_v [oscmeas::peak $time [dict values $devices] $enabled]
    }
    return $figures
}

# RUNS UNDER SIGNOFF
# The co-simulated sequencer allows one analysis a session, so the detune search runs in a deck
# of its own first, and the wake-up deck then takes its tank capacitances.
proc simulate {} {
    global here
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; run this bench through signoff"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set root [file dirname $here]

    set output [model::Simulate $dir tank_search \
        [model::Deck [file join $root benches tank_search.sp] $header $netlist {}]]
    set search [dict create]
    foreach name {tank_c_a tank_c_b} {
        set value [loop::value $output $name tank_search.sp]
        if {!($value > 0)} {
            error "tank_search.sp found no tank capacitance: $name = $value"
        }
        dict set search $name $value
    }
    model::Simulate $dir wake [model::Deck [file join $root benches wake.sp] $header $netlist $search]
    return [list [file join $dir wake.dat] $search]
}

set search {}
if {[llength $argv] == 0 && [info exists env(SIGNOFF_HEADER)]} {
    # model.tcl brings the element testbench's procedures with it, main among them.
    source [file join $here model.tcl]
    if {[catch {simulate} result]} {
        puts stderr "wake.tcl: $result"
        exit 1
    }
    lassign $result argv search
}
if {[catch {measure $argv} figures]} {
    puts stderr "wake.tcl: $figures"
    exit 1
}
dict for {name value} [dict merge $search $figures] {
    puts "$name = [format %.9g $value]"
}
