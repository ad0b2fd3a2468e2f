package provide oscmeas 1.0

namespace eval oscmeas {
    variable minRows 8           ;# fewer rows than this is a truncated run
    variable minSwing 0.25       ;# V, fundamental peak of each element
    variable maxFreqDeviation 1e-3
    variable settleBand 1.0      ;# dB around the final swing
    variable pi [expr {acos(-1.0)}]
}

# WAVEFORM FILE

# Reads the text written by ngspice wrdata with wr_singlescale and
# wr_vecnames set.
proc oscmeas::read {path} {
    variable minRows
    if {![file isfile $path]} {
        error "waveform file $path: not found"
    }
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    set lines [split [string trim $text] \n]
    if {[string trim $text] eq ""} {
        error "waveform file $path: empty"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waveform file $path: header missing, the first line must start with the column name time"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "waveform file $path: repeated column name in header"
    }
    set width [llength $names]

    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set columns [lrepeat $width {}]
    set previous -Inf
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "waveform file $path line $lineNumber: [llength $fields] fields, header has $width"
        }
        foreach field $fields {
            if {![regexp $number $field] || abs(double($field)) > 1e300} {
                error "waveform file $path line $lineNumber: field \"$field\" is not a finite number"
            }
        }
        set time [lindex $fields 0]
        if {$time <= $previous} {
            error "waveform file $path line $lineNumber: time $time does not increase"
        }
        set previous $time
        set index 0
        foreach field $fields {
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }

    set rows [expr {$lineNumber - 1}]
    if {$rows < $minRows} {
        error "waveform file $path: $rows rows, at least $minRows needed"
    }
    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# Rows of an AC file written by wrdata for complex vectors: frequency, then a real and an
# imaginary column for each vector, width fields a row. what names the file in errors.
proc oscmeas::ac_rows {path what width} {
    if {![file readable $path]} {
        error "no $what file $path"
    }
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    if {[lindex $lines 0 0] ne "frequency"} {
        error "no frequency header in $path"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $width} {
            error "bad line in $path: $line"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "bad number in $path: $line"
            }
        }
        lappend rows $line
    }
    return $rows
}

# Line impedance of the lumped network as simulated, which a testbench writes into network.txt
# of its folder as "z0_ohm = Z".
proc oscmeas::line_impedance {folder} {
    set path [file join $folder network.txt]
    if {![file readable $path]} {
        error "no line impedance file $path"
    }
    set handle [open $path]
    set text [string trim [::read $handle]]
    close $handle
    if {![regexp {^z0_ohm = (\S+)$} $text -> z0] || ![string is double -strict $z0] || !($z0 > 0)} {
        error "no line impedance in $path: \"$text\""
    }
    return [expr {double($z0)}]
}

proc oscmeas::column {waves name} {
    if {![dict exists $waves $name]} {
        error "waveform column $name missing"
    }
    return [dict get $waves $name]
}

# SAMPLING HELPERS

proc oscmeas::CheckWindow {time value t0 t1} {
    if {[llength $time] != [llength $value]} {
        error "time and value lists differ in length"
    }
    if {!($t0 < $t1) || $t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error "window $t0 .. $t1 s is empty or outside the run [lindex $time 0] .. [lindex $time end] s"
    }
}

# Index of the last sample at or before t.
proc oscmeas::Before {time t} {
    set index [lsearch -bisect -real -increasing $time $t]
    return [expr {max($index, 0)}]
}

