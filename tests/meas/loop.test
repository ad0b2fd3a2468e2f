package require tcltest
namespace import ::tcltest::*
source [file normalize [file join [file dirname [info script]] .. .. meas loop.tcl]]

set pi [expr {acos(-1.0)}]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop_test_[pid]]
file mkdir $folder

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc cmul {a b} {loop::Multiply $a $b}
proc cdiv {a b} {loop::Divide $a $b}
proc cadd {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}

# KNOWN LOOP

# T = a0 / ((1 + s/p1)(1 + s/p2)), broken between a gate side of admittance
# yx and a return side of admittance yy, so that both injections matter.
set a0 1000.0
set p1 1e6
set p2 1e9
set gx 0.4e-3
set gy 1e-3
set cy 1e-12

proc loopAt {f} {
    global a0 p1 p2 pi
    set d1 [list 1.0 [expr {$f / $p1}]]
    set d2 [list 1.0 [expr {$f / $p2}]]
    cdiv [list $a0 0.0] [cmul $d1 $d2]
}

# Both runs as the bench's probe would see them: vx - vy = 1 in the first,
# 1 A into the reference side in the second, ix towards the gate.
proc injections {f {currentScale 1.0}} {
    global gx gy cy pi
    set yx [list $gx 0.0]
    set yy [list $gy [expr {2.0 * $pi * $f * $cy}]]
    set g [cmul [loopAt $f] [cadd $yx $yy]]
    set total [cadd $g [cadd $yx $yy]]
    set vx [cdiv $yy $total]
    set vy [list [expr {[lindex $vx 0] - 1.0}] [lindex $vx 1]]
    set ix [cmul [cdiv [list 1.0 0.0] $total] $yx]
    set ix [list [expr {$currentScale * [lindex $ix 0]}] [expr {$currentScale * [lindex $ix 1]}]]
    list $vx $vy $ix
}

proc writeTable {name {currentScale 1.0} {rows {}}} {
    global folder
    set path [file join $folder $name]
    set chan [open $path w]
    puts $chan " frequency vx_re vx_im vy_re vy_im ix_re ix_im"
    if {$rows eq ""} {
        for {set k 0} {$k <= 200} {incr k} {
            set f [expr {1e5 * 10.0 ** ($k / 40.0)}]
            lassign [injections $f $currentScale] vx vy ix
            puts $chan [format " %.12e %.12e %.12e %.12e %.12e %.12e %.12e" $f {*}$vx {*}$vy {*}$ix]
        }
    } else {
        puts -nonewline $chan $rows
    }
    close $chan
    return $path
}

# Crossover and margin of the closed form, by bisection.
proc exactMargin {} {
    global a0 p1 p2 pi
    set low 1e5
    set high 1e11
    for {set k 0} {$k < 200} {incr k} {
        set mid [expr {sqrt($low * $high)}]
        lassign [loopAt $mid] r i
        if {hypot($r, $i) > 1.0} {set low $mid} else {set high $mid}
    }
    set fc [expr {sqrt($low * $high)}]
    list $fc [expr {180.0 - atan($fc / $p1) * 180.0 / $pi - atan($fc / $p2) * 180.0 / $pi}]
}

lassign [exactMargin] crossover margin

test loop-known-1 {two-pole loop: margin, crossover and low-frequency gain} -body {
    set figures [loop::figures [writeTable known.dat]]
    list [near [dict get $figures phase_margin_deg] $margin 0.2] \
        [near [dict get $figures crossover_hz] $crossover [expr {0.01 * $crossover}]] \
        [near [dict get $figures dc_gain_db] 59.957 0.01]
} -result {1 1 1}

test loop-known-2 {the margin is the one planned for this loop} -body {
    list [near $margin 51.9 0.1] [near $crossover 786e6 2e6]
} -result {1 1}

test loop-known-3 {a current run read twice too large moves the margin} -body {
    set figures [loop::figures [writeTable double.dat 2.0]]
    expr {abs([dict get $figures phase_margin_deg] - $margin) > 2.0 ||
          abs([dict get $figures dc_gain_db] - 60.0) > 1.0}
} -result 1

test loop-known-4 {a current run of the wrong sign moves the margin} -body {
    set figures [loop::figures [writeTable swapped.dat -1.0]]
    expr {abs([dict get $figures phase_margin_deg] - $margin) > 2.0 ||
          abs([dict get $figures dc_gain_db] - 60.0) > 1.0}
} -result 1

# BAD INPUT

test loop-input-1 {missing table} -body {
    loop::figures [file join $folder none.dat]
} -returnCodes error -match glob -result {*not found*}

test loop-input-2 {garbled field} -body {
    loop::figures [writeTable garbled.dat 1.0 " 1e5 1 0 1 0 1 x\n 1e6 1 0 1 0 1 0\n"]
} -returnCodes error -match glob -result {*not a number*}

test loop-input-3 {short row} -body {
    loop::figures [writeTable short.dat 1.0 " 1e5 1 0 1 0 1\n 1e6 1 0 1 0 1 0\n"]
} -returnCodes error -match glob -result {*fields*}

