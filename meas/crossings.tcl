#!/usr/bin/env tclsh
# Gathers the figures of `make crossings` into one table, a point a line. signoff sim has
# judged the rows already; this marks only the design budgets, which no row holds.

# rows of the configuration and their units
set columns {
    swing V  vce_peak V  f0 GHz  startup ns  tail_headroom V  bias_settle ns  bias_margin deg
    pd_current uA
}

# BUDGETS
# swing at least 0.55 V everywhere, peak VCE at most 1.55 V at 1.6 V
proc budgetMiss {row value vdd} {
    switch -- $row {
        swing {return [expr {$value < 0.55}]}
        vce_peak {return [expr {$vdd >= 1.6 && $value > 1.55}]}
    }
    return 0
}

proc readValues {path} {
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header \"[lindex $lines 0]\""
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path: unparsed line \"$line\""
        }
        lappend rows $fields
    }
    return $rows
}

proc main {folder} {
    global columns
    set files [lsort [glob -nocomplain -directory $folder */spec/values.csv]]
    if {[llength $files] == 0} {
        error "no values.csv under $folder"
    }
    set points [dict create]
    foreach path $files {
        foreach fields [readValues $path] {
            lassign $fields row where value
            set words [split $where]
            set corner [lindex $words 0]
            set temp [lindex [lsearch -inline -glob $words temp=*] 0]
            set vdd [lindex [lsearch -inline -glob $words vdd=*] 0]
            if {$temp eq "" || $vdd eq ""} {
                error "$path: point \"$where\" names no temp or vdd"
            }
            set key [list $corner [string range $temp 5 end] [string range $vdd 4 end]]
            # the worst of several runs at one point (detunes, samples) is kept per row
            set values {}
            if {[dict exists $points $key $row]} {
                set values [dict get $points $key $row]
            }
            dict set points $key $row [linsert $values end $value]
        }
    }

    set header "| Corner | Temp (C) | VDD (V) |"
    set rule "|---|---|---|"
    foreach {row unit} $columns {
        append header " $row ($unit) |"
        append rule "---|"
    }
    puts $header
    puts $rule
    set budgetMisses 0
    foreach key [lsort -dictionary [dict keys $points]] {
        lassign $key corner temp vdd
        set line "| $corner | $temp | $vdd |"
        foreach {row unit} $columns {
            if {![dict exists $points $key $row]} {
                append line " |"
                continue
            }
            set values [dict get $points $key $row]
            set worst [expr {$row in {swing tail_headroom bias_margin} ?
                [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
            set text [format %.4g $worst]
            if {[budgetMiss $row $worst $vdd]} {
                append text " (budget)"
                incr budgetMisses
            }
            append line " $text |"
        }
        puts $line
    }
    puts "[dict size $points] points, $budgetMisses budget misses"
}

if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "crossings.tcl: $message"
    exit 1
}
