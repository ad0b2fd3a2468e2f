source [file join [file dirname [info script]] synthetic.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set f0 125e9
set period [expr {1.0 / $f0}]
set grid [synthetic::grid $f0 100 60 11]
set start [lindex $grid 0]
set stop [lindex $grid end]

# CROSSINGS

test tone-1.1 {crossings are rising edges of a cosine} -body {
    set wave [synthetic::tone $grid 0.0 0.5 $f0 0.0]
    set edges [oscmeas::crossings $grid $wave 0.0 $start [expr {10 * $period}]]
    list [llength $edges] [near [lindex $edges 0] [expr {0.75 * $period}] 0.002e-12]
} -result {10 1}

test tone-1.2 {falling edges of an inverted cosine are not counted} -body {
    set wave [synthetic::tone $grid 0.0 0.5 $f0 180.0]
    set edges [oscmeas::crossings $grid $wave 0.0 $start [expr {10 * $period}]]
    near [lindex $edges 0] [expr {0.25 * $period}] 0.002e-12
} -result 1

test tone-1.3 {tone spans start on a rising edge} -body {
    set result [oscmeas::tone $grid [synthetic::tone $grid 0.2 0.7 $f0 0.0] $start $stop]
    set offset [expr {fmod([dict get $result start], $period) / $period}]
    near $offset 0.75 1e-4
} -result 1

# TONE FIGURES

test tone-2.1 {frequency, amplitude, phase in degrees and mean} -body {
    set wave [synthetic::tone $grid 0.2 0.7 $f0 40.0 0.03 10.0]
    set result [oscmeas::tone $grid $wave $start $stop]
    list [dict get $result cycles] \
        [near [dict get $result freq] $f0 [expr {1e-6 * $f0}]] \
        [near [dict get $result amplitude] 0.7 1e-4] \
        [near [dict get $result phase] 40.0 0.01] \
        [near [dict get $result mean] 0.2 1e-4]
} -result {99 1 1 1 1}

test tone-2.2 {a sine reads -90 degrees} -body {
    set wave [lmap t $grid {expr {0.3 * sin(2.0 * $synthetic::pi * $f0 * $t)}}]
    near [dict get [oscmeas::tone $grid $wave $start $stop] phase] -90.0 0.01
} -result 1

test tone-2.3 {window shorter than a cycle} -body {
    oscmeas::tone $grid [synthetic::tone $grid 0.0 0.5 $f0 0.0] $start [expr {0.9 * $period}]
} -returnCodes error -match glob -result {no whole cycle between*}

test tone-2.4 {window outside the run} -body {
    oscmeas::tone $grid [synthetic::tone $grid 0.0 0.5 $f0 0.0] $start [expr {2.0 * $stop}]
} -returnCodes error -match glob -result {window * outside the run*}

# PHASE RESOLUTION

# 500 cycles at about 60 points a cycle, with a 2nd harmonic of 5 % in
# each element at unrelated phases.
set long [synthetic::grid $f0 500 60 23]
set first [lindex $long 0]
set last [lindex $long end]
set elementA [synthetic::tone $long 0.1 0.6 $f0 20.0 0.03 70.0]

proc relative {shift} {
    global long f0 elementA first last
    set elementB [synthetic::tone $long -0.05 0.5 $f0 [expr {20.0 + $shift}] 0.025 -130.0]
    dict get [oscmeas::pair $long $elementA $elementB $first $last] phase_deg
}

test tone-3.1 {phase steps of 0.001 degree are resolved} -body {
    set base [relative 0.0]
    set step [relative 0.001]
    list [near $base 0.0 1e-3] [near [expr {$step - $base}] 0.001 1e-5]
} -result {1 1}

test tone-3.2 {a large phase reads within 0.001 degree} -body {
    near [relative 37.25] 37.25 1e-3
} -result 1

# MEANS AND POWER

test tone-4.1 {window mean of a ramp with interpolated ends} -body {
    set ramp [lmap t $grid {expr {$t * 1e9}}]
    near [oscmeas::mean $grid $ramp 0.1e-9 0.7e-9] 0.4 1e-9
} -result 1

test tone-4.2 {smallest mean of two, both orders} -body {
    set low [synthetic::tone $grid 0.45 0.01 $f0 0.0]
    set high [synthetic::tone $grid 0.47 0.01 $f0 0.0]
    list [near [oscmeas::smallest_mean $grid [list $low $high] 0.1e-9 0.7e-9] 0.45 1e-4] \
        [near [oscmeas::smallest_mean $grid [list $high $low] 0.1e-9 0.7e-9] 0.45 1e-4]
} -result {1 1}

test tone-4.3 {fundamental power of a port} -body {
    set voltage [synthetic::tone $grid 0.9 1.0 $f0 10.0 0.1 0.0]
    set current [synthetic::tone $grid 0.004 0.02 $f0 -50.0]
    near [oscmeas::power $grid $voltage $current $f0 0.013e-9 0.75e-9] 0.005 1e-6
} -result 1

test tone-4.4 {power sign follows the current direction} -body {
    set voltage [synthetic::tone $grid 0.0 1.0 $f0 10.0]
    set current [synthetic::tone $grid 0.0 0.02 $f0 190.0]
    near [oscmeas::power $grid $voltage $current $f0 $start $stop] -0.01 1e-6
} -result 1

cleanupTests
