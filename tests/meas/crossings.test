source [file join [file dirname [info script]] synthetic.tcl]

# Writes values.csv files under a fresh folder, one a run folder, and returns the folder.
proc runFolders {runs} {
    set root [file join [tcltest::temporaryDirectory] crossings_[pid]]
    file delete -force $root
    dict for {name lines} $runs {
        file mkdir [file join $root $name spec]
        set chan [open [file join $root $name spec values.csv] w]
        puts $chan "row,where,value,unit,netlist"
        foreach line $lines {
            puts $chan $line
        }
        close $chan
    }
    return $root
}

proc tableLine {text corner temp vdd} {
    foreach line [split $text \n] {
        if {[string match "| $corner | $temp | $vdd |*" $line]} {
            return [lmap cell [lrange [split $line |] 4 end-1] {string trim $cell}]
        }
    }
    return "no line for $corner $temp $vdd"
}

test crossings-1.1 {smallest swing and largest peak VCE of a point, budgets marked} -body {
    set root [runFolders {
        fast_pair {
            "swing,fast detune=0.005 temp=-20.0 vdd=1.6,0.81,V,schematic"
            "swing,fast detune=-0.005 temp=-20.0 vdd=1.6,0.62,V,schematic"
            "vce_peak,fast detune=0.005 temp=-20.0 vdd=1.6,1.52,V,schematic"
            "vce_peak,fast detune=-0.005 temp=-20.0 vdd=1.6,1.57,V,schematic"
            "vce_peak,fast detune=0.005 temp=-20.0 vdd=1.4,1.57,V,schematic"
            "swing,fast detune=0.005 temp=-20.0 vdd=1.4,0.54,V,schematic"
        }
        fast_bias {
            "pd_current,fast temp=-20.0 vdd=1.6,4.1,uA,schematic"
            "pd_current,fast temp=-20.0 vdd=1.6,3.2,uA,schematic"
        }
    }]
    lassign [synthetic::run crossings.tcl $root] code out err
    file delete -force $root
    set high [tableLine $out fast -20.0 1.6]
    set low [tableLine $out fast -20.0 1.4]
    list $code $err [lindex $high 0] [lindex $high 1] [lindex $high end] \
        [lindex $low 0] [lindex $low 1] [lindex [split [string trim $out] \n] end]
} -result {0 {} 0.62 {1.57 (budget)} 4.1 {0.54 (budget)} 1.57 {2 points, 2 budget misses}}

test crossings-1.2 {garbled value fails} -body {
    set root [runFolders {run {"swing,fast temp=85.0 vdd=1.4,nan?,V,schematic"}}]
    set result [synthetic::run crossings.tcl $root]
    file delete -force $root
    set result
} -match glob -result {1 {} {crossings.tcl: *values.csv: unparsed line "swing,fast temp=85.0 vdd=1.4,nan?,V,schematic"}}

test crossings-1.3 {point without its supply fails} -body {
    set root [runFolders {run {"swing,fast temp=85.0,0.6,V,schematic"}}]
    set result [synthetic::run crossings.tcl $root]
    file delete -force $root
    set result
} -match glob -result {1 {} {crossings.tcl: *values.csv: point "fast temp=85.0" names no temp or vdd}}

test crossings-1.4 {no run folder} -body {
    synthetic::run crossings.tcl [file join [tcltest::temporaryDirectory] no_such_folder]
} -match glob -result {1 {} {crossings.tcl: no values.csv under *no_such_folder}}

cleanupTests
