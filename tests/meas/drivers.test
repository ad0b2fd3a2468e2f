source [file join [file dirname [info script]] synthetic.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    file join $synthetic::cases $name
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

# Pairs in the column layout of the testbench, 0.3 ns long.
proc pairFile {name swingB freqB} {
    set f0 125e9
    set time [synthetic::grid $f0 37.5 40 3]
    set enable [lmap t $time {expr {$t < 20e-12 ? 0.0 : 1.2}}]
    synthetic::write $name [dict create time $time \
        vda [synthetic::tone $time 0.0 0.5 $f0 0.0] \
        vdb [synthetic::tone $time 0.0 $swingB $freqB 1.0] \
        core_en $enable \
        vce_q1 [synthetic::tone $time 1.3 0.3 $f0 0.0] \
        vce_tail_q1 [synthetic::tone $time 0.45 0.01 $f0 0.0]]
}

# PAIR DRIVER

# B's envelope 1 - exp(-(t - 22.5 ps)/50 ps) still rises by 0.44 % between the halves of the last
# 60 ps, which averages 0.4962 V, and by 1.06 % over the last 100 ps.
test drivers-1.1 {pair figures from real ngspice output} -body {
    lassign [synthetic::run pair.tcl [case ngspice_pair.txt] --window-ns 0.06 --cycles 4] code out err
    set result [figures $out]
    list $code $err [dict keys $result] \
        [near [dict get $result f0_ghz] 125.0 0.01] \
        [near [dict get $result phase_deg] 3.0 0.02] \
        [near [dict get $result swing_v] 0.4962 0.001] \
        [near [dict get $result startup_ns] 0.108 0.012] \
        [near [dict get $result swing_drift_pct] 0.444 0.02] \
        [near [dict get $result vce_peak_v] 1.749 0.003] \
        [near [dict get $result tail_vce_v] 0.450 0.001] \
        [near [dict get $result tail_vce_min_v] 0.440 0.001]
} -result {0 {} {f0_ghz phase_deg swing_v startup_ns swing_drift_pct vce_peak_v tail_vce_v tail_vce_min_v} 1 1 1 1 1 1 1 1}

test drivers-1.1b {a window that has not settled gives no swing or start-up} -body {
    lassign [synthetic::run pair.tcl [case ngspice_pair.txt] --window-ns 0.1 --cycles 4] code out err
    set result [figures $out]
    list $code [string match "pair.tcl: the swing changes by 1.06 % *has not settled*" $err] [dict keys $result] \
        [near [dict get $result swing_drift_pct] 1.058 0.02]
} -result {0 1 {f0_ghz phase_deg swing_drift_pct vce_peak_v tail_vce_v tail_vce_min_v} 1}

test drivers-1.2 {default window longer than the run} -body {
    synthetic::run pair.tcl [case ngspice_pair.txt]
} -result {1 {} {pair.tcl: final window of 1.0 ns does not fit in the run}}

test drivers-1.3 {missing file} -body {
    synthetic::run pair.tcl [case no_such_file.txt]
} -match glob -result {1 {} {pair.tcl: waveform file *no_such_file.txt: not found}}

test drivers-1.4 {truncated file} -body {
    synthetic::run pair.tcl [case truncated.txt] --window-ns 0.05 --cycles 4
} -match glob -result {1 {} {pair.tcl: waveform file *truncated.txt line 301: *}}

test drivers-1.5 {garbled file} -body {
    synthetic::run pair.tcl [case garbled.txt] --window-ns 0.05 --cycles 4
} -match glob -result {1 {} {pair.tcl: waveform file *garbled.txt line 21: *}}

test drivers-1.6 {quenched element gives no figures} -setup {
    set path [pairFile generated_quenched.txt 0.24 125e9]
} -body {
    synthetic::run pair.tcl $path --window-ns 0.1 --cycles 4
} -cleanup {
    file delete $path
} -match glob -result {1 {} {pair.tcl: element B swing 0.24 V is below 0.25 V*}}

test drivers-1.7 {unlocked pair gives no figures} -setup {
    set path [pairFile generated_unlocked.txt 0.5 125.25e9]
} -body {
    synthetic::run pair.tcl $path --window-ns 0.1 --cycles 4
} -cleanup {
    file delete $path
} -match glob -result {1 {} {pair.tcl: *not locked*}}

test drivers-1.8 {missing tail columns} -setup {
    set waves [oscmeas::read [case ngspice_pair.txt]]
    set path [synthetic::write generated_no_tail.txt [dict remove $waves vce_tail_a vce_tail_b]]
} -body {
    synthetic::run pair.tcl $path --window-ns 0.1 --cycles 4
} -cleanup {
    file delete $path
} -match glob -result {1 {} {pair.tcl: no vce_tail_ column in *}}

test drivers-1.9 {bad option} -body {
    lindex [synthetic::run pair.tcl [case ngspice_pair.txt] --window-ns -1] 0
} -result 1

# KICK DRIVER

# A held state up to the release at 0.16 ns, then the pair in the column
# layout of the kick testbench, 0.48 ns long. Phases are of B against A.
proc kickFile {name heldPhase heldA heldB finalPhase {freqB 125e9}} {
    set f0 125e9
    set release 0.16e-9
    set time [synthetic::grid $f0 60 40 5]
    set enable [lmap t $time {expr {$t < 20e-12 ? 0.0 : 1.5}}]
    set released [lmap t $time {expr {$t < $release ? 0.0 : 1.5}}]
    set heldWaveA [synthetic::tone $time 0.0 $heldA $f0 0.0]
    set heldWaveB [synthetic::tone $time 0.0 $heldB $f0 $heldPhase]
    set freeA [synthetic::tone $time 0.0 0.5 $f0 0.0]
    set freeB [synthetic::tone $time 0.0 0.5 $freqB $finalPhase]
    set vda [lmap t $time held $heldWaveA free $freeA {expr {$t < $release ? $held : $free}}]
    set vdb [lmap t $time held $heldWaveB free $freeB {expr {$t < $release ? $held : $free}}]
    synthetic::write $name [dict create time $time vda $vda vdb $vdb core_en $enable release $released]
}

proc kickRun {heldPhase heldA heldB finalPhase {freqB 125e9}} {
    set path [kickFile generated_kick.txt $heldPhase $heldA $heldB $finalPhase $freqB]
    set result [synthetic::run kick.tcl $path --window-ns 0.2 --cycles 4]
    file delete $path
    return $result
}

test drivers-2.1 {held antiphase state and final phase} -body {
    lassign [kickRun 170.0 0.45 0.42 3.0] code out err
    set result [figures $out]
    list $code $err [dict keys $result] \
        [near [dict get $result phase_deg] 3.0 0.02] \
        [near [dict get $result release_phase_deg] 170.0 0.05] \
        [near [dict get $result release_swing_a_v] 0.45 0.002] \
        [near [dict get $result release_swing_b_v] 0.42 0.002]
} -result {0 {} {phase_deg release_phase_deg release_swing_a_v release_swing_b_v} 1 1 1 1}

test drivers-2.2 {B leading A at the release reads above 180 deg} -body {
    lassign [kickRun -160.0 0.5 0.5 -2.0] code out err
    set result [figures $out]
    list $code $err [near [dict get $result release_phase_deg] 200.0 0.05] \
        [near [dict get $result phase_deg] 2.0 0.02]
} -result {0 {} 1 1}

test drivers-2.3 {in-phase pair at the release is refused} -body {
    kickRun 5.0 0.5 0.5 0.0
} -match glob -result {1 {} {kick.tcl: B is at 5.0 deg from A at the release, more than 30 deg from antiphase*}}

test drivers-2.4 {35 deg from antiphase is refused} -body {
    kickRun 145.0 0.5 0.5 0.0
} -match glob -result {1 {} {kick.tcl: B is at 145.0 deg from A at the release*}}

test drivers-2.5 {25 deg from antiphase is accepted} -body {
    lassign [kickRun 205.0 0.5 0.5 0.0] code out err
    list $code $err [near [dict get [figures $out] release_phase_deg] 205.0 0.05]
} -result {0 {} 1}

test drivers-2.6 {element A too small at the release is refused} -body {
    kickRun 180.0 0.35 0.5 0.0
} -match glob -result {1 {} {kick.tcl: element A swings 0.35 V at the release, under 80 % of its final 0.5 V*}}

test drivers-2.7 {element B too small at the release is refused} -body {
    kickRun 180.0 0.5 0.38 0.0
} -match glob -result {1 {} {kick.tcl: element B swings 0.38 V at the release*}}

test drivers-2.8 {unlocked pair after the release gives no figure} -body {
    kickRun 180.0 0.5 0.5 0.0 125.25e9
} -match glob -result {1 {} {kick.tcl: *not locked*}}

test drivers-2.9 {final window reaching back over the release} -body {
    set path [kickFile generated_kick.txt 180.0 0.5 0.5 0.0]
    set result [synthetic::run kick.tcl $path --window-ns 0.4 --cycles 4]
    file delete $path
    set result
} -match glob -result {1 {} {kick.tcl: final window from * ns does not start after the release at 0.16 ns}}

test drivers-2.10 {no release column} -body {
    synthetic::run kick.tcl [case ngspice_pair.txt] --window-ns 0.1 --cycles 4
} -result {1 {} {kick.tcl: waveform column release missing}}

test drivers-2.11 {release that never rises} -setup {
    set path [kickFile generated_kick.txt 180.0 0.5 0.5 0.0]
    set waves [oscmeas::read $path]
    dict set waves release [lmap v [dict get $waves release] {expr {0.0}}]
    synthetic::write generated_kick.txt $waves
} -body {
    synthetic::run kick.tcl $path --window-ns 0.2 --cycles 4
} -cleanup {
    file delete $path
} -result {1 {} {kick.tcl: no release: enable waveform never rises above 0 V}}

test drivers-2.12 {missing file} -body {
    synthetic::run kick.tcl [case no_such_file.txt]
} -match glob -result {1 {} {kick.tcl: waveform file *no_such_file.txt: not found}}

test drivers-2.13 {truncated file} -body {
    synthetic::run kick.tcl [case truncated.txt] --window-ns 0.05 --cycles 4
} -match glob -result {1 {} {kick.tcl: waveform file *truncated.txt line 301: *}}

test drivers-2.14 {garbled file} -body {
    synthetic::run kick.tcl [case garbled.txt] --window-ns 0.05 --cycles 4
} -match glob -result {1 {} {kick.tcl: waveform file *garbled.txt line 21: *}}

cleanupTests
