#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require oscmeas

set tap_angle [expr {acos(-1) / 8.0}]
set settle 0.2e-9               ;# s after each injection step
set hold_limit 0.01             ;# held element's swing over the measured swing

# Injection schedule of benches/element.sp: name, start and end of each step in s.
set schedule {
    nominal_early 1.6e-9 2.0e-9
    conductance_up 2.0e-9 2.6e-9
    conductance_down 2.6e-9 3.2e-9
    capacitance_up 3.2e-9 3.8e-9
    capacitance_down 3.8e-9 4.4e-9
    nominal_late 4.4e-9 5.0e-9
}

proc usage {} {
    error "usage: element.tcl FOLDER"
}

proc Waves {folder name} {
    return [oscmeas::read [file join $folder $name]]
}

# Tone of the element over [t0, t1], refused when the held element oscillates too.
proc Tone {waves t0 t1} {
    global hold_limit
    set time [oscmeas::column $waves time]
    set tone [oscmeas::tone $time [oscmeas::column $waves vd] $t0 $t1]
    set hold [oscmeas::phasor $time [oscmeas::column $waves vhold] [dict get $tone freq] $t0 $t1]
    set held [expr {hypot([lindex $hold 0], [lindex $hold 1])}]
    if {$held > $hold_limit * [dict get $tone amplitude]} {
        error "held element swings [format %.3g $held] V, so the element is not alone"
    }
    return $tone
}

# Frequency in Hz and swing in V of each step, with the injected levels.
proc Steps {waves schedule settle} {
    set time [oscmeas::column $waves time]
    set steps [dict create]
    foreach {name start end} $schedule {
        set t0 [expr {$start + $settle}]
        set tone [Tone $waves $t0 $end]
        dict set steps $name [dict create time [expr {0.5 * ($t0 + $end)}] \
            freq [dict get $tone freq] swing [dict get $tone amplitude] \
            conductance [oscmeas::mean $time [oscmeas::column $waves conductance] $t0 $end] \
            capacitance [oscmeas::mean $time [oscmeas::column $waves capacitance] $t0 $end]]
    }
    return $steps
}

# Half the change from the down step to the up step, less the drift between the nominal steps.
proc Change {steps up down key} {
    set early [dict get $steps nominal_early]
    set late [dict get $steps nominal_late]
    set rate [expr {([dict get $late $key] - [dict get $early $key]) / ([dict get $late time] - [dict get $early time])}]
    set a [dict get $steps $up]
    set b [dict get $steps $down]
    set change [expr {[dict get $a $key] - [dict get $b $key] - $rate * ([dict get $a time] - [dict get $b time])}]
    return [expr {0.5 * $change}]
}

proc Level {steps up down key} {
    set level [expr {0.5 * ([dict get $steps $up $key] - [dict get $steps $down $key])}]
    if {!($level > 0)} {
        error "no $key step between $down and $up"
    }
    return $level
}

proc FreeRunning {folder name} {
    set waves [Waves $folder $name]
    lassign [oscmeas::final_window [oscmeas::column $waves time] 0.5] t0 t1
    return [Tone $waves $t0 $t1]
}

# Differential admittance Y(A, w) of the element seen by the injection, linearised about f0:
# [dG/dA dG/dw; dB/dA dB/dw] [dA; dw] = [g; b]. The step levels and changes come with it.
proc Admittance {steps f0} {
    set pi [expr {acos(-1)}]
    set conductance [Level $steps conductance_up conductance_down conductance]
    set susceptance [expr {2.0 * $pi * $f0 * [Level $steps capacitance_up capacitance_down capacitance]}]
    set swingG [Change $steps conductance_up conductance_down swing]
    set omegaG [expr {2.0 * $pi * [Change $steps conductance_up conductance_down freq]}]
    set swingC [Change $steps capacitance_up capacitance_down swing]
    set omegaC [expr {2.0 * $pi * [Change $steps capacitance_up capacitance_down freq]}]
    set det [expr {$swingG * $omegaC - $swingC * $omegaG}]
    if {$det == 0.0} {
        error "injection steps moved neither swing nor frequency"
    }
    return [dict create conductance $conductance swingG $swingG omegaG $omegaG \
        gA [expr {$conductance * $omegaC / $det}] gW [expr {-$conductance * $swingC / $det}] \
        bA [expr {-$susceptance * $omegaG / $det}] bW [expr {$susceptance * $swingG / $det}]]
}

