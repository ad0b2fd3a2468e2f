package require tcltest
namespace import ::tcltest::*
source [file normalize [file join [file dirname [info script]] .. .. meas model.tcl]]

set pi [expr {acos(-1.0)}]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $folder

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# START-UP
# The solution of dA/dt = g A (1 - (A/A0)^n) from a seed, sampled once a cycle.
proc grown {swing growth exponent seed t} {
    set ratio [expr {pow($seed / $swing, $exponent)}]
    set decay [expr {exp(-$growth * $exponent * $t)}]
    return [expr {$swing * pow($ratio / ($ratio + (1.0 - $ratio) * $decay), 1.0 / $exponent)}]
}

proc envelope {swing growth exponent seed} {
    set points {}
    for {set t 0.0} {$t < 2e-9} {set t [expr {$t + 1.0 / 128e9}]} {
        lappend points [list $t [grown $swing $growth $exponent $seed $t]]
    }
    return $points
}

test growth-known {growth rate of a known envelope, within 3 %} -body {
    set rates {}
    foreach growth {1.5e10 3e10} {
        lappend rates [near [model::Growth [envelope 0.6 $growth 2.0 1e-6] 0.6] $growth 0.03]
    }
    set rates
} -result {1 1}

test growth-never {an envelope that never reaches a tenth of the swing has no growth rate} -body {
    model::Growth [envelope 0.6 3e10 2.0 1e-12] 6.0
} -returnCodes error -match glob -result {*never reaches 10 %*}

test growth-few {too few cycles between 1 % and 10 % give no growth rate} -body {
    model::Growth [list {0 0.001} {1e-11 0.01} {2e-11 0.07} {3e-11 0.2}] 0.6
} -returnCodes error -match glob -result {*too few for a growth rate}

# The seed that reaches 1 dB under the swing at the time the solution above does.
test seed-inverse {seed from the start-up time of a known solution} -body {
    set results {}
    foreach exponent {1.0 2.0 3.5} seed {1e-5 3e-8 2e-10} {
        set reached [expr {0.6 * pow(10.0, -1.0 / 20.0)}]
        set t 0.0
        while {[grown 0.6 2e10 $exponent $seed $t] < $reached} {
            set t [expr {$t + 1e-14}]
        }
        lappend results [near [model::Seed 0.6 2e10 $exponent $t] $seed 0.01]
    }
    set results
} -result {1 1 1}

test seed-order {a later start-up needs a smaller seed} -body {
    expr {[model::Seed 0.6 2e10 2.0 1e-9] < [model::Seed 0.6 2e10 2.0 0.5e-9]}
} -result 1

# CLOSED FORM
test closed-form-sign {the closed form follows the sign of the offset, 2 atan(d Q (Z0 tan/R)^2)} -body {
    set plus [model::ClosedForm 0.01 8.0 176.0 30.0]
    set expected [expr {2.0 * atan(0.01 * 8.0 * pow(30.0 * tan($pi / 8.0) / 176.0, 2)) * 180.0 / $pi}]
    set half [model::ClosedForm 0.01 8.0 176.0 15.0]
    list [near $plus $expected 1e-9] [expr {[model::ClosedForm -0.01 8.0 176.0 30.0] < 0}] \
        [near $half [expr {$expected / 4.0}] 1e-3]
} -result {1 1 1}

# FREE MODE
test free-mode {the join as drawn loads the out-of-phase mode, crossed taps the in-phase mode} -body {
    set y [expr {1.0 / (120.0 * tan($pi / 8.0))}]
    set drawn [list [list -6e-4 -$y] [list 6e-4 $y] [list 6e-4 $y] [list -6e-4 [expr {-0.99 * $y}]]]
    set crossed [list [list -6e-4 -$y] [list -6e-4 -$y] [list -6e-4 -$y] [list -6e-4 [expr {-0.99 * $y}]]]
    set result {}
    foreach join [list $drawn $crossed] {
        lassign [model::FreeMode $join] even odd
        lappend result [expr {abs($odd) > abs($even)}]
    }
    set result
} -result {1 0}

# WAKE-UPS
proc record {wake ready core aReady bReady phaseReady {aSettled 0.63} {bSettled 0.62} {phaseSettled -0.02}} {
    return [join [list \
        "wake $wake start_phase_deg 0.000 pd_ns 25.1 ready_ns $ready core_en_at_ready $core" \
        "wake $wake ready swing_a_v $aReady swing_b_v $bReady phase_deg $phaseReady" \
        "wake $wake settled swing_a_v $aSettled swing_b_v $bSettled phase_deg $phaseSettled"] \n]
}

