lappend auto_path [file normalize [file join [file dirname [info script]] .. .. meas]]
package require oscmeas
package require tcltest
namespace import ::tcltest::*

namespace eval synthetic {
    variable pi [expr {acos(-1.0)}]
    variable cases [file normalize [file join [file dirname [info script]] .. cases meas]]
    variable drivers [file normalize [file join [file dirname [info script]] .. .. meas]]
}

# Steps vary from 0.6 to 1.4 times period/points, as ngspice's own
# steps do, from a fixed seed.
proc synthetic::grid {freq cycles points seed} {
    expr {srand($seed)}
    set step [expr {1.0 / $freq / $points}]
    set stop [expr {$cycles / $freq}]
    set time {}
    set t 0.0
    while {$t < $stop} {
        lappend time $t
        set t [expr {$t + $step * (0.6 + 0.8 * rand())}]
    }
    lappend time $stop
    return $time
}

# mean + amplitude*cos(wt + phase) + harmonic*cos(2wt + harmonicPhase)
proc synthetic::tone {time mean amplitude freq phase {harmonic 0.0} {harmonicPhase 0.0}} {
    variable pi
    set omega [expr {2.0 * $pi * $freq}]
    set phase [expr {$phase * $pi / 180.0}]
    set harmonicPhase [expr {$harmonicPhase * $pi / 180.0}]
    lmap t $time {
        expr {$mean + $amplitude * cos($omega * $t + $phase) + $harmonic * cos(2.0 * $omega * $t + $harmonicPhase)}
    }
}

# Text in the layout of ngspice wrdata with wr_vecnames set.
proc synthetic::write {name columns} {
    variable cases
    set path [file join $cases $name]
    set chan [open $path w]
    puts $chan [join [lmap column [dict keys $columns] {format " %-15s" $column}] ""]
    set lists [dict values $columns]
    for {set row 0} {$row < [llength [lindex $lists 0]]} {incr row} {
        puts $chan [join [lmap list $lists {format " % .8e " [lindex $list $row]}] ""]
    }
    close $chan
    return $path
}

# Returns {exit-code stdout stderr}.
proc synthetic::run {script args} {
    variable cases
    variable drivers
    set out [file join $cases driver_stdout_[pid].txt]
    set err [file join $cases driver_stderr_[pid].txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $drivers $script] {*}$args >$out 2>$err} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code [lindex $status 2]
    }
    set result [list $code [tcltest::viewFile $out] [tcltest::viewFile $err]]
    file delete $out $err
    return $result
}
