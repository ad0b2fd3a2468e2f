#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require oscmeas

namespace eval kick {
    variable heldCycles 10       ;# cycles before the release that give the held state
    variable minShare 0.8        ;# swing at the release over the final swing
    variable maxOffset 30.0      ;# deg from antiphase at the release
    variable pi [expr {acos(-1.0)}]
}

# Swings of A and B and the phase of B relative to A in [0, 360) deg, over
# the last whole cycles of A before tRelease.
proc kick::held {time va vb freq tRelease} {
    variable heldCycles
    variable pi
    set tStart [expr {$tRelease - $heldCycles / $freq}]
    if {$tStart < [lindex $time 0]} {
        error "the release at [format %.4g [expr {$tRelease * 1e9}]] ns leaves fewer than $heldCycles cycles before it"
    }
    set a [oscmeas::tone $time $va $tStart $tRelease]
    set ta [dict get $a start]
    set tb [dict get $a end]
    lassign [oscmeas::phasor $time $va [dict get $a freq] $ta $tb] ar ai
    lassign [oscmeas::phasor $time $vb [dict get $a freq] $ta $tb] br bi
    set phase [expr {atan2($bi * $ar - $br * $ai, $br * $ar + $bi * $ai) * 180.0 / $pi}]
    set phase [expr {fmod($phase + 360.0, 360.0)}]
    return [list [expr {hypot($ar, $ai)}] [expr {hypot($br, $bi)}] $phase]
}

proc kick::main {argv} {
    variable minShare
    variable maxOffset
    lassign [oscmeas::arguments kick.tcl $argv] path window cycles
    set waves [oscmeas::read $path]
    set time [oscmeas::column $waves time]
    set vda [oscmeas::column $waves vda]
    set vdb [oscmeas::column $waves vdb]
    set gate [oscmeas::column $waves release]
    if {[catch {oscmeas::enable_time $time $gate} release]} {
        error "no release: $release"
    }

    lassign [oscmeas::final_window $time $window] t0 t1
    if {$t0 <= $release} {
        error "final window from [format %.3g [expr {$t0 * 1e9}]] ns does not start after the release at\
            [format %.3g [expr {$release * 1e9}]] ns"
    }
    set pair [oscmeas::pair $time $vda $vdb $t0 $t1 $cycles]

    # antiphase state at full swing, or no figure
    set freq [expr {[dict get $pair f0_ghz] * 1e9}]
    lassign [held $time $vda $vdb $freq $release] heldA heldB phase
    foreach element {A B} swing [list $heldA $heldB] final [list [dict get $pair swing_a] [dict get $pair swing_b]] {
        if {$swing < $minShare * $final} {
            error "element $element swings [format %.3g $swing] V at the release, under [expr {round(100 * $minShare)}] % of its\
                final [format %.3g $final] V, so the antiphase state was not reached at full swing and no phase is read"
        }
    }
    if {abs($phase - 180.0) > $maxOffset} {
        error "B is at [format %.1f $phase] deg from A at the release, more than [format %g $maxOffset] deg from antiphase,\
            so the antiphase state was not reached and no phase is read"
    }

    return [dict create phase_deg [dict get $pair phase_max_deg] release_phase_deg $phase \
        release_swing_a_v $heldA release_swing_b_v $heldB]
}

if {[catch {kick::main $argv} figures]} {
    puts stderr "kick.tcl: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = [format %.9g $value]"
}