proc output {records} {
    return "[join $records \n]\nwakes [llength $records]\n"
}

test wakes-worst {the worst of unequal times in both orders} -body {
    set worst {}
    foreach times {{29.9 22.4 27.4 24.9} {22.4 24.9 27.4 29.9}} {
        set records {}
        set wake 0
        foreach ready $times {
            lappend records [record $wake $ready 1 0.63 0.62 -0.02]
            incr wake
        }
        lassign [model::Wakes [output $records]] time phase problems
        lappend worst $time [llength $problems]
    }
    set worst
} -result {29.9 0 29.9 0}

test wakes-swing {READY with a swing more than 1 dB under its settled value is a problem} -body {
    set records [list [record 0 29.9 1 0.63 0.62 -0.02] [record 1 27.4 1 0.55 0.62 -0.02] \
        [record 2 24.9 1 0.63 0.62 -0.02] [record 3 22.4 1 0.63 0.62 -0.02]]
    lassign [model::Wakes [output $records]] time phase problems
    list [llength $problems] [string match "wake-up 1 *swing A*" [lindex $problems 0]]
} -result {1 1}

test wakes-antiphase {a settled phase of 180 deg is no in-phase lock} -body {
    set records {}
    foreach wake {0 1 2 3} {
        lappend records [record $wake 29.9 1 0.63 0.62 179.99 0.63 0.62 179.99]
    }
    lassign [model::Wakes [output $records]] time phase problems
    llength $problems
} -result 4

test wakes-unlocked {a phase at READY away from the settled phase is a problem} -body {
    set records [list [record 0 29.9 1 0.63 0.62 3.5] [record 1 27.4 1 0.63 0.62 -0.02] \
        [record 2 24.9 1 0.63 0.62 -0.02] [record 3 22.4 0 0.63 0.62 -0.02]]
    lassign [model::Wakes [output $records]] time phase problems
    list [llength $problems] [string match "*phase 3.5 deg*" [lindex $problems 0]] \
        [string match "*READY without core_en*" [lindex $problems 1]]
} -result {2 1 1}

test wakes-missing {a missing record fails} -body {
    set records [list [record 0 29.9 1 0.63 0.62 -0.02] [record 1 27.4 1 0.63 0.62 -0.02] \
        [record 2 24.9 1 0.63 0.62 -0.02]]
    model::Wakes "[join $records \n]\nwakes 4\n"
} -returnCodes error -result {the model testbench printed no whole record of wake-up 3}

test wakes-unfinished {no closing line fails} -body {
    model::Wakes [record 0 29.9 1 0.63 0.62 -0.02]
} -returnCodes error -result {the model testbench did not finish its 4 wake-ups}

test wakes-garbled {a field that is no number fails} -body {
    set records [list [record 0 29.9 1 0.63 0.62 -0.02] [record 1 27.4 1 0.63 nan -0.02] \
        [record 2 24.9 1 0.63 0.62 -0.02] [record 3 22.4 1 0.63 0.62 -0.02]]
    model::Wakes [output $records]
} -returnCodes error -result {wake-up 1: "nan" is not a number}

# DECKS
test deck-parameter {a deck without the parameter to set fails} -body {
    set path [file join $folder plain.sp]
    loop::Spit $path "title\n.param other=1\n.end\n"
    loop::Spit [file join $folder netlist.spice] ".subckt tiamesh_mirror a b\n.ends\n"
    model::Deck $path header.spice [file join $folder netlist.spice] [dict create detune 0.01]
} -returnCodes error -match glob -result {*sets no parameter detune}

test deck-set {the header and netlist follow the title, and the parameter is set} -body {
    set path [file join $folder set.sp]
    loop::Spit $path "title\n.param detune=0.005 rtap=1m\nR1 a 0 1\n.end\n"
    set text [model::Deck $path header.spice [file join $folder netlist.spice] [dict create detune -0.02]]
    expr {[lrange [split $text \n] 0 3] eq [list title {.include header.spice} \
        ".include [file join $folder netlist.spice]" {.param detune=-0.02 rtap=1m}]}
} -result 1

file delete -force $folder
cleanupTests
