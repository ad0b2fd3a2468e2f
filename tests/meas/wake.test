source [file join [file dirname [info script]] synthetic.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Figures as a dict, only when every line reads name = number.
proc figures {text} {
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            return -code error "unparsed line: $line"
        }
        dict set result $name $value
    }
    return $result
}

# Level stepping from before to after, as a 20 ps linear ramp centred on edge.
proc step {time before after edge} {
    lmap t $time {
        set fraction [expr {min(max(($t - $edge) / 20e-12 + 0.5, 0.0), 1.0)}]
        expr {$before + ($after - $before) * $fraction}
    }
}

# WAKE RUNS

# PD falls at 0.1 ns, core_en rises at 0.3 ns and READY at 1.2 ns, so ready_ns is 1.1. Before
# core_en both elements carry a 2e-4 V floor, and from 0.35 ns their envelopes rise with a 40 ps
# time constant, within 1 dB of the final swing 88.6 ps later, so startup_ns is 0.139. The run
# is 3.2 ns long and the supply draws 7.2 mW.
set f0 125e9
set grid [synthetic::grid $f0 400 40 11]

# floor before growth, then floor + (swing - floor) (1 - exp(-(t - start) / 40 ps))
proc envelope {time floor swing start} {
    lmap t $time {
        expr {$t < $start ? $floor : $floor + ($swing - $floor) * (1.0 - exp(-($t - $start) / 40e-12))}
    }
}

proc wakeFile {name args} {
    global f0 grid
    set options [dict merge {
        swingA 0.6 swingB 0.45 phaseB 2.5 pdBefore 1.2 pdAfter 0.0 pdEdge 0.1e-9
        coreEdge 0.3e-9 growStart 0.35e-9 floor 2e-4
        readyBefore 0.0 readyAfter 1.2 readyEdge 1.2e-9 power 7.2e-3 vcePeak 1.45
    } $args]
    dict with options {}
    set time $grid
    set unitA [synthetic::tone $time 0.0 1.0 $f0 10.0]
    set unitB [synthetic::tone $time 0.0 1.0 $f0 [expr {10.0 + $phaseB}]]
    set vce [synthetic::tone $time [expr {$vcePeak - 0.3}] 0.3 $f0 10.0]
    synthetic::write $name [dict create time $time \
        vda [lmap u $unitA e [envelope $time $floor $swingA $growStart] {expr {$u * $e}}] \
        vdb [lmap u $unitB e [envelope $time $floor $swingB $growStart] {expr {$u * $e}}] \
        pd [step $time $pdBefore $pdAfter $pdEdge] \
        core_en [step $time 0.0 1.2 $coreEdge] \
        ready [step $time $readyBefore $readyAfter $readyEdge] \
        power [lrepeat [llength $time] $power] \
        vce_a [lmap v $vce t $time {expr {$t < $coreEdge ? 1.0 : $v}}]]
}

