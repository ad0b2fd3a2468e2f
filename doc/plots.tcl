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

# LOCKED PHASE AGAINST THE CLOSED FORM
set handle [open [run_file coupling post.log]]
set figures [dict create]
foreach line [split [read $handle] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
close $handle
foreach name {offset_plus_pct offset_minus_pct phase_plus_deg phase_minus_deg floor_deg q_loaded rtank_ohm z0_ohm} {
    if {![dict exists $figures $name]} {
        error "coupling post.log has no $name"
    }
}
write_columns [file join $scratch phase_measured.txt] [list \
    [list [dict get $figures offset_minus_pct] [dict get $figures phase_minus_deg]] \
    [list 0 [dict get $figures floor_deg]] \
    [list [dict get $figures offset_plus_pct] [dict get $figures phase_plus_deg]]]
set strength [expr {[dict get $figures q_loaded] * pow([dict get $figures z0_ohm] * tan(acos(-1) / 8.0) / [dict get $figures rtank_ohm], 2)}]

set script [file join $scratch plots.gp]
set handle [open $script w]
puts $handle [string map [list @SCRATCH@ $scratch @DOC@ [file join $root doc] @STRENGTH@ $strength] {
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
set output "@DOC@/phase.png"
set title "Locked phase of B against A at tt, extracted core (signoff run, coupling testbench)"
set xlabel "free-running offset of B, taps opened (%)"
set ylabel "phase (deg)"
set xrange [-1.2:1.2]
plot 2*atan(x/100*@STRENGTH@)*180/pi with lines title "closed form", \
     "@SCRATCH@/phase_measured.txt" using 1:2 with points pt 7 ps 1.5 title "transistors"
}]
close $handle
exec gnuplot $script
puts "wrote doc/wake.png and doc/phase.png"