# COMPLEX HELPERS
# A complex number is a list {real imaginary}.

proc CAdd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc CScale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

proc CMul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc CDiv {a b} {
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by a zero impedance"
    }
    CScale [CMul $a [list $br [expr {-$bi}]]] [expr {1.0 / $norm}]
}

# NETWORK JOIN

# Differential impedances at both elements' collectors from one driven port, at freq by
# linear interpolation: returns {za zb}.
proc JoinColumn {path freq} {
    set rows [oscmeas::ac_rows $path join 5]
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        set f0 [lindex $low 0]
        set f1 [lindex $high 0]
        if {$freq >= $f0 && $freq <= $f1} {
            set x [expr {($freq - $f0) / ($f1 - $f0)}]
            set values [lmap a [lrange $low 1 end] b [lrange $high 1 end] {expr {$a + $x * ($b - $a)}}]
            return [list [lrange $values 0 1] [lrange $values 2 3]]
        }
    }
    error "frequency [format %.6g $freq] Hz is outside $path"
}

# Admittance matrix {y11 y12 y21 y22} of the port impedances in a folder's two files.
proc JoinAdmittance {folder side taps freq} {
    lassign [JoinColumn [file join $folder join_${side}_${taps}_a.dat] $freq] zaa zba
    lassign [JoinColumn [file join $folder join_${side}_${taps}_b.dat] $freq] zab zbb
    set det [CAdd [CMul $zaa $zbb] [CScale [CMul $zab $zba] -1.0]]
    list [CDiv $zbb $det] [CDiv [CScale $zab -1.0] $det] [CDiv [CScale $zba -1.0] $det] [CDiv $zaa $det]
}

# What joining the taps adds to the open network.
proc Join {folder side freq} {
    set closed [JoinAdmittance $folder $side closed $freq]
    set open [JoinAdmittance $folder $side open $freq]
    lmap c $closed o $open {CAdd $c [CScale $o -1.0]}
}

# Gaussian elimination with partial pivoting on rows {coefficients... right-hand side}.
proc Solve {rows} {
    set size [llength $rows]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $rows $pivot $column] == 0.0} {
            error "the locked state has no unique solution"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            lset rows $row [lmap a [lindex $rows $row] b [lindex $rows $column] {expr {$a - $factor * $b}}]
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $rows $row end] / [lindex $rows $row $row]}]
    }
    return $result
}

# Locked phase of B over A in rad, linearised about each element's free-running state.
# Unknowns are both swing changes, the common frequency in Grad/s from A's, and the phase.
proc LockedPhase {slopeA slopeW join swing mismatch offset} {
    lassign $join y11 y12 y21 y22
    set selfA [CAdd $y11 $y12]
    set selfB [CAdd $y22 $y21]
    set slopeW [CScale $slopeW 1e9]
    set j {0.0 1.0}
    set first [list [CAdd $slopeA [CScale $y12 [expr {-1.0 / $swing}]]] [CScale $y12 [expr {1.0 / $swing}]] \
        $slopeW [CMul $j $y12] [CScale [CAdd $selfA [CScale $y12 [expr {$mismatch / $swing}]]] -1.0]]
    set second [list [CScale $y21 [expr {1.0 / $swing}]] [CAdd $slopeA [CScale $y21 [expr {-1.0 / $swing}]]] \
        $slopeW [CScale [CMul $j $y21] -1.0] \
        [CAdd [CAdd [CScale $selfB -1.0] [CScale $slopeW [expr {$offset * 1e-9}]]] [CScale $y21 [expr {$mismatch / $swing}]]]]
    set rows {}
    foreach equation [list $first $second] {
        lappend rows [lmap term $equation {lindex $term 0}] [lmap term $equation {lindex $term 1}]
    }
    return [lindex [Solve $rows] 3]
}

