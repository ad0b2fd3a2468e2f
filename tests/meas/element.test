source [file join [file dirname [info script]] synthetic.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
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

# KNOWN ANSWERS

# A conductance step of +-50 uS moves the swing by +-0.02 V and the frequency by +-0.04 GHz,
# and a capacitance step of +-0.1 fF moves only the frequency, by +-0.25 GHz. So dG/dA is
# 2.5 mS/V, dB/dw is 50 fF, dB/dA is -2*pi*2e9*50e-15 S/V and dG/dw is zero.
# A positive detune loads A, so the +1 % run holds A at f0/1.01 and 2 % above the nominal 0.7 V,
# and the -1 % run holds B at 0.99 f0 and 2 % above 0.7 V. B runs 1 % above A and 2 % below it in
# swing at +1 %, and 1 % below A and 2 % above it at -1 %.
# The nominal folder's join is the ideal one: A's and B's stubs of Z0 tan(pi/8) in series on
# each side, 4 Z0 tan(pi/8) between the differential ports. In the lossy folder B also gets
# 20 uS more conductance than A from the join at +1 % (less at -1 %), which moves B back by
# 4 Z0 tan(pi/8) times 20 uS in rad whatever the element.
set f0 125e9
set swing 0.7
set stub [expr {60.0 * tan($synthetic::pi / 8.0)}]
set gA 2.5e-3
set bW 50e-15
set bA [expr {-2.0 * $synthetic::pi * 2e9 * $bW}]
set denominator [expr {1.0 - $stub * $swing * $bA}]
set offset [expr {2.0 * $synthetic::pi * 0.01 * $f0}]
set tank [expr {$stub ** 2 * $swing * $gA * $bW * $offset / $denominator * 180.0 / $synthetic::pi}]
set mismatch [expr {-$stub * $gA * $swing * 0.02 / $denominator * 180.0 / $synthetic::pi}]
set lossy [expr {-2.0 * $stub * 20e-6 * 180.0 / $synthetic::pi}]

# start, end, swing, frequency, conductance and capacitance of each step
set steps {
    {0.0 2.0e-9 0.7 125.0e9 0 0}
    {2.0e-9 2.6e-9 0.72 125.04e9 50e-6 0}
    {2.6e-9 3.2e-9 0.68 124.96e9 -50e-6 0}
    {3.2e-9 3.8e-9 0.7 125.25e9 0 0.1e-15}
    {3.8e-9 4.4e-9 0.7 124.75e9 0 -0.1e-15}
    {4.4e-9 5.0e-9 0.7 125.0e9 0 0}
}

set stepGrid [synthetic::grid $f0 625 40 31]
set freeGrid [synthetic::grid $f0 250 40 37]

# Each step is a tone of its own, so the phase jumps at the step edges, inside the settling time.
proc stepWaves {} {
    global stepGrid steps
    set columns [dict create time $stepGrid vd {} vhold {} vce_p {} vce_n {} conductance {} capacitance {}]
    foreach t $stepGrid {
        foreach step $steps {
            lassign $step start end amplitude freq conductance capacitance
            if {$t < $end || $end == 5.0e-9} break
        }
        set phase [expr {2.0 * $synthetic::pi * $freq * $t}]
        dict lappend columns vd [expr {$amplitude * cos($phase)}]
        dict lappend columns vhold [expr {1e-4 * cos($phase)}]
        dict lappend columns vce_p [expr {0.9 + 0.5 * $amplitude * cos($phase)}]
        dict lappend columns vce_n [expr {0.9 - 0.5 * $amplitude * cos($phase)}]
        dict lappend columns conductance $conductance
        dict lappend columns capacitance $capacitance
    }
    return $columns
}

proc freeWaves {amplitude freq {held 1e-4}} {
    global freeGrid
    dict create time $freeGrid vd [synthetic::tone $freeGrid 0.0 $amplitude $freq 10.0] \
        vhold [synthetic::tone $freeGrid 0.0 $held $freq 0.0]
}

# Port impedances of an uncoupled network, and of the same network with the join added:
# y between the ports and a conductance of -extra on A's port and +extra on B's.
proc joinFiles {name side extra} {
    global stub
    set y [expr {0.5 / $stub}]
    set open {2e-3 1e-3}
    lassign $open gr gi
    foreach taps {closed open} {
        if {$taps eq "open"} {
            set y11 $open
            set y22 $open
            set y12 {0.0 0.0}
        } else {
            set y11 [list [expr {$gr - $extra}] [expr {$gi - $y}]]
            set y22 [list [expr {$gr + $extra}] [expr {$gi - $y}]]
            set y12 [list 0.0 $y]
        }
        lassign $y11 ar ai
        lassign $y22 dr di
        lassign $y12 br bi
        set detr [expr {$ar * $dr - $ai * $di - ($br * $br - $bi * $bi)}]
        set deti [expr {$ar * $di + $ai * $dr - 2.0 * $br * $bi}]
        set norm [expr {$detr ** 2 + $deti ** 2}]
        set inverse [lmap {re im} [list $dr $di [expr {-$br}] [expr {-$bi}] $ar $ai] {
            list [expr {($re * $detr + $im * $deti) / $norm}] [expr {($im * $detr - $re * $deti) / $norm}]
        }]
        lassign $inverse zaa zab zbb
        foreach port {a b} column [list [concat $zaa $zab] [concat $zab $zbb]] {
            set text " [format %-19s frequency] [format %-19s za] [format %-19s za] [format %-19s zb] [format %-19s zb]\n"
            for {set freq 122e9} {$freq <= 128.1e9} {set freq [expr {$freq + 1e9}]} {
                append text [format " % .12e" $freq]
                foreach value $column {
                    append text [format "  % .12e" $value]
                }
                append text " \n"
            }
            set chan [open [file join $synthetic::cases $name join_${side}_${taps}_${port}.dat] w]
            puts -nonewline $chan $text
            close $chan
        }
    }
}

proc writeText {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

proc buildFolder {name {extra 0.0}} {
    global f0 swing
    set folder [file join $synthetic::cases $name]
    file delete -force $folder
    file mkdir $folder
    synthetic::write [file join $name element_steps.dat] [stepWaves]
    synthetic::write [file join $name element_plus.dat] [freeWaves [expr {1.02 * $swing}] [expr {$f0 / 1.01}]]
    synthetic::write [file join $name element_minus.dat] [freeWaves [expr {1.02 * $swing}] [expr {0.99 * $f0}]]
    joinFiles $name plus $extra
    joinFiles $name minus [expr {-$extra}]
    writeText [file join $folder network.txt] "z0_ohm = 30\n"
    return $folder
}

# A copy of the nominal folder in which files can be replaced.
proc variant {name} {
    global nominal
    set folder [file join $synthetic::cases $name]
    file delete -force $folder
    file copy $nominal $folder
    return $folder
}

set nominal [buildFolder generated_element]

test element-1.1 {every figure of the nominal folder} -body {
    lassign [synthetic::run element.tcl $nominal] code out err
    set result [figures $out]
    list $code $err \
        [near [dict get $result f0_ghz] 125.0 1e-4] \
        [near [dict get $result swing_v] 0.7 1e-4] \
        [near [dict get $result vce_peak_v] 1.26 0.002] \
        [near [dict get $result am_pm_ghz_per_v] 2.0 0.01] \
        [near [dict get $result swing_per_injection_v_per_ms] 0.4 0.002] \
        [near [dict get $result stiffness_ms_per_v] 2.5 0.01] \
        [near [dict get $result conductance_slope_ms_per_ghz] 0.0 0.002] \
        [near [dict get $result susceptance_swing_ms_per_v] [expr {$bA * 1e3}] 0.005] \
        [near [dict get $result susceptance_slope_ff] 50.0 0.2] \
        [near [dict get $result offset_plus_pct] 1.0 1e-3] \
        [near [dict get $result offset_minus_pct] -1.0 1e-3] \
        [near [dict get $result join_conductance_plus_ms] 0.0 1e-9] \
        [near [dict get $result phase_ideal_join_deg] [expr {$tank + $mismatch}] 0.002] \
        [near [dict get $result phase_predicted_deg] [expr {$tank + $mismatch}] 0.002]
} -result {0 {} 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test element-1.3 {conductance from a lossy join} -setup {
    set folder [buildFolder generated_element_lossy 20e-6]
} -body {
    lassign [synthetic::run element.tcl $folder] code out err
    set result [figures $out]
    list $code $err \
        [near [dict get $result join_conductance_plus_ms] 0.02 1e-6] \
        [near [dict get $result join_conductance_minus_ms] -0.02 1e-6] \
        [near [dict get $result phase_ideal_join_deg] [expr {$tank + $mismatch}] 0.002] \
        [near [dict get $result phase_predicted_deg] [expr {$tank + $mismatch + $lossy}] 0.002]
} -cleanup {
    file delete -force $folder
} -result {0 {} 1 1 1 1}

# The closed-form part is positive and the swing part negative, so a lost factor or sign shows.
test element-1.2 {the known answers are not near zero} -body {
    list [near $tank 0.0241 5e-4] [near $mismatch -0.0493 5e-4] [near $lossy -0.0570 5e-4]
} -result {1 1 1}

# NO FIGURES

test element-2.1 {held element oscillating} -setup {
    set folder [variant generated_element_held]
    synthetic::write [file join generated_element_held element_plus.dat] \
        [freeWaves [expr {1.02 * $swing}] [expr {$f0 / 1.01}] 0.05]
} -body {
    synthetic::run element.tcl $folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {element.tcl: held element swings * V, so the element is not alone}}

test element-2.2 {missing detune run} -setup {
    set folder [variant generated_element_missing]
    file delete [file join $folder element_minus.dat]
} -body {
    synthetic::run element.tcl $folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {element.tcl: waveform file *generated_element_missing/element_minus.dat: not found}}

test element-2.3 {garbled injection column} -setup {
    set folder [variant generated_element_garbled]
    set path [file join $folder element_steps.dat]
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set chan [open $path w]
    puts -nonewline $chan [regsub {5\.00000000e-05} $text {5.0000000O0e-05}]
    close $chan
} -body {
    synthetic::run element.tcl $folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {element.tcl: waveform file *element_steps.dat line *: field "5.0000000O0e-05" is not a finite number}}

test element-2.4 {no injection column} -setup {
    set folder [variant generated_element_column]
    set waves [stepWaves]
    dict unset waves capacitance
    synthetic::write [file join generated_element_column element_steps.dat] $waves
} -body {
    synthetic::run element.tcl $folder
} -cleanup {
    file delete -force $folder
} -result {1 {} {element.tcl: waveform column capacitance missing}}

test element-2.5 {no conductance step} -setup {
    set folder [variant generated_element_flat]
    set waves [stepWaves]
    dict set waves conductance [lrepeat [llength [dict get $waves time]] 0.0]
    synthetic::write [file join generated_element_flat element_steps.dat] $waves
} -body {
    synthetic::run element.tcl $folder
} -cleanup {
    file delete -force $folder
} -result {1 {} {element.tcl: no conductance step between conductance_down and conductance_up}}

test element-2.6 {missing join file} -setup {
    set folder [variant generated_element_join]
    file delete [file join $folder join_minus_open_b.dat]
} -body {
    synthetic::run element.tcl $folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {element.tcl: no join file *join_minus_open_b.dat}}

test element-2.7 {no folder} -body {
    synthetic::run element.tcl
} -result {1 {} {element.tcl: usage: element.tcl FOLDER}}

test element-2.8 {missing line impedance file} -setup {
    set folder [variant generated_element_network]
    file delete [file join $folder network.txt]
} -body {
    synthetic::run element.tcl $folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {element.tcl: no line impedance file *generated_element_network/network.txt}}

test element-2.9 {garbled line impedance} -setup {
    set folder [variant generated_element_network]
    writeText [file join $folder network.txt] "z0_ohm = 3O\n"
} -body {
    synthetic::run element.tcl $folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {} {element.tcl: no line impedance in *network.txt: "z0_ohm = 3O"}}

# Z0 enters the stub of the ideal join, so half the impedance moves the prediction.
test element-2.10 {line impedance read from the folder} -setup {
    set folder [variant generated_element_z0]
    writeText [file join $folder network.txt] "z0_ohm = 15\n"
} -body {
    lassign [synthetic::run element.tcl $folder] code out err
    set result [figures $out]
    list $code $err [expr {abs([dict get $result phase_ideal_join_deg] - ($tank + $mismatch)) > 0.005}]
} -cleanup {
    file delete -force $folder
} -result {0 {} 1}

file delete -force $nominal

cleanupTests
