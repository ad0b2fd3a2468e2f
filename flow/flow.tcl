package require json

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "$path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc log_tail {path} {
    if {![file readable $path]} { return "" }
    return [join [lrange [split [string trimright [read_text $path]] \n] end-19 end] \n]
}

# PATHS
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set flow_dir [file dirname [file normalize [info script]]]
set root     [file dirname $flow_dir]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $::env(SIGNOFF_DIR)]
} else {
    set run $root/build/flow
}
set design tiamesh_seq
set variant base
set results $run/results/ihp-sg13g2/$design/$variant
set logs    $run/logs/ihp-sg13g2/$design/$variant
set reports $run/reports/ihp-sg13g2/$design/$variant
set orfs [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$flow_dir/config.mk \
    WORK_HOME=$run FLOW_VARIANT=$variant NUM_CORES=2]

# ORFS
# Make does not see a change of config.mk, so every run starts from synthesis.
file mkdir $run
foreach folder {logs objects reports results} { file delete -force $run/$folder }
cd $run
if {[catch { exec {*}$orfs finish $results/6_final.cdl >& $run/make.log }]} {
    puts stderr [log_tail $run/make.log]
    fail "ORFS failed, see $run/make.log"
}

# CLOCK GATE
set gates [regexp -all -line {^\s*sg13g2_lgcp_1\s} [read_text $results/6_final.v]]
if {$gates != 1} { fail "6_final.v has $gates sg13g2_lgcp_1 instances, expected 1" }

# ROUTE VIOLATIONS
set metrics [json::json2dict [read_text $logs/5_2_route.json]]
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "5_2_route.json has no detailedroute__route__drc_errors"
}
set violations [dict get $metrics detailedroute__route__drc_errors]
if {![string is integer -strict $violations]} { fail "route violations read as '$violations'" }
set listed [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
if {$listed != $violations} {
    fail "5_route_drc.rpt lists $listed violations, the route metrics $violations"
}

# SLACK AT EACH CORNER
if {[catch { exec {*}$orfs print-CORNERS 2>@1 } printed]
        || ![regexp -line {^CORNERS: (.+)$} $printed -> corners]} {
    fail "the corners of config.mk cannot be read"
}
set setup {}
set hold {}
foreach corner $corners {
    set report $run/sta_$corner.rpt
    file delete $report
    set ::env(FLOW_CORNER) $corner
    set ::env(FLOW_REPORT) $report
    if {[catch {
        exec {*}$orfs run RUN_SCRIPT=$flow_dir/sta.tcl RUN_LOG_NAME_STEM=sta_$corner \
            >& $run/sta_$corner.log
    }]} {
        puts stderr [log_tail $run/sta_$corner.log]
        fail "timing at $corner failed, see $run/sta_$corner.log"
    }
    set text [read_text $report]
    foreach {type figure} {max setup min hold} {
        set pattern "^worst slack $type (\\S+)\$"
        if {![regexp -line $pattern $text -> slack] || ![string is double -strict $slack]
                || abs($slack) > 1e6} {
            fail "$report has no finite worst $type slack"
        }
        lappend $figure $slack
    }
}

# TRANSISTOR NETLIST
# The ports are put in the order of the macro's instance line, which write_cdl does not follow.
set ports {VDD VSS PD CLK bias_en core_en READY}
set lines [split [read_text $results/6_final.cdl] \n]
set header [lsearch -regexp $lines "^\\.SUBCKT $design "]
if {$header < 0} { fail "6_final.cdl has no subcircuit $design" }
set written [lrange [lindex $lines $header] 2 end]
if {[lsort $written] ne [lsort $ports]} {
    fail "6_final.cdl has the ports {$written}, expected {$ports}"
}
lset lines $header ".SUBCKT $design $ports"
set handle [open $run/$design.spice w]
puts -nonewline $handle [join $lines \n]
close $handle

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
