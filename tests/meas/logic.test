source [file join [file dirname [info script]] synthetic.tcl]

# The driver runs from a copy of the project that holds empty sources, and finds stand-ins
# for the simulators on a PATH of their own. Each stand-in prints the text of TOP.out in the
# folder stubs, and exits with the code in TOP.rc when there is one.
set tree [file join $synthetic::cases generated_logic]
set stubs [file join $tree stubs]
set output [file join $tree out]

proc writeText {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

proc stub {name text} {
    global stubs
    set path [file join $stubs $name]
    writeText $path "#!/bin/sh\n$text"
    file attributes $path -permissions 0755
}

proc buildTree {} {
    global tree stubs output
    file delete -force $tree
    foreach folder {meas benches rtl build/seq stubs out} {
        file mkdir [file join $tree $folder]
    }
    file copy [file join $synthetic::drivers logic.tcl] [file join $tree meas logic.tcl]
    foreach path {benches/logic_tb.sv benches/logic_reset_tb.sv rtl/tiamesh_seq.sv
        rtl/tiamesh_pair_model.sv rtl/seq_lint.vlt build/seq/sg13g2_lgcp_1.v} {
        writeText [file join $tree $path] ""
    }

    # The image of a compiled bench holds its top module's name.
    set show {
        if [ -f "$STUBS/$top.out" ]; then
            while IFS= read -r line; do printf '%s\n' "$line"; done < "$STUBS/$top.out"
        fi
        if [ -f "$STUBS/$top.rc" ]; then read -r code < "$STUBS/$top.rc"; exit "$code"; fi
        exit 0
    }
    stub timeout {shift; exec "$@"}
    stub make {exit 0}
    stub iverilog {
        while [ $# -gt 0 ]; do
            case "$1" in -o) image="$2"; shift;; -s) top="$2"; shift;; esac
            shift
        done
        printf '%s\n' "$top" > "$image"
    }
    stub vvp "read -r top < \"\$2\"\n$show"
    stub verilator {
        while [ $# -gt 0 ]; do
            case "$1" in --Mdir) objects="$2"; shift;; -o) binary="$2"; shift;; --top-module) top="$2"; shift;; esac
            shift
        done
        /bin/mkdir -p "$objects"
        printf '#!/bin/sh\ntop=%s_verilator\n' "$top" > "$objects/$binary"
        /bin/cat "$STUBS/show" >> "$objects/$binary"
        /bin/chmod 755 "$objects/$binary"
    }
    writeText [file join $stubs show] $show
}

# Returns {exit-code stdout stderr}, with the outputs of the stand-ins given as a dict from
# TOP.out or TOP.rc to its text.
proc runLogic {files {hidden {}}} {
    global tree stubs output
    buildTree
    set texts [dict merge [dict create \
        tiamesh_logic_tb.out "failures = 0\n" \
        tiamesh_logic_tb_verilator.out "failures = 0\n- Verilator: \$finish\n" \
        tiamesh_logic_reset_tb.out "samples = 308\nunknowns = 0\n"] $files]
    dict for {name text} $texts {
        writeText [file join $stubs $name] $text
    }
    foreach name $hidden {
        file delete [file join $stubs $name]
    }
    set saved [array get ::env]
    set ::env(PATH) $stubs
    set ::env(STUBS) $stubs
    set ::env(SIGNOFF_DIR) $output
    set code 0
    set out [file join $tree stdout.txt]
    set err [file join $tree stderr.txt]
    if {[catch {exec [info nameofexecutable] [file join $tree meas logic.tcl] >$out 2>$err}]} {
        set code 1
    }
    array unset ::env
    array set ::env $saved
    set result [list $code [string trim [fileText $out]] [string trim [fileText $err]]]
    return $result
}

proc fileText {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# COUNTS

test logic-1.1 {three clean runs} -body {
    runLogic {}
} -result {0 {icarus_failures = 0
verilator_failures = 0
reset_unknowns = 0} {}}

test logic-1.2 {failures listed and counted} -body {
    runLogic [dict create \
        tiamesh_logic_tb.out "FAIL 1.000 ns: READY unknown\nFAIL 9.000 ns: core_en late\nfailures = 2\n" \
        tiamesh_logic_reset_tb.out "UNKNOWN 1.250 ns: bias_en 1\nsamples = 308\nunknowns = 1\n"]
} -result {0 {icarus_failures = 2
verilator_failures = 0
reset_unknowns = 1} {}}

test logic-1.3 {logs in SIGNOFF_DIR} -body {
    runLogic {}
    lsort [glob -tails -directory $output *.log]
} -result {icarus.log icarus_compile.log reset.log reset_compile.log verilator.log verilator_compile.log}

# NO COUNTS

test logic-2.1 {summary line missing} -body {
    runLogic [dict create tiamesh_logic_tb_verilator.out "FAIL 2.0 ns: x\n"]
} -match glob -result {1 {} {logic.tcl: 0 lines 'failures = N' in */verilator.log}}

test logic-2.2 {unparsed count} -body {
    runLogic [dict create tiamesh_logic_tb.out "failures = 2.5\n"]
} -match glob -result {1 {} {logic.tcl: unparsed count '2.5' in */icarus.log}}

test logic-2.3 {two summary lines} -body {
    runLogic [dict create tiamesh_logic_tb.out "failures = 0\nfailures = 0\n"]
} -match glob -result {1 {} {logic.tcl: 2 lines 'failures = N' in */icarus.log}}

test logic-2.4 {count against the listed failures} -body {
    runLogic [dict create tiamesh_logic_tb.out "FAIL 1.000 ns: READY unknown\nfailures = 0\n"]
} -match glob -result {1 {} {logic.tcl: failures = 0 in */icarus.log, with 1 lines FAIL}}

test logic-2.5 {crashed run} -body {
    runLogic [dict create tiamesh_logic_tb.rc "134\n"]
} -match glob -result {1 {} {logic.tcl: vvp failed, see */icarus.log}}

test logic-2.6 {missing tool} -body {
    runLogic {} verilator
} -result {1 {} {logic.tcl: missing tool: verilator}}

test logic-2.7 {no sample after reset} -body {
    runLogic [dict create tiamesh_logic_reset_tb.out "samples = 0\nunknowns = 0\n"]
} -match glob -result {1 {} {logic.tcl: no sample after reset in */reset.log}}

test logic-2.8 {reset count missing} -body {
    runLogic [dict create tiamesh_logic_reset_tb.out "samples = 308\n"]
} -match glob -result {1 {} {logic.tcl: 0 lines 'unknowns = N' in */reset.log}}

file delete -force $tree

cleanupTests
