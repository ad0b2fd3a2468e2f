#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require oscmeas

set port_ohm 50.0

# Below this the single-bin DFT reads the fundamental's leakage, about -88 dBm at 40 points a
# cycle, rather than a second harmonic.
set floor_dbm -80.0

proc main {argv} {
    global port_ohm floor_dbm
    lassign [oscmeas::arguments harmonic.tcl $argv] path window cycles
    set waves [oscmeas::read $path]
    set time [oscmeas::column $waves time]
    lassign [oscmeas::final_window $time $window] t0 t1

    # second harmonic over the fundamental's whole cycles
    set fundamental [oscmeas::tone $time [oscmeas::column $waves vda] $t0 $t1]
    set f2 [expr {2.0 * [dict get $fundamental freq]}]
    lassign [oscmeas::phasor $time [oscmeas::column $waves vport] $f2 \
        [dict get $fundamental start] [dict get $fundamental end]] real imaginary
    set power [expr {($real * $real + $imaginary * $imaginary) / (2.0 * $port_ohm)}]
    if {!($power > 0)} {
        error "no second-harmonic power at the port"
    }
    set dbm [expr {10.0 * log10($power / 1e-3)}]
    if {$dbm < $floor_dbm} {
        error "second harmonic at [format %.1f $dbm] dBm is below the $floor_dbm dBm floor"
    }
    return [dict create p2_dbm $dbm f2_ghz [expr {$f2 / 1e9}]]
}

if {[catch {main $argv} figures]} {
    puts stderr "harmonic.tcl: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = [format %.9g $value]"
}
