#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require oscmeas

# The closed form is judged only when the bench resolves it. Both the zero-detune floor and
# the change at half the time step must stay below this, and the floor below a tenth of the
# prediction, or the ratio gets no value.
set resolution_deg 0.001
set set_detune 0.01
set tap_angle [expr {acos(-1) / 8.0}]

proc usage {} {
    error "usage: coupling.tcl FOLDER ?--window-ns W?"
}

proc Waves {folder name} {
    return [oscmeas::read [file join $folder $name]]
}

# Offset of B over A from runs of each element alone.
proc Offset {folder aFile bFile} {
    set a [FreeFrequency [Waves $folder $aFile] vda 0.6]
    set b [FreeFrequency [Waves $folder $bFile] vdb 0.6]
    return [expr {$b / $a - 1.0}]
}

proc LockedPhase {waves t0 t1} {
    set time [oscmeas::column $waves time]
    set pair [oscmeas::pair $time [oscmeas::column $waves vda] [oscmeas::column $waves vdb] $t0 $t1]
    return [dict get $pair phase_deg]
}

# Free-running frequency of one element over the final window of its own run.
proc FreeFrequency {waves column width} {
    set time [oscmeas::column $waves time]
    lassign [oscmeas::final_window $time $width] t0 t1
    return [dict get [oscmeas::tone $time [oscmeas::column $waves $column] $t0 $t1] freq]
}

# The comparison runs are needed at typical, 1.5 V and 27 C, which signoff passes to a post script.
proc Typical {} {
    global env
    if {![info exists env(SIGNOFF_VDD)] || ![info exists env(SIGNOFF_TEMP)]} {
        return 0
    }
    expr {abs($env(SIGNOFF_VDD) - 1.5) < 1e-6 && abs($env(SIGNOFF_TEMP) - 27.0) < 1e-6}
}

# Slope of Im(Ydiff) against angular frequency from the three-point AC file.
proc SusceptanceSlope {path} {
    set rows [oscmeas::ac_rows $path admittance 3]
    if {[llength $rows] < 2} {
        error "too few points in $path"
    }
    lassign [lindex $rows 0] f0 - b0
    lassign [lindex $rows end] f1 - b1
    return [expr {($b1 - $b0) / (2.0 * acos(-1) * ($f1 - $f0))}]
}

proc Predicted {offset q z0 rtank} {
    global tap_angle
    set strength [expr {$q * $z0 * $z0 * pow(tan($tap_angle), 2) / ($rtank * $rtank)}]
    return [expr {2.0 * atan($offset * $strength) * 180.0 / acos(-1)}]
}

proc main {argv} {
    global resolution_deg set_detune
    set folder [lindex $argv 0]
    set window 4.0
    foreach {key value} [lrange $argv 1 end] {
        switch -- $key {
            --window-ns {set window $value}
            default usage
        }
    }
    if {$folder eq "" || [string match -* $folder] || ![string is double -strict $window]} usage

    set z0 [oscmeas::line_impedance $folder]
    set figures [dict create z0_ohm $z0]
    set problems {}

    # free-running offsets, each element alone
    set plus [Offset $folder alone_a_plus.dat alone_b_plus.dat]
    set minus [Offset $folder alone_a_minus.dat alone_b_minus.dat]
    dict set figures offset_plus_pct [expr {100.0 * $plus}]
    dict set figures offset_minus_pct [expr {100.0 * $minus}]
    dict set figures offset_ratio [expr {($plus - $minus) / (2.0 * $set_detune)}]

    # tank at one collector, zero detune
    set zero [Waves $folder locked_zero.dat]
    set time [oscmeas::column $zero time]
    lassign [oscmeas::final_window $time $window] t0 t1
    set tone [oscmeas::tone $time [oscmeas::column $zero vca] $t0 $t1]
    set f0 [dict get $tone freq]
    set delivered [expr {-[oscmeas::power $time [oscmeas::column $zero vca] [oscmeas::column $zero ica] $f0 $t0 $t1]}]
    if {!($delivered > 0)} {
        error "the HBT delivers no fundamental power at the collector"
    }
    set rtank [expr {pow([dict get $tone amplitude], 2) / (2.0 * $delivered)}]
    set q [expr {2.0 * acos(-1) * $f0 * [SusceptanceSlope [file join $folder admittance.dat]] * $rtank}]
    dict set figures rtank_ohm $rtank
    dict set figures q_loaded $q
    dict set figures z0_rtank_sq [expr {pow($z0 / $rtank, 2)}]

    set floor [expr {abs([LockedPhase $zero $t0 $t1])}]
    dict set figures floor_deg $floor

    # locked phase, differenced
    if {![file exists [file join $folder locked_plus.dat]] && ![Typical]} {
        return [list $figures $problems]
    }
    set phase_plus [LockedPhase [Waves $folder locked_plus.dat] $t0 $t1]
    set phase_minus [LockedPhase [Waves $folder locked_minus.dat] $t0 $t1]
    set step [expr {abs([LockedPhase [Waves $folder locked_half.dat] $t0 $t1] - $phase_plus)}]
    set measured [expr {($phase_plus - $phase_minus) / 2.0}]
    set predicted [expr {([Predicted $plus $q $z0 $rtank] - [Predicted $minus $q $z0 $rtank]) / 2.0}]
    dict set figures phase_plus_deg $phase_plus
    dict set figures phase_minus_deg $phase_minus
    dict set figures phase_measured_deg $measured
    dict set figures phase_predicted_deg $predicted
    dict set figures step_error_deg $step

    if {$floor > $resolution_deg} {
        lappend problems "zero-detune floor [format %.2g $floor] deg is above $resolution_deg deg"
    }
    if {$floor > 0.1 * abs($predicted)} {
        lappend problems "zero-detune floor [format %.2g $floor] deg is above a tenth of the prediction"
    }
    if {$step > $resolution_deg} {
        lappend problems "half-step run moves the phase by [format %.2g $step] deg"
    }

    # former detune, all of B's lines scaled
    set linePlus [Offset $folder alone_a_minus.dat line_alone_b_plus.dat]
    set lineMinus [Offset $folder alone_a_minus.dat line_alone_b_minus.dat]
    set lineMeasured [expr {([LockedPhase [Waves $folder line_locked_plus.dat] $t0 $t1] \
        - [LockedPhase [Waves $folder line_locked_minus.dat] $t0 $t1]) / 2.0}]
    set linePredicted [expr {([Predicted $linePlus $q $z0 $rtank] - [Predicted $lineMinus $q $z0 $rtank]) / 2.0}]
    dict set figures line_offset_plus_pct [expr {100.0 * $linePlus}]
    dict set figures line_offset_minus_pct [expr {100.0 * $lineMinus}]
    dict set figures line_phase_measured_deg $lineMeasured
    dict set figures line_phase_predicted_deg $linePredicted

    if {[llength $problems] == 0} {
        dict set figures closed_form_ratio [expr {$measured / $predicted}]
        dict set figures line_scaled_ratio [expr {$lineMeasured / $linePredicted}]
    }
    return [list $figures $problems]
}

if {[catch {main $argv} result]} {
    puts stderr "coupling.tcl: $result"
    exit 1
}
lassign $result figures problems
dict for {name value} $figures {
    puts "$name = [format %.9g $value]"
}
# The other figures stand without the ratio, whose row then has no value and fails.
foreach problem $problems {
    puts stderr "coupling.tcl: no closed-form ratio: $problem"
}