proc oscmeas::At {time value t} {
    set index [Before $time $t]
    if {$index >= [llength $time] - 1} {
        return [lindex $value end]
    }
    set ta [lindex $time $index]
    set tb [lindex $time $index+1]
    set va [lindex $value $index]
    set vb [lindex $value $index+1]
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# Samples strictly inside (t0, t1) with both ends interpolated onto t0 and t1.
proc oscmeas::Segment {time value t0 t1} {
    set first [expr {[Before $time $t0] + 1}]
    set last [Before $time $t1]
    if {[lindex $time $last] == $t1} {
        incr last -1
    }
    set ts [list $t0 {*}[lrange $time $first $last] $t1]
    set vs [list [At $time $value $t0] {*}[lrange $value $first $last] [At $time $value $t1]]
    return [list $ts $vs]
}

proc oscmeas::WrapDegrees {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# MEANS AND PEAKS

proc oscmeas::mean {time value t0 t1} {
    CheckWindow $time $value $t0 $t1
    lassign [Segment $time $value $t0 $t1] ts vs
    set sum 0.0
    set tp [lindex $ts 0]
    set vp [lindex $vs 0]
    foreach t [lrange $ts 1 end] v [lrange $vs 1 end] {
        set sum [expr {$sum + 0.5 * ($t - $tp) * ($v + $vp)}]
        set tp $t
        set vp $v
    }
    return [expr {$sum / ($t1 - $t0)}]
}

proc oscmeas::smallest_mean {time waves t0 t1} {
    if {[llength $waves] == 0} {
        error "no waveform to average"
    }
    set means [lmap wave $waves {mean $time $wave $t0 $t1}]
    return [tcl::mathfunc::min {*}$means]
}

# Largest sample of any waveform from tStart to the end of the run.
proc oscmeas::peak {time waves tStart} {
    if {[llength $waves] == 0} {
        error "no waveform for a peak"
    }
    set end [lindex $time end]
    set first [expr {[Before $time $tStart] + 1}]
    set best -Inf
    foreach wave $waves {
        CheckWindow $time $wave $tStart $end
        set best [tcl::mathfunc::max $best [At $time $wave $tStart] {*}[lrange $wave $first end]]
    }
    return $best
}

# The emitter swings against the collector, so VCE is taken sample by
# sample and never at the collector's peak.
proc oscmeas::vce_peak {time pairs tStart} {
    set differences [lmap pair $pairs {
        lassign $pair collector emitter
        if {[llength $collector] != [llength $emitter]} {
            error "collector and emitter lists differ in length"
        }
        lmap c $collector e $emitter {expr {$c - $e}}
    }]
    return [peak $time $differences $tStart]
}

# TONES

# Rising crossings of level, linearly interpolated, inside [t0, t1].
proc oscmeas::crossings {time value level t0 t1} {
    CheckWindow $time $value $t0 $t1
    lassign [Segment $time $value $t0 $t1] ts vs
    set result {}
    set tp [lindex $ts 0]
    set vp [expr {[lindex $vs 0] - $level}]
    foreach t [lrange $ts 1 end] v [lrange $vs 1 end] {
        set v [expr {$v - $level}]
        if {$vp < 0.0 && $v >= 0.0} {
            lappend result [expr {$tp + ($t - $tp) * (-$vp) / ($v - $vp)}]
        }
        set tp $t
        set vp $v
    }
    return $result
}

# Peak phasor of the fundamental at freq over [ta, tb], referenced to a
# cosine at time zero, and the mean over the same span.
proc oscmeas::phasor {time value freq ta tb} {
    variable pi
    CheckWindow $time $value $ta $tb
    lassign [Segment $time $value $ta $tb] ts vs
    set omega [expr {2.0 * $pi * $freq}]
    set sum 0.0
    set real 0.0
    set imaginary 0.0
    set tp [lindex $ts 0]
    set vp [lindex $vs 0]
    set cp [expr {$vp * cos($omega * $tp)}]
    set sp [expr {$vp * sin($omega * $tp)}]
    foreach t [lrange $ts 1 end] v [lrange $vs 1 end] {
        set c [expr {$v * cos($omega * $t)}]
        set s [expr {$v * sin($omega * $t)}]
        set step [expr {0.5 * ($t - $tp)}]
        set sum [expr {$sum + $step * ($v + $vp)}]
        set real [expr {$real + $step * ($c + $cp)}]
        set imaginary [expr {$imaginary - $step * ($s + $sp)}]
        set tp $t
        set vp $v
        set cp $c
        set sp $s
    }
    set span [expr {$tb - $ta}]
    return [list [expr {2.0 * $real / $span}] [expr {2.0 * $imaginary / $span}] [expr {$sum / $span}]]
}

# Fundamental over the largest whole number of cycles in [t0, t1]. The phase
# is in degrees, of a cosine at time zero.
proc oscmeas::tone {time value t0 t1} {
    variable pi
    set level [mean $time $value $t0 $t1]
    set edges [crossings $time $value $level $t0 $t1]
    set cycles [expr {[llength $edges] - 1}]
    if {$cycles < 1} {
        error "no whole cycle between [format %.6g $t0] s and [format %.6g $t1] s"
    }
    set ta [lindex $edges 0]
    set tb [lindex $edges end]
    set freq [expr {$cycles / ($tb - $ta)}]
    lassign [phasor $time $value $freq $ta $tb] real imaginary average
    return [dict create freq $freq \
        amplitude [expr {hypot($real, $imaginary)}] \
        phase [WrapDegrees [expr {atan2($imaginary, $real) * 180.0 / $pi}]] \
        mean $average cycles $cycles start $ta end $tb]
}

# Phase of b relative to a in degrees, both at freq over [ta, tb].
proc oscmeas::RelativePhase {time va vb freq ta tb} {
    variable pi
    lassign [phasor $time $va $freq $ta $tb] ar ai
    lassign [phasor $time $vb $freq $ta $tb] br bi
    set angle [expr {atan2($bi * $ar - $br * $ai, $br * $ar + $bi * $ai) * 180.0 / $pi}]
    return [WrapDegrees $angle]
}

# PAIR

proc oscmeas::pair {time va vb t0 t1 {cycles 20}} {
    variable minSwing
    variable maxFreqDeviation
    set a [tone $time $va $t0 $t1]
    set b [tone $time $vb $t0 $t1]

    # no value for a quenched or unlocked pair
    foreach element {A B} result [list $a $b] {
        set swing [dict get $result amplitude]
        if {$swing < $minSwing} {
            error "element $element swing [format %.4g $swing] V is below $minSwing V, no phase is read"
        }
    }
    set fa [dict get $a freq]
    set fb [dict get $b freq]
    set deviation [expr {abs($fb - $fa) / $fa}]
    if {$deviation > $maxFreqDeviation} {
        error "elements A and B differ in frequency by [format %.3g [expr {100.0 * $deviation}]] %,\
            more than [expr {100.0 * $maxFreqDeviation}] %, so they are not locked and no phase is read"
    }
    set phase [RelativePhase $time $va $vb $fa [dict get $a start] [dict get $a end]]

    # Sub-windows are cut back from the last crossing so the final cycles
    # are always counted and the remainder falls at the start.
    set edges [crossings $time $va [dict get $a mean] $t0 $t1]
    set last [expr {[llength $edges] - 1}]
    if {$cycles < 1 || $last < $cycles} {
        error "window holds $last cycles of element A, fewer than one sub-window of $cycles"
    }
    set largest 0.0
    for {set end $last} {$end - $cycles >= 0} {incr end -$cycles} {
        set ta [lindex $edges $end-$cycles]
        set tb [lindex $edges $end]
        set angle [RelativePhase $time $va $vb [expr {$cycles / ($tb - $ta)}] $ta $tb]
        set largest [expr {max($largest, abs($angle))}]
    }

    return [dict create f0_ghz [expr {$fa * 1e-9}] \
        swing_a [dict get $a amplitude] swing_b [dict get $b amplitude] \
        swing [expr {min([dict get $a amplitude], [dict get $b amplitude])}] \
        phase_deg $phase phase_max_deg $largest]
}

# START-UP

# First rising crossing of half the maximum.
proc oscmeas::enable_time {time value} {
    set top [tcl::mathfunc::max {*}$value]
    if {$top <= 0.0} {
        error "enable waveform never rises above 0 V"
    }
    set edges [crossings $time $value [expr {0.5 * $top}] [lindex $time 0] [lindex $time end]]
    if {[llength $edges] == 0} {
        error "enable waveform has no rising edge"
    }
    return [lindex $edges 0]
}

# Time in ns from tEnable after which the fundamental over every single
# cycle stays within settleBand of swing.
proc oscmeas::startup {time value tEnable swing} {
    variable settleBand
    set tEnd [lindex $time end]
    set level [mean $time $value $tEnable $tEnd]
    set edges [crossings $time $value $level $tEnable $tEnd]
    if {[llength $edges] < 2} {
        error "no whole cycle after enable"
    }
    set low [expr {$swing * 10.0 ** (-$settleBand / 20.0)}]
    set high [expr {$swing * 10.0 ** ($settleBand / 20.0)}]

    set settled [lindex $edges 0]
    foreach ta [lrange $edges 0 end-1] tb [lrange $edges 1 end] {
        lassign [phasor $time $value [expr {1.0 / ($tb - $ta)}] $ta $tb] real imaginary
        set amplitude [expr {hypot($real, $imaginary)}]
        if {$amplitude < $low || $amplitude > $high} {
            set settled $tb
        }
    }
    if {$settled == [lindex $edges end]} {
        error "envelope is not within $settleBand dB of [format %.4g $swing] V at the end of the run"
    }
    return [expr {($settled - $tEnable) * 1e9}]
}

# Relative change of the fundamental from the first to the second half of [t0, t1].
proc oscmeas::swing_change {time value t0 t1} {
    set middle [expr {0.5 * ($t0 + $t1)}]
    set first [dict get [tone $time $value $t0 $middle] amplitude]
    set second [dict get [tone $time $value $middle $t1] amplitude]
    if {!($first > 0.0)} {
        error "no swing in the first half of the window"
    }
    return [expr {$second / $first - 1.0}]
}

# Elements are {value swing} pairs; the slowest start-up is returned.
proc oscmeas::startup_worst {time tEnable elements} {
    if {[llength $elements] == 0} {
        error "no element for start-up"
    }
    set times [lmap element $elements {
        lassign $element value swing
        startup $time $value $tEnable $swing
    }]
    return [tcl::mathfunc::max {*}$times]
}

# PORT POWER

# Fundamental power in W over the last whole cycles of freq in [t0, t1].
proc oscmeas::power {time voltage current freq t0 t1} {
    set cycles [expr {int(floor(($t1 - $t0) * $freq + 1e-9))}]
    if {$cycles < 1} {
        error "no whole cycle of [format %.6g $freq] Hz between $t0 s and $t1 s"
    }
    set ta [expr {max($t0, $t1 - $cycles / $freq)}]
    lassign [phasor $time $voltage $freq $ta $t1] vr vi
    lassign [phasor $time $current $freq $ta $t1] ir ii
    return [expr {0.5 * ($vr * $ir + $vi * $ii)}]
}

# Window [end - width, end] of the run, width in ns.
proc oscmeas::final_window {time width} {
    set t1 [lindex $time end]
    set t0 [expr {$t1 - $width * 1e-9}]
    if {!($width > 0) || $t0 < [lindex $time 0]} {
        error "final window of $width ns does not fit in the run"
    }
    return [list $t0 $t1]
}

# DRIVER ARGUMENTS

# Returns {path window-ns cycles}; the window is the end of the run.
proc oscmeas::arguments {program argv} {
    set usage "usage: $program FILE ?--window-ns W? ?--cycles N?"
    set path {}
    set window 1.0
    set cycles 20
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        switch -- $word {
            --window-ns {
                set argv [lassign $argv window]
                if {![string is double -strict $window] || !($window > 0)} {
                    error "--window-ns needs a positive number of ns\n$usage"
                }
            }
            --cycles {
                set argv [lassign $argv cycles]
                if {![string is integer -strict $cycles] || $cycles < 1} {
                    error "--cycles needs a positive whole number\n$usage"
                }
            }
            default {
                if {$path ne "" || [string match -* $word]} {
                    error "unexpected argument $word\n$usage"
                }
                set path $word
            }
        }
    }
    if {$path eq ""} {
        error "no waveform file\n$usage"
    }
    return [list $path $window $cycles]
}