proc main {argv} {
    global tap_angle schedule settle
    if {[llength $argv] != 1 || [string match -* [lindex $argv 0]]} usage
    set folder [lindex $argv 0]
    set z0 [oscmeas::line_impedance $folder]
    set pi [expr {acos(-1)}]

    # INJECTION STEPS
    set waves [Waves $folder element_steps.dat]
    set steps [Steps $waves $schedule $settle]
    set vce [oscmeas::peak [oscmeas::column $waves time] \
        [list [oscmeas::column $waves vce_p] [oscmeas::column $waves vce_n]] [lindex $schedule 1]]
    set nominal [dict get $steps nominal_late]
    set f0 [dict get $nominal freq]
    set swing [dict get $nominal swing]
    set admittance [Admittance $steps $f0]
    dict with admittance {}

    # FREE-RUNNING DETUNE
    # A positive detune loads A's tank, and the plus run holds A. A and B are mirror images, so
    # the element measured at no detune stands for the unloaded one at either sign.
    set plus [FreeRunning $folder element_plus.dat]
    set minus [FreeRunning $folder element_minus.dat]

    # LOCKED PHASE
    # With the ideal join of the closed form, two stubs of Z0 tan(pi/8) between the elements.
    set stub [expr {2.0 * $z0 * tan($tap_angle)}]
    set denominator [expr {1.0 - $stub * $swing * $bA}]
    set figures [dict create f0_ghz [expr {$f0 * 1e-9}] swing_v $swing vce_peak_v $vce \
        am_pm_ghz_per_v [expr {$omegaG / $swingG / (2.0 * $pi) * 1e-9}] \
        swing_per_injection_v_per_ms [expr {$swingG / $conductance * 1e-3}] \
        stiffness_ms_per_v [expr {$gA * 1e3}] \
        conductance_slope_ms_per_ghz [expr {$gW * 2.0 * $pi * 1e9 * 1e3}] \
        susceptance_swing_ms_per_v [expr {$bA * 1e3}] \
        susceptance_slope_ff [expr {$bW * 1e15}]]
    set ideal {}
    set full {}
    foreach side {plus minus} free [list $plus $minus] {
        # B's frequency over A's, and B's swing less A's
        set fLoaded [dict get $free freq]
        set sLoaded [dict get $free amplitude]
        if {$side eq "plus"} {
            set ratio [expr {$f0 / $fLoaded}]
            set mismatch [expr {$swing - $sLoaded}]
        } else {
            set ratio [expr {$fLoaded / $f0}]
            set mismatch [expr {$sLoaded - $swing}]
        }
        set offset [expr {2.0 * $pi * $f0 * ($ratio - 1.0)}]
        set tank [expr {$stub * $stub * $swing * $gA * $bW * $offset / $denominator}]
        set slope [expr {$stub * $gW * $offset}]
        set amplitude [expr {$stub * $gA * $mismatch / $denominator}]
        lappend ideal [expr {($tank + $slope + $amplitude) * 180.0 / $pi}]

        # With the network's own join, which differs between the detuned and the nominal lines.
        set join [Join $folder $side [expr {0.5 * ($f0 + [dict get $free freq])}]]
        set phase [LockedPhase [list $gA $bA] [list $gW $bW] $join $swing $mismatch $offset]
        lappend full [expr {$phase * 180.0 / $pi}]
        lassign $join y11 y12 y21 y22
        set transfer [CScale [CAdd [CAdd $y22 $y21] [CScale [CAdd $y11 $y12] -1.0]] 0.5e3]
        dict set figures offset_${side}_pct [expr {100.0 * ($ratio - 1.0)}]
        dict set figures swing_${side}_v [dict get $free amplitude]
        dict set figures join_conductance_${side}_ms [lindex $transfer 0]
        dict set figures join_susceptance_${side}_ms [lindex $transfer 1]
        dict set figures phase_${side}_deg [lindex $full end]
    }
    dict set figures phase_ideal_join_deg [expr {0.5 * ([lindex $ideal 0] - [lindex $ideal 1])}]
    dict set figures phase_predicted_deg [expr {0.5 * ([lindex $full 0] - [lindex $full 1])}]
    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} figures]} {
        puts stderr "element.tcl: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = [format %.9g $value]"
    }
}