test loop-input-4 {wrong header} -body {
    set path [file join $folder header.dat]
    set chan [open $path w]
    puts $chan " frequency vx_re vx_im vy_re vy_im"
    puts $chan " 1e5 1 0 1 0"
    close $chan
    loop::figures $path
} -returnCodes error -match glob -result {*header*}

test loop-input-5 {a loop that never crosses 1 has no margin} -body {
    loop::margin {1e5 1e6 1e7} {{100 0} {50 -50} {10 -10}}
} -returnCodes error -match glob -result {*stays above 1*}

test loop-input-6 {header and no rows} -body {
    loop::figures [writeTable empty.dat 1.0 " \n"]
} -returnCodes error -match glob -result {*fewer than two rows*}

# NETLIST BREAK

set hierarchical {.subckt tiamesh_mirror VCC VSS IREF bias_en bias_en_n core_en tail_a tail_b pgate
XMR ref pgate VCC VCC sg13_lv_pmos w=85u l=0.3u ng=8 m=1
XMOFF ref bias_en_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMF VSS ref base base sg13_lv_pmos
+ w=40u l=0.13u ng=4 m=1
XCC ref VSS cap_cmim w=26e-6 l=26e-6 m=1
.ends
.subckt tiamesh_core VCC VSS IREF
xm VCC VSS IREF tiamesh_mirror
.ends tiamesh_core}

set flat {.subckt tiamesh_core VCC VSS IREF bias_en bias_en_n
X3 xm_ref bias_en_n VSS VSS sg13_lv_nmos ad=0.34p w=1u l=0.13u
X5 xm_base xm_ref VSS xm_base sg13_lv_pmos ad=1.9p w=10u l=0.13u
X11 VCC pgate xm_ref VCC sg13_lv_pmos w=10.625u l=0.3u
X36 VSS xm_ref xm_base xm_base sg13_lv_pmos w=10u l=0.13u
X40 xm_base xm_ref VSS xm_base sg13_lv_pmos w=10u l=0.13u
X41 VSS xm_ref xm_base xm_base sg13_lv_pmos w=10u l=0.13u
X12 xm_ref VSS cap_cmim l=26u w=26u
.ends}

test loop-break-1 {schematic netlist: MF moves to the probe node inside the mirror} -body {
    set broken [loop::break_netlist $hierarchical]
    set text [dict get $broken text]
    list [dict get $broken devices] [dict get $broken prefix] \
        [regexp -line {^XMF VSS loop_gate base base sg13_lv_pmos w=40u} $text] \
        [expr {[string first "vloop_probe loop_gate ref dc 0 ac {loop_v}\niloop_probe 0 ref dc 0 ac {loop_i}\n.ends\n" $text] > 0}]
} -result {XMF xdut.xm. 1 1}

test loop-break-2 {flat extracted netlist: the fingers of MF are one device} -body {
    set broken [loop::break_netlist $flat]
    set text [dict get $broken text]
    list [dict get $broken devices] [dict get $broken net] [regexp -all {loop_gate} $text] \
        [regexp -line {^X3 xm_ref bias_en_n} $text]
} -result {{X5 X36 X40 X41} xm_ref 5 1}

test loop-break-3 {no gate on the reference net} -body {
    loop::break_netlist [string map {"XMF VSS ref" "XMF VSS other"} $hierarchical]
} -returnCodes error -match glob -result {0 MOS devices have their gate on net ref*}

test loop-break-4 {two devices with their gate on the reference net} -body {
    loop::break_netlist [string map {"XMOFF ref bias_en_n" "XMOFF out ref"} $hierarchical]
} -returnCodes error -match glob -result {2 MOS devices have their gate on net ref*XMOFF, XMF*}

test loop-break-5 {netlist without the core} -body {
    loop::break_netlist ".subckt other a b\nR1 a b 1k\n.ends"
} -returnCodes error -match glob -result {*neither*}

# NGSPICE OUTPUT
# A stand-in ngspice on PATH prints a value on standard output while a note goes to
# standard error, as the real one did at fast_passives_slow, 85 C, 1.4 V.

set standIn [file join $folder bin]
file mkdir $standIn
set script [file join $standIn ngspice]
set channel [open $script w]
puts $channel {#!/bin/sh
printf 'tail_m' ; printf 'Note: Starting dynamic gmin stepping\n' >&2 ; printf 'a = 2.733\n'
case "$2" in *bad*) echo 'Error: no convergence' >&2 ;; esac
exit 0}
close $channel
file attributes $script -permissions 0755

proc withStandIn {body} {
    global env standIn
    set path $env(PATH)
    set env(PATH) "$standIn:$path"
    try {
        uplevel 1 $body
    } finally {
        set env(PATH) $path
    }
}

test loop-ngspice-1 {a note on standard error does not split a printed value} -body {
    withStandIn {
        set output [loop::ngspice $folder [file join $folder good.sp]]
    }
    loop::value $output tail_ma good.sp
} -result 2.733

test loop-ngspice-2 {an error on standard error fails the run} -body {
    withStandIn {
        loop::ngspice $folder [file join $folder bad.sp]
    }
} -returnCodes error -match glob -result {*Error: no convergence*}

file delete -force $folder
cleanupTests
