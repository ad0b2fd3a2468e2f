source [file join [file dirname [info script]] synthetic.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set f0 125e9
set period [expr {1.0 / $f0}]
set grid [synthetic::grid $f0 200 40 5]
set start [lindex $grid 0]
set stop [lindex $grid end]
set elementA [synthetic::tone $grid 0.0 0.6 $f0 15.0 0.02 0.0]

proc phaseOf {va vb} {
    global grid start stop
    dict get [oscmeas::pair $grid $va $vb $start $stop] phase_deg
}

# PHASE SIGN AND WRAP

test pair-1.1 {B leading A reads positive} -body {
    near [phaseOf $elementA [synthetic::tone $grid 0.0 0.5 $f0 45.0]] 30.0 0.01
} -result 1

test pair-1.2 {B lagging A reads negative} -body {
    near [phaseOf $elementA [synthetic::tone $grid 0.0 0.5 $f0 -15.0]] -30.0 0.01
} -result 1

test pair-1.3 {swapping the elements swaps the sign} -body {
    near [phaseOf [synthetic::tone $grid 0.0 0.5 $f0 45.0] $elementA] -30.0 0.01
} -result 1

test pair-1.4 {phase wraps into (-180, 180]} -body {
    list [near [phaseOf $elementA [synthetic::tone $grid 0.0 0.5 $f0 -165.5]] 179.5 0.01] \
        [near [phaseOf $elementA [synthetic::tone $grid 0.0 0.5 $f0 -164.5]] -179.5 0.01]
} -result {1 1}

test pair-1.5 {frequency and swings} -body {
    set result [oscmeas::pair $grid $elementA [synthetic::tone $grid 0.3 0.5 $f0 0.0] $start $stop]
    list [near [dict get $result f0_ghz] 125.0 1e-4] [near [dict get $result swing_a] 0.6 1e-4] \
        [near [dict get $result swing_b] 0.5 1e-4]
} -result {1 1 1}

# WORST ELEMENT

test pair-2.1 {smaller swing, both orders} -body {
    set small [synthetic::tone $grid 0.0 0.3 $f0 10.0]
    set large [synthetic::tone $grid 0.0 0.7 $f0 20.0]
    list [near [dict get [oscmeas::pair $grid $small $large $start $stop] swing] 0.3 1e-4] \
        [near [dict get [oscmeas::pair $grid $large $small $start $stop] swing] 0.3 1e-4]
} -result {1 1}

# NO VALUE FOR A QUENCHED OR UNLOCKED PAIR

test pair-3.1 {swing of B at 0.24 V} -body {
    oscmeas::pair $grid $elementA [synthetic::tone $grid 0.0 0.24 $f0 2.0] $start $stop
} -returnCodes error -match glob -result {element B swing 0.24 V is below 0.25 V*}

test pair-3.2 {swing of A at 0.24 V} -body {
    oscmeas::pair $grid [synthetic::tone $grid 0.0 0.24 $f0 2.0] $elementA $start $stop
} -returnCodes error -match glob -result {element A swing 0.24 V is below 0.25 V*}

test pair-3.3 {swing of 0.26 V still reads} -body {
    near [phaseOf $elementA [synthetic::tone $grid 0.0 0.26 $f0 17.0]] 2.0 0.01
} -result 1

test pair-3.4 {B 0.2 % above A in frequency} -body {
    oscmeas::pair $grid $elementA [synthetic::tone $grid 0.0 0.5 [expr {1.002 * $f0}] 15.0] $start $stop
} -returnCodes error -match glob -result {*differ in frequency by 0.2 %*not locked*}

test pair-3.5 {B 0.2 % below A in frequency} -body {
    oscmeas::pair $grid $elementA [synthetic::tone $grid 0.0 0.5 [expr {0.998 * $f0}] 15.0] $start $stop
} -returnCodes error -match glob -result {*differ in frequency by 0.2 %*not locked*}

test pair-3.6 {0.05 % apart still reads} -body {
    dict exists [oscmeas::pair $grid $elementA [synthetic::tone $grid 0.0 0.5 [expr {1.0005 * $f0}] 15.0] $start $stop] phase_deg
} -result 1

# LARGEST PHASE OVER SUB-WINDOWS

# B sits 5 degrees off for its first 45 cycles and 0.5 degrees after.
proc stepped {offset} {
    global grid f0 period
    set omega [expr {2.0 * $synthetic::pi * $f0}]
    lmap t $grid {
        set phase [expr {($t < 45 * $period ? $offset : 0.5) + 15.0}]
        expr {0.5 * cos($omega * $t + $phase * $synthetic::pi / 180.0)}
    }
}

test pair-4.1 {largest phase over sub-windows of 20 cycles} -body {
    set result [oscmeas::pair $grid $elementA [stepped 5.0] $start $stop 20]
    list [near [dict get $result phase_max_deg] 5.0 0.02] [expr {[dict get $result phase_deg] < 2.0}]
} -result {1 1}

test pair-4.2 {a negative excursion counts by its size} -body {
    near [dict get [oscmeas::pair $grid $elementA [stepped -5.0] $start $stop 20] phase_max_deg] 5.0 0.02
} -result 1

test pair-4.3 {window shorter than one sub-window} -body {
    oscmeas::pair $grid $elementA $elementA $start [expr {10.5 * $period}] 20
} -returnCodes error -match glob -result {window holds 9 cycles*fewer than one sub-window of 20}

# START-UP

# Envelope 1 - exp(-(t - enable)/tau) enters the 1 dB band at
# tau * ln(1 / (1 - 10^(-1/20))) = 2.2186 tau.
set slowGrid [synthetic::grid $f0 300 30 7]
set enable 0.05e-9

proc rising {tau amplitude} {
    global slowGrid f0 enable
    set omega [expr {2.0 * $synthetic::pi * $f0}]
    lmap t $slowGrid {
        set envelope [expr {$t < $enable ? 0.0 : 1.0 - exp(-($t - $enable) / $tau)}]
        expr {$amplitude * $envelope * cos($omega * $t) + 1e-6 * sin(0.37 * $omega * $t)}
    }
}

set fast [rising 0.2e-9 0.6]
set slow [rising 0.3e-9 0.4]

test pair-5.1 {start-up time of one element} -body {
    list [near [oscmeas::startup $slowGrid $fast $enable 0.6] 0.4437 0.012] \
        [near [oscmeas::startup $slowGrid $slow $enable 0.4] 0.6656 0.012]
} -result {1 1}

test pair-5.2 {slower element, both orders} -body {
    list [near [oscmeas::startup_worst $slowGrid $enable [list [list $fast 0.6] [list $slow 0.4]]] 0.6656 0.012] \
        [near [oscmeas::startup_worst $slowGrid $enable [list [list $slow 0.4] [list $fast 0.6]]] 0.6656 0.012]
} -result {1 1}

test pair-5.3 {a swing twice the envelope never settles} -body {
    oscmeas::startup $slowGrid $fast $enable 1.2
} -returnCodes error -match glob -result {envelope is not within 1.0 dB of 1.2 V*}

test pair-5.4 {enable time at half the enable maximum} -body {
    set enableNet [lmap t $slowGrid {expr {1.2 * min(max(($t - 0.04e-9) / 0.02e-9, 0.0), 1.0)}}]
    near [oscmeas::enable_time $slowGrid $enableNet] 0.05e-9 1e-15
} -result 1

test pair-5.5 {enable that never rises} -body {
    oscmeas::enable_time $slowGrid [lrepeat [llength $slowGrid] 0.0]
} -returnCodes error -result {enable waveform never rises above 0 V}

# SETTLED WINDOW
# Runs of the pair testbench's length (3.5 ns, core_en at 0.17 ns, final window 0.8 ns). The
# envelope reaches 70 % of the swing in 0.15 ns and creeps up to the rest with time constant
# tau: 0.7 (1 - exp(-t/36 ps)) + 0.3 (1 - exp(-t/tau)) from core_en. With tau = 4 ns its true
# time to 1 dB is 4 ln(0.3/(1 - 10^(-1/20))) = 4.06 ns, and it rises by 1.70 % between the
# halves of the window. With tau = 0.3 ns it has settled, and reaches 1 dB at 0.305 ns.
set creepEnable 0.17e-9
set creepGrid [synthetic::grid $f0 437.5 40 13]

proc creepEnvelope {t tau} {
    global creepEnable
    if {$t < $creepEnable} {
        return 0.0
    }
    set age [expr {$t - $creepEnable}]
    expr {0.7 * (1.0 - exp(-$age / 36e-12)) + 0.3 * (1.0 - exp(-$age / $tau))}
}

# Mean of the slow part's shortfall over [a, b], and so the change between the window's halves.
proc creepChange {tau t0 t1} {
    global creepEnable
    set middle [expr {0.5 * ($t0 + $t1)}]
    set means {}
    foreach {a b} [list $t0 $middle $middle $t1] {
        set short [expr {0.3 * $tau / ($b - $a) * (exp(-($a - $creepEnable) / $tau) - exp(-($b - $creepEnable) / $tau))}]
        lappend means [expr {1.0 - $short}]
    }
    expr {[lindex $means 1] / [lindex $means 0] - 1.0}
}

proc creepFile {name tau} {
    global creepGrid creepEnable f0
    set omega [expr {2.0 * $synthetic::pi * $f0}]
    set envelope [lmap t $creepGrid {creepEnvelope $t $tau}]
    synthetic::write $name [dict create time $creepGrid \
        vda [lmap t $creepGrid e $envelope {expr {0.6 * $e * cos($omega * $t) + 1e-5 * sin(0.37 * $omega * $t)}}] \
        vdb [lmap t $creepGrid e $envelope {expr {0.55 * $e * cos($omega * $t + 0.01) + 1e-5 * sin(0.41 * $omega * $t)}}] \
        core_en [lmap t $creepGrid {expr {$t < $creepEnable ? 0.0 : 1.5}}] \
        vce_q [lmap t $creepGrid e $envelope {expr {1.1 + 0.3 * $e * cos($omega * $t)}}] \
        vce_tail_a [lmap t $creepGrid {expr {0.35 + 0.01 * cos(2.0 * $omega * $t)}}]]
}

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

test pair-7.1 {the known answers of the creep} -body {
    set t1 [lindex $creepGrid end]
    list [near [creepChange 4e-9 [expr {$t1 - 0.8e-9}] $t1] 0.0170 0.0005] \
        [expr {abs([creepChange 0.3e-9 [expr {$t1 - 0.8e-9}] $t1]) < 1e-4}]
} -result {1 1}

test pair-7.2 {a slow creep gives no swing and no start-up} -setup {
    set path [creepFile generated_creep.txt 4e-9]
} -body {
    lassign [synthetic::run pair.tcl $path --window-ns 0.8] code out err
    set result [figures $out]
    set t1 [lindex $creepGrid end]
    list $code [string match "pair.tcl: the swing changes by 1.* % between the*has not settled*" $err] \
        [dict exists $result swing_v] [dict exists $result startup_ns] \
        [near [dict get $result swing_drift_pct] [expr {100.0 * [creepChange 4e-9 [expr {$t1 - 0.8e-9}] $t1]}] 0.05] \
        [near [dict get $result f0_ghz] 125.0 0.01] \
        [near [dict get $result vce_peak_v] [expr {1.1 + 0.3 * [creepEnvelope $t1 4e-9]}] 0.001]
} -cleanup {
    file delete $path
} -result {0 1 0 0 1 1 1}

test pair-7.3 {a settled start-up still reads} -setup {
    set path [creepFile generated_settled.txt 0.3e-9]
} -body {
    lassign [synthetic::run pair.tcl $path --window-ns 0.8] code out err
    set result [figures $out]
    list $code $err [near [dict get $result swing_v] 0.55 0.001] \
        [near [dict get $result startup_ns] 0.305 0.012] \
        [expr {abs([dict get $result swing_drift_pct]) < 0.05}]
} -cleanup {
    file delete $path
} -result {0 {} 1 1 1}

# VCE PEAK

# The emitter lags the collector by 90 degrees, so the true peak is
# 1.29 + sqrt(0.30^2 + 0.10^2) and a read at the collector peak is 1.59.
set collector [synthetic::tone $grid 1.57 0.30 $f0 -90.0]
set emitter [synthetic::tone $grid 0.28 0.10 $f0 -180.0]
set otherCollector [synthetic::tone $grid 1.50 0.20 $f0 0.0]
set otherEmitter [synthetic::tone $grid 0.20 0.05 $f0 180.0]

test pair-6.1 {true sample-by-sample VCE peak} -body {
    set peak [oscmeas::vce_peak $grid [list [list $collector $emitter]] $start]
    list [near $peak 1.6062 0.001] [expr {$peak > 1.60}]
} -result {1 1}

test pair-6.2 {highest device, both orders} -body {
    set first [list $collector $emitter]
    set second [list $otherCollector $otherEmitter]
    list [near [oscmeas::vce_peak $grid [list $first $second] $start] 1.6062 0.001] \
        [near [oscmeas::vce_peak $grid [list $second $first] $start] 1.6062 0.001] \
        [near [oscmeas::vce_peak $grid [list $second] $start] 1.55 0.001]
} -result {1 1 1}

test pair-6.3 {overshoot before the start time is left out} -body {
    set overshoot [lmap t $grid value $otherCollector {expr {$t < 20 * $period ? $value + 1.0 : $value}}]
    list [near [oscmeas::peak $grid [list $overshoot] $start] 2.70 0.001] \
        [near [oscmeas::peak $grid [list $overshoot] [expr {20.5 * $period}]] 1.70 0.001]
} -result {1 1}

cleanupTests