proc fileText {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc writeText {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

proc runWake {args} {
    set path [wakeFile generated_wake.txt {*}$args]
    set result [synthetic::run wake.tcl $path]
    file delete $path
    return $result
}

# FIGURES AT READY

test wake-1.1 {figures of a known wake-up} -body {
    lassign [runWake] code out err
    set result [figures $out]
    list $code $err [dict keys $result] \
        [near [dict get $result ready_ns] 1.1 1e-4] \
        [near [dict get $result swing_at_ready_v] 0.45 1e-3] \
        [near [dict get $result phase_at_ready_deg] 2.5 0.01] \
        [near [dict get $result power_mw] 7.2 1e-6] \
        [near [dict get $result f0_ghz] 125.0 0.01] \
        [near [dict get $result noise_floor_v] 2e-4 1e-5] \
        [near [dict get $result startup_ns] 0.139 0.01] \
        [near [dict get $result vce_peak_v] 1.45 1e-3]
} -result {0 {} {swing_at_ready_v phase_at_ready_deg ready_ns power_mw f0_ghz noise_floor_v startup_ns vce_peak_v} 1 1 1 1 1 1 1 1}

test wake-1.2 {smaller element is A} -body {
    lassign [runWake swingA 0.45 swingB 0.6] code out err
    list $code $err [near [dict get [figures $out] swing_at_ready_v] 0.45 1e-3]
} -result {0 {} 1}

test wake-1.3 {B lagging A reads the same size of phase} -body {
    lassign [runWake phaseB -2.5] code out err
    list $code $err [near [dict get [figures $out] phase_at_ready_deg] 2.5 0.01]
} -result {0 {} 1}

test wake-1.4 {later READY lengthens ready_ns} -body {
    lassign [runWake readyEdge 1.27e-9] code out err
    list $code $err [near [dict get [figures $out] ready_ns] 1.17 1e-4]
} -result {0 {} 1}

test wake-1.5 {growth 1 ns after core_en lengthens the start-up} -body {
    lassign [runWake growStart 1.3e-9 readyEdge 2.0e-9] code out err
    list $code $err [near [dict get [figures $out] startup_ns] 1.089 0.01]
} -result {0 {} 1}

# NO FIGURES

test wake-2.1 {READY falls instead of rising} -body {
    runWake readyBefore 1.2 readyAfter 0.0
} -result {1 {} {wake.tcl: enable waveform has no rising edge}}

test wake-2.2 {PD rises instead of falling} -body {
    runWake pdBefore 0.0 pdAfter 1.2
} -result {1 {} {wake.tcl: PD never falls}}

test wake-2.3 {READY never rises} -body {
    runWake readyAfter 0.0
} -result {1 {} {wake.tcl: enable waveform never rises above 0 V}}

test wake-2.4 {PD never falls} -body {
    runWake pdAfter 1.2
} -result {1 {} {wake.tcl: PD never falls}}

test wake-2.5 {run ends 0.2 ns after READY} -body {
    runWake readyEdge 3.0e-9
} -result {1 {} {wake.tcl: the run ends less than 0.25 ns after READY}}

test wake-2.6 {READY rises before PD falls} -body {
    runWake pdEdge 1.25e-9 coreEdge 1.3e-9 growStart 1.35e-9
} -match glob -result {1 {} {wake.tcl: READY rises before PD falls}}

test wake-2.7 {quenched element B} -body {
    runWake swingB 0.2
} -match glob -result {1 {} {wake.tcl: element B swing 0.2 V is below 0.25 V*}}

test wake-2.8 {quenched element A} -body {
    runWake swingA 0.2
} -match glob -result {1 {} {wake.tcl: element A swing 0.2 V is below 0.25 V*}}

test wake-2.9 {no start-up noise before core_en} -body {
    runWake floor 1e-7
} -result {1 {} {wake.tcl: no start-up noise at the collectors before core_en}}

# A clock edge 2.6 ns after core_en, not the noise, starts this run.
test wake-2.10 {swing leaves the floor 2.6 ns after core_en} -body {
    runWake growStart 2.9e-9 readyEdge 2.95e-9
} -result {1 {} {wake.tcl: the swing has not left the noise floor within 2.5 ns of core_en}}

test wake-2.11 {core_en rises before PD falls} -body {
    runWake pdEdge 0.4e-9
} -result {1 {} {wake.tcl: core_en rises before PD falls}}

# BAD FILES

test wake-3.1 {missing file} -body {
    synthetic::run wake.tcl [file join $synthetic::cases no_such_file.txt]
} -match glob -result {1 {} {wake.tcl: waveform file *no_such_file.txt: not found}}

# The last row is cut after its third field, as when ngspice is killed.
test wake-3.2 {truncated file} -setup {
    set path [wakeFile generated_wake_truncated.txt]
    set lines [split [string trim [fileText $path]] \n]
    set last [lindex $lines end]
    set cut [join [lrange [regexp -all -inline {\S+} $last] 0 2] "  "]
    writeText $path [join [lreplace $lines end end " $cut"] \n]
} -body {
    lassign [synthetic::run wake.tcl $path] code out err
    list $code $out [string match "wake.tcl: waveform file $path line [llength $lines]: 3 fields, header has 8" $err]
} -cleanup {
    file delete $path
} -result {1 {} 1}

test wake-3.3 {garbled field} -setup {
    set path [wakeFile generated_wake_garbled.txt]
    set lines [split [fileText $path] \n]
    lset lines 1500 [regsub {e-01} [lindex $lines 1500] {e-O1}]
    writeText $path [join $lines \n]
} -body {
    synthetic::run wake.tcl $path
} -cleanup {
    file delete $path
} -match glob -result {1 {} {wake.tcl: waveform file *generated_wake_garbled.txt line 1501: field "*e-O1" is not a finite number}}

test wake-3.4 {missing power column} -setup {
    set waves [oscmeas::read [wakeFile generated_wake_no_power.txt]]
    set path [synthetic::write generated_wake_no_power.txt [dict remove $waves power]]
} -body {
    synthetic::run wake.tcl $path
} -cleanup {
    file delete $path
} -result {1 {} {wake.tcl: waveform column power missing}}

cleanupTests
