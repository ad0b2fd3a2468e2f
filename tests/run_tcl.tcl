#!/usr/bin/env tclsh
set root [file dirname [file normalize [info script]]]

proc testFiles {folder} {
    set found [lsort [glob -nocomplain -type f -directory $folder *.test]]
    foreach sub [lsort [glob -nocomplain -type d -directory $folder *]] {
        lappend found {*}[testFiles $sub]
    }
    return $found
}

set passed 0
set failed 0
set files [testFiles $root]
if {[llength $files] == 0} {
    puts "no .test file under $root"
    incr failed
}

# Each file runs in its own tclsh. A file that ends without the tcltest
# summary line counts as one failure, and skipped tests count as failures.
foreach file $files {
    set name [string range $file [string length $root]+1 end]
    set chan [open |[list [info nameofexecutable] $file 2>@1] r]
    set output [read $chan]
    set status [catch {close $chan} message]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$fail > 0 || $skip > 0 || $status != 0} {
        puts $output
    }
    if {$skip > 0} {
        puts "$name: $skip skipped, counted as failures"
    }
    if {$status != 0 && $fail + $skip == 0} {
        puts "$name: exited abnormally, counted as one failure"
        incr fail
    }
    puts [format "%-24s %4d passed %4d failed" $name $pass [expr {$fail + $skip}]]
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
