#!/usr/bin/env tclsh
namespace eval loop {
    variable pi [expr {acos(-1.0)}]
    variable gateNode loop_gate
    variable tailTolerance 0.10   ;# tail current against the unbroken netlist
}

# NETLIST BREAK

# Joins continuation lines, so each element is one line.
proc loop::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The schematic netlist keeps the mirror as its own subcircuit; the extracted
# core is flat and prefixes the mirror's nets with its instance name.
proc loop::scope {lines} {
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+tiamesh_mirror\s} $line]} {
            return [list tiamesh_mirror ref xdut.xm.]
        }
    }
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+tiamesh_core\s} $line]} {
            return [list tiamesh_core xm_ref xdut.]
        }
    }
    error "netlist holds neither subcircuit tiamesh_mirror nor tiamesh_core"
}

# Moves the gate of the one MOS device on the reference net to a new node and
# puts the probe between them. Fingers drawn as separate devices are one
# device when they share model, drain-source pair and bulk.
proc loop::break_netlist {text} {
    variable gateNode
    set lines [logical_lines $text]
    lassign [scope $lines] subckt net prefix

    set inside 0
    set first -1
    set last -1
    set groups [dict create]
    set index 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" $line]} {
            set inside 1
            set first $index
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
            set last $index
        } elseif {$inside && [regexp -nocase {^[xm]} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set model [lsearch -inline -regexp -nocase [lrange $words 5 end] {^sg13_(lv|hv)_[np]mos$}]
            if {$model ne "" && [llength $words] >= 6 && [lindex $words 5] eq $model} {
                lassign [lrange $words 1 4] drain gate source bulk
                if {$gate eq $net} {
                    set key [list [string tolower $model] [lsort [list $drain $source]] $bulk]
                    dict lappend groups $key $index
                }
            }
        }
        incr index
    }
    if {$first < 0 || $last < 0} {
        error "subcircuit $subckt is not closed by .ends"
    }
    if {[dict size $groups] != 1} {
        set found [lmap key [dict keys $groups] {
            lmap i [dict get $groups $key] {lindex [regexp -all -inline {\S+} [lindex $lines $i]] 0}
        }]
        error "[dict size $groups] MOS devices have their gate on net $net in $subckt (found: [join $found {, }]);\
            the loop break needs exactly one"
    }

    set members [lindex [dict values $groups] 0]
    foreach i $members {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        lset words 2 $gateNode
        lset lines $i [join $words]
    }
    set probe [list \
        "vloop_probe $gateNode $net dc 0 ac {loop_v}" \
        "iloop_probe 0 $net dc 0 ac {loop_i}"]
    set lines [linsert $lines $last {*}$probe]
    set names [lmap i $members {lindex [regexp -all -inline {\S+} [lindex $lines $i]] 0}]
    return [dict create text [join $lines \n] prefix $prefix net $net devices $names]
}

# LOOP GAIN

# Tian's two injections combined as Middlebrook's general formula. The
# voltage run gives Tv = -vy/vx (vx on the gate side, vy on the reference
# side); the current run, with its source into the reference node, gives
# Ti = iy/ix, where ix is the probe current towards the gate and iy = 1 - ix.
# Each argument is a list of {re im} pairs, one a frequency.
proc loop::return_ratio {vx vy ix} {
    if {[llength $vx] != [llength $vy] || [llength $vx] != [llength $ix]} {
        error "injection runs differ in length"
    }
    set result {}
    foreach x $vx y $vy i $ix {
        lassign $x xr xi
        lassign $y yr yi
        lassign $i ir ii
        set tv [Divide [list [expr {-$yr}] [expr {-$yi}]] [list $xr $xi]]
        set ti [Divide [list [expr {1.0 - $ir}] [expr {-$ii}]] [list $ir $ii]]
        lassign [Multiply $tv $ti] pr pi
        lassign $tv vr vi
        lassign $ti cr ci
        lappend result [Divide [list [expr {$pr - 1.0}] $pi] \
            [list [expr {$vr + $cr + 2.0}] [expr {$vi + $ci}]]]
    }
    return $result
}

