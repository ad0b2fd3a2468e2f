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

test drivers-1.1 {pair figures from real ngspice output} -body {
    lassign [synthetic::run pair.tcl [case ngspice_pair.txt] --window-ns 0.1 --cycles 4] code out err
    set result [figures $out]
    list $code $err [dict keys $result] \
        [near [dict get $result f0_ghz] 125.0 0.01] \
        [near [dict get $result phase_deg] 3.0 0.02] \
        [near [dict get $result swing_v] 0.494 0.002] \
        [near [dict get $result startup_ns] 0.110 0.012] \
        [near [dict get $result vce_peak_v] 1.749 0.003] \
        [near [dict get $result tail_vce_v] 0.450 0.001] \
        [near [dict get $result tail_vce_min_v] 0.440 0.001]
} -result {0 {} {f0_ghz phase_deg swing_v startup_ns vce_peak_v tail_vce_v tail_vce_min_v} 1 1 1 1 1 1 1}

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

test drivers-2.1 {largest phase over the final window} -body {
    lassign [synthetic::run kick.tcl [case ngspice_pair.txt] --window-ns 0.1 --cycles 4] code out err
    set result [figures $out]
    list $code $err [dict keys $result] [near [dict get $result phase_deg] 3.0 0.02]
} -result {0 {} phase_deg 1}

test drivers-2.2 {missing file} -body {
    synthetic::run kick.tcl [case no_such_file.txt]
} -match glob -result {1 {} {kick.tcl: waveform file *no_such_file.txt: not found}}

test drivers-2.3 {truncated file} -body {
    lindex [synthetic::run kick.tcl [case truncated.txt] --window-ns 0.05 --cycles 4] 0
} -result 1

test drivers-2.4 {garbled file} -body {
    lindex [synthetic::run kick.tcl [case garbled.txt] --window-ns 0.05 --cycles 4] 0
} -result 1

test drivers-2.5 {unlocked pair gives no figure} -setup {
    set path [pairFile generated_unlocked.txt 0.5 125.25e9]
} -body {
    synthetic::run kick.tcl $path --window-ns 0.1 --cycles 4
} -cleanup {
    file delete $path
} -match glob -result {1 {} {kick.tcl: *not locked*}}

cleanupTests
