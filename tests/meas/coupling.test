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

# KNOWN ANSWERS

set f0 125e9
set z0 30.0
set rtank 300.0
set collectorSwing 0.35
set slope 5e-14                 ;# S s, dIm(Ydiff)/domega
set offsetPlus 0.009
set offsetMinus -0.0085
set phasePlus 0.02
set phaseMinus -0.02
set lineOffsetPlus 0.0095
set lineOffsetMinus -0.0098
set linePhasePlus -0.018
set linePhaseMinus 0.019

set q [expr {2.0 * $synthetic::pi * $f0 * $slope * $rtank}]

proc predicted {offset} {
    global q z0 rtank
    set strength [expr {$q * $z0 ** 2 * tan($synthetic::pi / 8.0) ** 2 / $rtank ** 2}]
    expr {2.0 * atan($offset * $strength) * 180.0 / $synthetic::pi}
}

set predicted [expr {([predicted $offsetPlus] - [predicted $offsetMinus]) / 2.0}]
set measured [expr {($phasePlus - $phaseMinus) / 2.0}]
set linePredicted [expr {([predicted $lineOffsetPlus] - [predicted $lineOffsetMinus]) / 2.0}]
set lineMeasured [expr {($linePhasePlus - $linePhaseMinus) / 2.0}]

# SYNTHETIC FOLDER

# Open runs are 1.6 ns, locked runs 0.6 ns at the testbench step of 80 points a
# cycle, and the half-step copy has 160.
set openGrid [synthetic::grid $f0 200 40 21]
set lockedGrid [synthetic::grid $f0 75 80 23]
set halfGrid [synthetic::grid $f0 75 160 29]

# One element alone: its differential voltage at its own free-running frequency, f0 (1 + shift).
proc aloneRun {folder name column shift} {
    global f0 openGrid
    synthetic::write [file join $folder $name] [dict create time $openGrid \
        $column [synthetic::tone $openGrid 0.0 0.7 [expr {$f0 * (1.0 + $shift)}] 40.0]]
}

# The collector current flows into the HBT. Its fundamental has an in-phase part
# that delivers 0.35^2 / (2 * 300) W to the tank and a quadrature part that
# delivers none.
proc lockedRun {folder name phase} {
    global f0 lockedGrid rtank collectorSwing
    set inPhase [synthetic::tone $lockedGrid 5e-3 [expr {-$collectorSwing / $rtank}] $f0 30.0 1e-3 75.0]
    set quadrature [synthetic::tone $lockedGrid 0.0 0.5e-3 $f0 120.0]
    synthetic::write [file join $folder $name] [dict create time $lockedGrid \
        vda [synthetic::tone $lockedGrid 0.0 0.7 $f0 0.0] \
        vdb [synthetic::tone $lockedGrid 0.0 0.65 $f0 $phase] \
        vca [synthetic::tone $lockedGrid 1.3 $collectorSwing $f0 30.0 0.02 60.0] \
        ica [lmap a $inPhase b $quadrature {expr {$a + $b}}]]
}

proc halfRun {folder name phase} {
    global f0 halfGrid
    synthetic::write [file join $folder $name] [dict create time $halfGrid \
        vda [synthetic::tone $halfGrid 0.0 0.7 $f0 0.0] \
        vdb [synthetic::tone $halfGrid 0.0 0.65 $f0 $phase]]
}

# Three AC points in the layout of wrdata for a complex vector.
proc admittanceText {} {
    global f0 slope
    set text " [format %-19s frequency] [format %-19s ydiff] [format %-19s ydiff]\n"
    foreach freq [list [expr {$f0 - 1e9}] $f0 [expr {$f0 + 1e9}]] {
        set real [expr {-1.87e-3 + 1.2e-13 * ($freq - $f0)}]
        set imaginary [expr {5.1e-4 + 2.0 * $synthetic::pi * $slope * ($freq - $f0)}]
        append text [format " % .12e  % .12e  % .12e \n" $freq $real $imaginary]
    }
    return $text
}

