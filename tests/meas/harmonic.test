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

# Power of a peak amplitude into the 50 ohm port, in dBm.
proc dbm {amplitude} {
    expr {10.0 * log10($amplitude ** 2 / (2.0 * 50.0) / 1e-3)}
}

# PORT RUNS

# 0.5 ns at 80 points a cycle, the step of the harmonic testbench. The port
# carries some fundamental besides its second harmonic.
set f0 125e9
set grid [synthetic::grid $f0 62.5 80 13]

proc runPort {fundamental second args} {
    global f0 grid
    set path [synthetic::write generated_harmonic.txt [dict create time $grid \
        vda [synthetic::tone $grid 0.0 0.6 $f0 10.0] \
        vport [synthetic::tone $grid 0.0 $fundamental $f0 20.0 $second 37.0]]]
    set result [synthetic::run harmonic.tcl $path {*}$args]
    file delete $path
    return $result
}

# SECOND-HARMONIC POWER

test harmonic-1.1 {known second harmonic} -body {
    lassign [runPort 0.1 0.02 --window-ns 0.4] code out err
    set result [figures $out]
    list $code $err [dict keys $result] \
        [near [dict get $result p2_dbm] [dbm 0.02] 0.01] \
        [near [dict get $result f2_ghz] 250.0 0.01]
} -result {0 {} {p2_dbm f2_ghz} 1 1}

test harmonic-1.2 {twice the amplitude reads 6 dB more} -body {
    lassign [runPort 0.1 0.04 --window-ns 0.4] code out err
    list $code $err [near [dict get [figures $out] p2_dbm] [dbm 0.04] 0.01]
} -result {0 {} 1}

test harmonic-1.3 {more fundamental at the port changes nothing} -body {
    lassign [runPort 0.3 0.02 --window-ns 0.4] code out err
    list $code $err [near [dict get [figures $out] p2_dbm] [dbm 0.02] 0.01]
} -result {0 {} 1}

# NO FIGURE

test harmonic-2.1 {port with fundamental and no second harmonic} -body {
    runPort 0.1 0.0 --window-ns 0.4
} -match glob -result {1 {} {harmonic.tcl: second harmonic at * dBm is below the -80.0 dBm floor}}

test harmonic-2.2 {silent port} -body {
    runPort 0.0 0.0 --window-ns 0.4
} -result {1 {} {harmonic.tcl: no second-harmonic power at the port}}

test harmonic-2.3 {default window longer than the run} -body {
    runPort 0.1 0.02
} -result {1 {} {harmonic.tcl: final window of 1.0 ns does not fit in the run}}

test harmonic-2.4 {missing file} -body {
    synthetic::run harmonic.tcl [file join $synthetic::cases no_such_file.txt]
} -match glob -result {1 {} {harmonic.tcl: waveform file *no_such_file.txt: not found}}

test harmonic-2.5 {garbled field} -setup {
    set path [synthetic::write generated_harmonic_garbled.txt [dict create time $grid \
        vda [synthetic::tone $grid 0.0 0.6 $f0 10.0] \
        vport [synthetic::tone $grid 0.0 0.1 $f0 20.0 0.02 37.0]]]
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    lset lines 3000 [regsub {e-0} [lindex $lines 3000] {e-O}]
    set chan [open $path w]
    puts -nonewline $chan [join $lines \n]
    close $chan
} -body {
    synthetic::run harmonic.tcl $path --window-ns 0.4
} -cleanup {
    file delete $path
} -match glob -result {1 {} {harmonic.tcl: waveform file *generated_harmonic_garbled.txt line 3001: field "*e-O*" is not a finite number}}

test harmonic-2.6 {missing port column} -setup {
    set path [synthetic::write generated_harmonic_no_port.txt [dict create time $grid \
        vda [synthetic::tone $grid 0.0 0.6 $f0 10.0] vport_n [synthetic::tone $grid 0.0 0.1 $f0 20.0 0.02 37.0]]]
} -body {
    synthetic::run harmonic.tcl $path --window-ns 0.4
} -cleanup {
    file delete $path
} -result {1 {} {harmonic.tcl: waveform column vport missing}}

cleanupTests
