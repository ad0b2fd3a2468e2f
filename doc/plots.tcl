#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file normalize [info script]]] .. meas]
package require oscmeas

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root build signoff tiamesh spec]
set scratch [file join $root build plots]
file mkdir $scratch

proc run_file {bench name} {
    global runs
    set path [file join $runs $bench tt $name]
    if {![file readable $path]} {
        error "no $path: run 'signoff run signoff/tiamesh.toml' first"
    }
    return $path
}

proc write_columns {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# WAKE-UP
set waves [oscmeas::read [run_file wake wake.dat]]
set time [oscmeas::column $waves time]
set rows {}
foreach t $time a [oscmeas::column $waves vda] b [oscmeas::column $waves vdb] \
        core [oscmeas::column $waves core_en] ready [oscmeas::column $waves ready] {
    lappend rows [list [expr {$t * 1e9}] [expr {max(abs($a), 1e-6)}] [expr {max(abs($b), 1e-6)}] $core $ready]
}
write_columns [file join $scratch wake.txt] $rows

# Figures of a run folder's log, as printed "name = value" lines.
proc figures {path names} {
    if {![file readable $path]} {
        error "no $path: run the make target that records it first"
    }
    set handle [open $path]
    set found [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    close $handle
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path has no $name"
        }
    }
    return $found
}

# LOCKED PHASE AGAINST DETUNE
# make model-detune: the model testbench at tt, each detune a run of its own
set rows {}
foreach folder [glob -nocomplain -type d [file join $root build model_detune spec model tt_detune_*]] {
    set found [figures [file join $folder command.log] \
        {offset_pct model_phase_deg transistor_phase_deg closed_form_deg}]
    lappend rows [list [dict get $found offset_pct] [dict get $found transistor_phase_deg] \
        [dict get $found model_phase_deg] [dict get $found closed_form_deg]]
}
if {[llength $rows] < 7} {
    error "[llength $rows] detune runs under build/model_detune, at least 7 are needed: run make model-detune"
}
write_columns [file join $scratch phase_detune.txt] [lsort -real -index 0 $rows]

# TEMPERATURE
# make temperature: the pair testbench at tt over temperature and supply
foreach vdd {1.4 1.5 1.6} {
    set rows {}
    foreach temp {-20 27 85} {
        set matches [glob -nocomplain -type d [file join $root build temperature spec pair \
            "tt_*temp_[format %.1f $temp]_vdd_${vdd}"]]
        if {[llength $matches] != 1} {
            error "no single run at $temp C and $vdd V under build/temperature: run make temperature"
        }
        set found [figures [file join [lindex $matches 0] post.log] {f0_ghz swing_v}]
        lappend rows [list $temp [dict get $found f0_ghz] [dict get $found swing_v]]
    }
    write_columns [file join $scratch temperature_$vdd.txt] $rows
}

set script [file join $scratch plots.gp]
set handle [open $script w]
puts $handle [string map [list @SCRATCH@ $scratch @DOC@ [file join $root doc]] {
set terminal pngcairo size 900,420 font ",10" noenhanced
set grid
set key left top
set output "@DOC@/wake.png"
set title "Wake-up at tt, extracted core (signoff run, wake testbench)"
set xlabel "time (ns)"
set ylabel "|differential voltage| (V)"
set logscale y
set yrange [1e-5:2]
set y2label "enable, READY (V)"
set y2range [0:1.6]
set y2tics
set xrange [0:24]
plot "@SCRATCH@/wake.txt" using 1:2 with lines title "element A", \
     "" using 1:3 with lines title "element B", \
     "" using 1:4 axes x1y2 with lines lw 2 title "core_en", \
     "" using 1:5 axes x1y2 with lines lw 2 title "READY"
unset logscale y
unset y2tics
unset y2label
set yrange [*:*]
set xrange [*:*]
set key left bottom
set output "@DOC@/phase.png"
set title "Locked phase of B against A at tt (make model-detune, extracted core and model)"
set xlabel "free-running offset of B, taps opened (%)"
set ylabel "phase (deg)"
plot "@SCRATCH@/phase_detune.txt" using 1:2 with linespoints pt 7 ps 1.2 title "transistors", \
     "" using 1:3 with linespoints pt 6 ps 1.2 title "model", \
     "" using 1:4 with lines dt 2 title "closed form"
set terminal pngcairo size 900,380 font ",10" noenhanced
set output "@DOC@/temperature.png"
unset title
set multiplot layout 1,2 title "Pair at tt, 0.5 % detune (make temperature, extracted core)"
set xlabel "temperature (C)"
set ylabel "f0 (GHz)"
set key left bottom
plot for [v in "1.4 1.5 1.6"] "@SCRATCH@/temperature_".v.".txt" using 1:2 with linespoints pt 7 title v." V"
set ylabel "swing, smaller element (V)"
plot for [v in "1.4 1.5 1.6"] "@SCRATCH@/temperature_".v.".txt" using 1:3 with linespoints pt 7 title v." V", \
     0.5 with lines dt 2 lc rgb "black" title "0.5 V row"
unset multiplot
}]
close $handle
exec gnuplot $script
puts "wrote doc/wake.png, doc/phase.png and doc/temperature.png"