proc loop::Multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loop::Divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by zero in the loop-gain formula"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Crossover, phase margin and the gain at the first frequency from T. The
# phase is unwrapped from the lowest frequency; a loop whose gain never
# falls through 1 has no margin.
proc loop::margin {freqs ratio} {
    variable pi
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $ratio]} {
        error "need at least two frequencies with one loop-gain point each"
    }
    set magnitudes [lmap t $ratio {lassign $t r i; expr {hypot($r, $i)}}]
    set phases {}
    set previous {}
    foreach t $ratio {
        lassign $t r i
        set phase [expr {atan2($i, $r) * 180.0 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    set dc [lindex $magnitudes 0]
    if {!($dc > 1.0)} {
        error "loop gain [format %.4g $dc] at [format %.4g [lindex $freqs 0]] Hz is not above 1"
    }
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set ma [lindex $magnitudes $k-1]
        set mb [lindex $magnitudes $k]
        if {$ma >= 1.0 && $mb < 1.0} {
            set fa [lindex $freqs $k-1]
            set fb [lindex $freqs $k]
            set s [expr {log($ma) / (log($ma) - log($mb))}]
            set crossover [expr {exp(log($fa) + $s * (log($fb) - log($fa)))}]
            set phase [expr {[lindex $phases $k-1] + $s * ([lindex $phases $k] - [lindex $phases $k-1])}]
            return [dict create crossover_hz $crossover phase_margin_deg [expr {180.0 + $phase}] \
                dc_gain_db [expr {20.0 * log10($dc)}]]
        }
    }
    error "loop gain stays above 1 up to [format %.4g [lindex $freqs end]] Hz"
}

# DATA FILE

# Reads the wrdata table of the two injections: frequency, then vx, vy and
# ix as real and imaginary columns.
proc loop::read_table {path} {
    set names {frequency vx_re vx_im vy_re vy_im ix_re ix_im}
    if {![file isfile $path]} {
        error "loop table $path: not found"
    }
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "loop table $path: header \"$header\", expected \"$names\""
    }
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set table [dict create freqs {} vx {} vy {} ix {}]
    set previous 0.0
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "loop table $path: row \"$line\" has [llength $fields] fields"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "loop table $path: field \"$field\" is not a number"
            }
        }
        lassign $fields f xr xi yr yi ir ii
        if {!($f > $previous)} {
            error "loop table $path: frequency $f does not increase"
        }
        set previous $f
        dict lappend table freqs [expr {double($f)}]
        dict lappend table vx [list $xr $xi]
        dict lappend table vy [list $yr $yi]
        dict lappend table ix [list $ir $ii]
    }
    if {[llength [dict get $table freqs]] < 2} {
        error "loop table $path: fewer than two rows"
    }
    return $table
}

proc loop::figures {path} {
    set table [read_table $path]
    set ratio [return_ratio [dict get $table vx] [dict get $table vy] [dict get $table ix]]
    return [margin [dict get $table freqs] $ratio]
}

# SIMULATION

proc loop::Slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc loop::Spit {path text} {
    set chan [open $path w]
    puts $chan $text
    close $chan
}

# The macro's DC load on the collectors, bias on and both tails enabled.
proc loop::bench {header netlist} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist] {* helper loop break
.include @HEADER@
.include @NETLIST@
.param loop_v=1 loop_i=0

vsupply vcc 0 {vdd}
vbias_en bias_en 0 {vdd}
vbias_en_n bias_en_n 0 0
vcore_en core_en 0 {vdd}

iref_ideal 0 ref_diode 100u
xref_diode ref_diode ref_diode 0 0 sg13_lv_nmos w=10u l=1u ng=2
xref_sink iref ref_diode 0 0 sg13_lv_nmos w=10u l=1u ng=2

xdut vcc 0 iref bias_en bias_en_n core_en vb pgate
+ col_a col_a col_a col_a col_b col_b col_b col_b tiamesh_core

vsense_a col_common col_a 0
vsense_b col_common col_b 0
xfeed vcc col_common 0 rsil w=20u l=18.8u
.options rshunt=1e12
}]
}

