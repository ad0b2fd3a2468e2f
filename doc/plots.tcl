#!/usr/bin/env tclsh
# Writes doc/wake.png and doc/phase.png from the typical-corner runs of signoff sim.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. meas]
package require oscmeas

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root build signoff]
set scratch [file join $root build plots]
file mkdir $scratch

proc run_file {bench corner name} {
    global runs
    set path [file join $runs tiamesh.sim.$bench spec $bench $corner $name]
    if {![file readable $path]} {
        error "no $path: run 'signoff sim signoff/tiamesh.toml $bench --corner tt' first"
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
set waves [oscmeas::read [run_file wake tt wake.dat]]
set time [oscmeas::column $waves time]
set rows {}
foreach t $time a [oscmeas::column $waves vda] b [oscmeas::column $waves vdb] \
        ready [oscmeas::column $waves ready] pd [oscmeas::column $waves pd] {
    if {$t > 18e-9} {
        lappend rows [list [expr {$t * 1e9}] $a $b $ready $pd]
    }
}
write_columns [file join $scratch wake.txt] $rows

# PHASE AFTER START-UP AND AFTER THE KICK
proc phase_trace {path} {
    set waves [oscmeas::read $path]
    set time [oscmeas::column $waves time]
    set a [oscmeas::column $waves vda]
    set b [oscmeas::column $waves vdb]
    set rows {}
    for {set t0 0.6e-9} {$t0 + 0.16e-9 <= [lindex $time end]} {set t0 [expr {$t0 + 0.08e-9}]} {
        if {[catch {oscmeas::pair $time $a $b $t0 [expr {$t0 + 0.16e-9}] 10} pair]} {
            continue
        }
        lappend rows [list [expr {($t0 + 0.08e-9) * 1e9}] [dict get $pair phase_deg]]
    }
    return $rows
}
write_columns [file join $scratch phase_pair.txt] [phase_trace [run_file pair tt_detune_0.005 pair.dat]]
write_columns [file join $scratch phase_kick.txt] [phase_trace [run_file kick tt kick.dat]]

set script [file join $scratch plots.gp]
set handle [open $script w]
puts $handle [string map [list @SCRATCH@ $scratch @DOC@ [file join $root doc]] {
set terminal pngcairo size 900,420 font ",10"
set grid
set output "@DOC@/wake.png"
set title "Wake-up at tt, schematic (signoff sim, wake testbench)"
set xlabel "time (ns)"
set ylabel "V"
set xrange [30:43]
plot "@SCRATCH@/wake.txt" using 1:2 with lines title "element A, differential", \
     "" using 1:3 with lines title "element B, differential", \
     "" using 1:4 with lines lw 2 title "READY"
set output "@DOC@/phase.png"
set title "Phase of B against A at tt, schematic (signoff sim, pair at 0.5 % detune and kick)"
set ylabel "phase (deg)"
set xrange [*:*]
set yrange [-2:2]
plot "@SCRATCH@/phase_pair.txt" using 1:2 with linespoints title "pair, 0.5 % detune", \
     "@SCRATCH@/phase_kick.txt" using 1:2 with linespoints title "out-of-phase kick"
}]
close $handle
exec gnuplot $script
puts "wrote doc/wake.png and doc/phase.png"