proc writeText {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# A positive detune loads A, which runs 0.9 % under B, and B sits 0.2 % over the unloaded A
# of the negative runs, so reading the plus offset against the wrong A run gives 0.2 %.
proc buildFolder {folder} {
    global offsetPlus offsetMinus phasePlus phaseMinus
    global lineOffsetPlus lineOffsetMinus linePhasePlus linePhaseMinus
    file mkdir [file join $synthetic::cases $folder]
    aloneRun $folder alone_a_plus.dat vda [expr {1.002 / (1.0 + $offsetPlus) - 1.0}]
    aloneRun $folder alone_b_plus.dat vdb 0.002
    aloneRun $folder alone_a_minus.dat vda 0.0
    aloneRun $folder alone_b_minus.dat vdb $offsetMinus
    aloneRun $folder line_alone_b_plus.dat vdb $lineOffsetPlus
    aloneRun $folder line_alone_b_minus.dat vdb $lineOffsetMinus
    lockedRun $folder locked_plus.dat $phasePlus
    lockedRun $folder locked_minus.dat $phaseMinus
    lockedRun $folder locked_zero.dat 0.0
    lockedRun $folder line_locked_plus.dat $linePhasePlus
    lockedRun $folder line_locked_minus.dat $linePhaseMinus
    halfRun $folder locked_half.dat $phasePlus
    writeText [file join $synthetic::cases $folder admittance.dat] [admittanceText]
    writeText [file join $synthetic::cases $folder network.txt] "z0_ohm = 30\n"
    return [file join $synthetic::cases $folder]
}

# A copy of the nominal folder in which files can be replaced.
proc variant {name} {
    global nominal
    set folder [file join $synthetic::cases $name]
    file delete -force $folder
    file copy $nominal $folder
    return $folder
}

set nominal [buildFolder generated_coupling]

set cornerKeys [list z0_ohm offset_plus_pct offset_minus_pct offset_ratio rtank_ohm q_loaded \
    z0_rtank_sq floor_deg]
set keys [list {*}$cornerKeys phase_plus_deg phase_minus_deg phase_measured_deg phase_predicted_deg \
    step_error_deg line_offset_plus_pct line_offset_minus_pct line_phase_measured_deg \
    line_phase_predicted_deg]

# FIGURES OF A KNOWN FOLDER

test coupling-1.1 {every figure of the nominal folder} -body {
    lassign [synthetic::run coupling.tcl $nominal --window-ns 0.5] code out err
    set result [figures $out]
    list $code $err [expr {[dict keys $result] eq [list {*}$keys closed_form_ratio line_scaled_ratio]}] \
        [near [dict get $result z0_ohm] 30.0 0.0] \
        [near [dict get $result offset_plus_pct] 0.9 1e-3] \
        [near [dict get $result offset_minus_pct] -0.85 1e-3] \
        [near [dict get $result offset_ratio] 0.875 1e-4] \
        [near [dict get $result rtank_ohm] $rtank 0.1] \
        [near [dict get $result z0_rtank_sq] 0.01 1e-5] \
        [near [dict get $result q_loaded] $q 0.005] \
        [near [dict get $result phase_plus_deg] $phasePlus 1e-5] \
        [near [dict get $result phase_minus_deg] $phaseMinus 1e-5] \
        [near [dict get $result phase_measured_deg] $measured 1e-5] \
        [near [dict get $result phase_predicted_deg] $predicted 1e-5] \
        [expr {[dict get $result floor_deg] < 1e-4}] \
        [expr {[dict get $result step_error_deg] < 1e-4}] \
        [near [dict get $result closed_form_ratio] [expr {$measured / $predicted}] 1e-3] \
        [near [dict get $result line_offset_plus_pct] 0.95 1e-3] \
        [near [dict get $result line_offset_minus_pct] -0.98 1e-3] \
        [near [dict get $result line_phase_measured_deg] $lineMeasured 1e-5] \
        [near [dict get $result line_phase_predicted_deg] $linePredicted 1e-5] \
        [near [dict get $result line_scaled_ratio] [expr {$lineMeasured / $linePredicted}] 1e-3]
} -result {0 {} 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# The line-scaled runs lock with the faster element lagging, so their ratio is negative.
test coupling-1.2 {the known ratios differ in sign} -body {
    list [expr {$measured / $predicted > 0.5}] [expr {$lineMeasured / $linePredicted < -0.5}]
} -result {1 1}

# NO CLOSED-FORM RATIO

# The other figures are printed and the run exits 0, so only the ratio's row fails.
test coupling-2.1 {zero-detune floor of 0.0015 deg} -setup {
    set folder [variant generated_coupling_floor]
    lockedRun $folder locked_zero.dat 0.0015
} -body {
    lassign [synthetic::run coupling.tcl $folder --window-ns 0.5] code out err
    set result [figures $out]
    list $code $err [expr {[dict keys $result] eq $keys}] \
        [near [dict get $result floor_deg] 0.0015 1e-5] \
        [near [dict get $result phase_measured_deg] $measured 1e-5] \
        [near [dict get $result rtank_ohm] $rtank 0.1]
} -cleanup {
    file delete -force $folder
} -result {0 {coupling.tcl: no closed-form ratio: zero-detune floor 0.0015 deg is above 0.001 deg} 1 1 1 1}

test coupling-2.2 {half-step run 0.002 deg away} -setup {
    set folder [variant generated_coupling_step]
    halfRun $folder locked_half.dat [expr {$phasePlus + 0.002}]
} -body {
    lassign [synthetic::run coupling.tcl $folder --window-ns 0.5] code out err
    set result [figures $out]
    list $code $err [expr {[dict keys $result] eq $keys}] \
        [near [dict get $result step_error_deg] 0.002 1e-5] \
        [near [dict get $result phase_predicted_deg] $predicted 1e-5]
} -cleanup {
    file delete -force $folder
} -result {0 {coupling.tcl: no closed-form ratio: half-step run moves the phase by 0.002 deg} 1 1 1}

# Z0 of 10 ohm cuts the prediction to about 0.00225 deg, so a floor of 0.0005 deg
# passes the resolution but not a tenth of the prediction.
test coupling-2.3 {floor above a tenth of the prediction} -setup {
    set folder [variant generated_coupling_tenth]
    lockedRun $folder locked_zero.dat 0.0005
    writeText [file join $folder network.txt] "z0_ohm = 10\n"
} -body {
    lassign [synthetic::run coupling.tcl $folder --window-ns 0.5] code out err
    set result [figures $out]
    list $code $err [expr {[dict keys $result] eq $keys}] \
        [near [dict get $result z0_rtank_sq] [expr {(10.0 / $rtank) ** 2}] 1e-6]
} -cleanup {
    file delete -force $folder
} -result {0 {coupling.tcl: no closed-form ratio: zero-detune floor 0.0005 deg is above a tenth of the prediction} 1 1}

# NO FIGURES

test coupling-3.1 {missing half-step run} -setup {
    set folder [variant generated_coupling_missing]
    file delete [file join $folder locked_half.dat]
} -body {
    synthetic::run coupling.tcl $folder --window-ns 0.5
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {coupling.tcl: waveform file *generated_coupling_missing/locked_half.dat: not found}}

test coupling-3.2 {missing admittance file} -setup {
    set folder [variant generated_coupling_missing]
    file delete [file join $folder admittance.dat]
} -body {
    synthetic::run coupling.tcl $folder --window-ns 0.5
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {coupling.tcl: no admittance file *admittance.dat}}

test coupling-3.3 {garbled susceptance in the admittance file} -setup {
    set folder [variant generated_coupling_garbled]
    writeText [file join $folder admittance.dat] [string map {5.100000000000e-04 5.1000000000O0e-04} [admittanceText]]
} -body {
    synthetic::run coupling.tcl $folder --window-ns 0.5
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {coupling.tcl: bad number in *admittance.dat: *5.1000000000O0e-04*}}

test coupling-3.4 {garbled real part in the admittance file} -setup {
    set folder [variant generated_coupling_garbled]
    writeText [file join $folder admittance.dat] [string map {-1.870000000000e-03 -1.87000000O000e-03} [admittanceText]]
} -body {
    synthetic::run coupling.tcl $folder --window-ns 0.5
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {coupling.tcl: bad number in *admittance.dat: *1.87000000O000e-03*}}

test coupling-3.5 {admittance file without its header line} -setup {
    set folder [variant generated_coupling_garbled]
    writeText [file join $folder admittance.dat] [join [lrange [split [admittanceText] \n] 1 end] \n]
} -body {
    synthetic::run coupling.tcl $folder --window-ns 0.5
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {coupling.tcl: no frequency header in *admittance.dat}}

test coupling-3.6 {collector current out of the HBT} -setup {
    set folder [variant generated_coupling_current]
    set waves [oscmeas::read [file join $folder locked_zero.dat]]
    dict set waves ica [lmap current [dict get $waves ica] {expr {-$current}}]
    synthetic::write [file join $folder locked_zero.dat] $waves
} -body {
    synthetic::run coupling.tcl $folder --window-ns 0.5
} -cleanup {
    file delete -force $folder
} -result {1 {} {coupling.tcl: the HBT delivers no fundamental power at the collector}}

test coupling-3.7 {truncated run of one element alone} -setup {
    set folder [variant generated_coupling_truncated]
    set path [file join $folder alone_b_minus.dat]
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    writeText $path [join [lreplace $lines end end [string range [lindex $lines end] 0 16]] \n]
} -body {
    lassign [synthetic::run coupling.tcl $folder --window-ns 0.5] code out err
    list $code $out [string match "coupling.tcl: waveform file $path line [llength $lines]: 1 fields, header has 2" $err]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test coupling-3.8 {missing run of the loaded element A alone} -setup {
    set folder [variant generated_coupling_missing]
    file delete [file join $folder alone_a_plus.dat]
} -body {
    synthetic::run coupling.tcl $folder --window-ns 0.5
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {coupling.tcl: waveform file *alone_a_plus.dat: not found}}

test coupling-3.9 {no folder} -body {
    synthetic::run coupling.tcl --window-ns 0.5
} -result {1 {} {coupling.tcl: usage: coupling.tcl FOLDER ?--window-ns W?}}

test coupling-3.10 {missing line impedance file} -setup {
    set folder [variant generated_coupling_network]
    file delete [file join $folder network.txt]
} -body {
    synthetic::run coupling.tcl $folder --window-ns 0.5
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {coupling.tcl: no line impedance file *generated_coupling_network/network.txt}}

test coupling-3.11 {garbled line impedance} -setup {
    set folder [variant generated_coupling_network]
    writeText [file join $folder network.txt] "z0_ohm = 30 ohm\n"
} -body {
    synthetic::run coupling.tcl $folder --window-ns 0.5
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {coupling.tcl: no line impedance in *network.txt: "z0_ohm = 30 ohm"}}

test coupling-3.12 {missing line-scaled run at typical} -setup {
    set folder [variant generated_coupling_line]
    file delete [file join $folder line_locked_minus.dat]
} -body {
    synthetic::run coupling.tcl $folder --window-ns 0.5
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {coupling.tcl: waveform file *line_locked_minus.dat: not found}}

# OTHER CORNERS

# Away from typical the testbench writes no comparison runs, and the corner figures stand alone.
test coupling-4.1 {corner figures without the comparison runs} -setup {
    set folder [variant generated_coupling_corner]
    foreach name {locked_plus.dat locked_minus.dat locked_half.dat line_alone_b_plus.dat
            line_alone_b_minus.dat line_locked_plus.dat line_locked_minus.dat} {
        file delete [file join $folder $name]
    }
} -body {
    lassign [synthetic::run coupling.tcl $folder --window-ns 0.5] code out err
    set result [figures $out]
    list $code $err [expr {[dict keys $result] eq $cornerKeys}] \
        [near [dict get $result offset_ratio] 0.875 1e-4] \
        [near [dict get $result rtank_ohm] $rtank 0.1]
} -cleanup {
    file delete -force $folder
} -result {0 {} 1 1 1}

test coupling-4.2 {typical run without the comparison runs} -setup {
    set folder [variant generated_coupling_typical]
    file delete [file join $folder locked_plus.dat]
    set ::env(SIGNOFF_VDD) 1.5
    set ::env(SIGNOFF_TEMP) 27
} -body {
    synthetic::run coupling.tcl $folder --window-ns 0.5
} -cleanup {
    unset ::env(SIGNOFF_VDD) ::env(SIGNOFF_TEMP)
    file delete -force $folder
} -match glob -result {1 {} {coupling.tcl: waveform file *locked_plus.dat: not found}}

test coupling-4.3 {slow corner voltage is not typical} -setup {
    set folder [variant generated_coupling_slow]
    foreach name {locked_plus.dat locked_minus.dat locked_half.dat} {
        file delete [file join $folder $name]
    }
    set ::env(SIGNOFF_VDD) 1.4
    set ::env(SIGNOFF_TEMP) 27
} -body {
    lassign [synthetic::run coupling.tcl $folder --window-ns 0.5] code out err
    list $code $err [expr {[dict keys [figures $out]] eq $cornerKeys}]
} -cleanup {
    unset ::env(SIGNOFF_VDD) ::env(SIGNOFF_TEMP)
    file delete -force $folder
} -result {0 {} 1}

file delete -force $nominal

cleanupTests
