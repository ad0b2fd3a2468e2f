#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]

set gate build/seq/sg13g2_lgcp_1.v
set sources {benches/logic_tb.sv rtl/tiamesh_seq.sv rtl/tiamesh_pair_model.sv}
set resetSources {benches/logic_reset_tb.sv rtl/tiamesh_seq.sv}

# Verilator builds with two jobs at most, without ccache and at low optimisation, because
# its compile costs more than the run. The bench's delays can be zero and its power-up edge
# is a non-blocking assignment at time zero, so ZERODLY and INITIALDLY are waived.
set verilatorOptions {--binary --timing -j 2 -Wno-ZERODLY -Wno-INITIALDLY
    -MAKEFLAGS {OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0}}

# Runs a command with its output in log.
proc Run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        error "[lindex $args 0] failed, see $log"
    }
}

proc FileText {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# The count on the log's one line "name = N", which must agree with the number of lines
# that start with marker, if one is given.
proc Count {log name {marker ""}} {
    set text [FileText $log]
    set lines [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $lines] != 2} {
        error "[expr {[llength $lines] / 2}] lines '$name = N' in $log"
    }
    set value [lindex $lines 1]
    if {![string is digit -strict $value]} {
        error "unparsed count '$value' in $log"
    }
    set listed [regexp -all -line "^$marker " $text]
    if {$marker ne "" && $listed != $value} {
        error "$name = $value in $log, with $listed lines $marker"
    }
    return [scan $value %d]
}

proc main {} {
    global root gate sources resetSources verilatorOptions
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    cd $root
    file mkdir $folder

    # TOOLS AND SOURCES
    foreach tool {iverilog vvp verilator make} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }
    if {![file exists $gate]} {
        Run [file join $folder gate.log] make $gate
    }
    foreach path [lsort -unique [concat $sources $resetSources $gate rtl/seq_lint.vlt]] {
        if {![file exists $path]} {
            error "missing file: $path"
        }
    }

    # ICARUS
    set image [file join $folder icarus.vvp]
    Run [file join $folder icarus_compile.log] \
        iverilog -g2012 -Wall -s tiamesh_logic_tb -o $image {*}$sources $gate
    set log [file join $folder icarus.log]
    Run $log vvp -n $image
    set icarus [Count $log failures FAIL]

    # VERILATOR
    set objects [file join $folder verilator]
    file delete -force $objects
    set ::env(OBJCACHE) ""
    unset -nocomplain ::env(MAKEFLAGS) ::env(MFLAGS) ::env(MAKELEVEL)
    Run [file join $folder verilator_compile.log] \
        verilator {*}$verilatorOptions --top-module tiamesh_logic_tb --Mdir $objects -o logic_tb \
        rtl/seq_lint.vlt {*}$sources $gate
    set log [file join $folder verilator.log]
    Run $log [file join $objects logic_tb]
    set verilator [Count $log failures FAIL]

    # RESET
    set image [file join $folder reset.vvp]
    Run [file join $folder reset_compile.log] \
        iverilog -g2012 -Wall -s tiamesh_logic_reset_tb -o $image {*}$resetSources $gate
    set log [file join $folder reset.log]
    Run $log vvp -n $image
    if {[Count $log samples] == 0} {
        error "no sample after reset in $log"
    }
    set unknowns [Count $log unknowns UNKNOWN]

    return [dict create icarus_failures $icarus verilator_failures $verilator reset_unknowns $unknowns]
}

if {[catch {main} figures]} {
    puts stderr "logic.tcl: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