# Runs ngspice on a deck in dir and returns its output, failing on an error.
# Printed values are read from standard output alone, because ngspice's notes on standard
# error can land in the middle of a printed line when both go to one file.
proc loop::ngspice {dir deck} {
    set log [file rootname $deck].log
    set notes [file rootname $deck].err
    if {[catch {exec ngspice -b $deck > $log 2> $notes} message]} {
        error "ngspice on $deck failed: $message (see [file join $dir $log] and [file join $dir $notes])"
    }
    set output [Slurp $log]
    # A singular matrix that gmin stepping then resolves is no failure, and one it cannot
    # resolve ends in a failed stepping or a no-convergence error.
    foreach text [list $output [Slurp $notes]] {
        if {[regexp -line {^.*(Error|error:|stepping failed|Timestep too small).*$} $text line]} {
            error "ngspice on $deck: $line (see [file join $dir $log] and [file join $dir $notes])"
        }
    }
    return $output
}

proc loop::value {output name deck} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "$deck printed no value for $name"
    }
    return $value
}

proc loop::run {dir header netlist} {
    variable tailTolerance
    variable gateNode
    set broken [break_netlist [Slurp $netlist]]
    Spit [file join $dir loop_cells.spice] [dict get $broken text]
    set prefix [dict get $broken prefix]
    set net [dict get $broken net]

    # unbroken operating point, for the tail check
    Spit [file join $dir loop_op.sp] "[bench $header $netlist]
.control
set num_threads=1
op
let tail_ma = 1e3 * i(vsense_a)
print tail_ma
.endc
.end"

    Spit [file join $dir loop.sp] "[bench $header loop_cells.spice]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let tail_ma = 1e3 * i(vsense_a)
print tail_ma
ac dec 40 100k 100g
let vx = v(${prefix}$gateNode)
let vy = v(${prefix}$net)
alterparam loop_v=0
alterparam loop_i=1
reset
ac dec 40 100k 100g
let ix = -i(v.${prefix}vloop_probe)
let vx_re = real(ac1.vx)
let vx_im = imag(ac1.vx)
let vy_re = real(ac1.vy)
let vy_im = imag(ac1.vy)
let ix_re = real(ix)
let ix_im = imag(ix)
wrdata loop.dat vx_re vx_im vy_re vy_im ix_re ix_im
.endc
.end"

    set pwd [pwd]
    cd $dir
    try {
        set reference [value [ngspice $dir loop_op.sp] tail_ma loop_op.sp]
        set tail [value [ngspice $dir loop.sp] tail_ma loop.sp]
    } finally {
        cd $pwd
    }
    if {!($reference > 0.1)} {
        error "the unbroken netlist carries [format %.4g $reference] mA a tail, the bias is not on"
    }
    if {abs($tail / $reference - 1.0) > $tailTolerance} {
        error "tail current [format %.4g $tail] mA with the probe in place against [format %.4g $reference] mA\
            without it: the break at [join [dict get $broken devices] {, }] leaves the loop open or wrong"
    }
    set result [figures [file join $dir loop.dat]]
    dict set result tail_ma $tail
    dict set result tail_ratio [expr {$tail / $reference}]
    return $result
}

proc loop::main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; run this bench through signoff"
        }
    }
    set figures [run $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    dict set figures crossover_mhz [expr {[dict get $figures crossover_hz] * 1e-6}]
    dict unset figures crossover_hz
    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main} figures]} {
        puts stderr "loop.tcl: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = [format %.9g $value]"
    }
}
