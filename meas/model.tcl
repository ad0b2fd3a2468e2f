#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require oscmeas
source [file join $here element.tcl]
source [file join $here loop.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable setDetune 0.005
    variable tapAngle [expr {acos(-1) / 8.0}]
    variable window 0.4e-9        ;# s, free-running window at the end of A's run
    variable pairWindow 1.2e-9    ;# s, locked window at the end of the pair's run
    variable growthLow 0.01       ;# share of the final swing where the growth fit starts
    variable growthHigh 0.1       ;# and where it ends
    variable settleBand 1.0       ;# dB, swing at READY against the settled swing
    variable phaseBand 1.0        ;# deg, phase at READY against the settled phase
    variable lockLimit 10.0       ;# deg, settled phase of an in-phase lock
    variable wakes 4
    variable joinCheck 125e9      ;# Hz, the network's design frequency

    # Injection schedule of benches/model_elements.sp: name, start and end of each step in s.
    variable schedule {
        nominal_early 1.2e-9 1.5e-9
        conductance_up 1.5e-9 1.8e-9
        conductance_down 1.8e-9 2.1e-9
        capacitance_up 2.1e-9 2.4e-9
        capacitance_down 2.4e-9 2.7e-9
        nominal_late 2.7e-9 3.0e-9
    }
    variable settle 0.1e-9
}

# DECKS

# A deck's text with every .include of $ROOT inlined and $ROOT replaced, because ngspice
# reads nested includes without the substitution that signoff makes for plain decks.
proc model::Expand {path} {
    variable root
    set lines {}
    foreach line [split [loop::Slurp $path] \n] {
        if {[regexp {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> name]} {
            lappend lines "* from $name" [Expand [file join $root $name]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

# The deck with signoff's header and netlist after its title, and parameters set. Probes
# into the mirror follow the extracted core's flat net names where the netlist is flat.
proc model::Deck {path header netlist parameters} {
    set text [Expand $path]
    if {[lindex [loop::scope [loop::logical_lines [loop::Slurp $netlist]]] 2] eq "xdut."} {
        set text [string map {xdut.xm. xdut.xm_} $text]
    }
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    dict for {name value} $parameters {
        if {![regsub -line "^(\\.param\\s.*\\m$name)=\\S+" $body "\\1=$value" body]} {
            error "$path sets no parameter $name"
        }
    }
    return "$title\n.include $header\n.include $netlist\n$body\n"
}

proc model::Simulate {dir name text} {
    loop::Spit [file join $dir $name.sp] $text
    set pwd [pwd]
    cd $dir
    try {
        loop::ngspice $dir $name.sp
    } finally {
        cd $pwd
    }
}

# ELEMENT FITS

# Fundamental amplitude over each cycle of freq from t0 to the end: {time amplitude} pairs.
proc model::Envelope {time value freq t0} {
    set period [expr {1.0 / $freq}]
    set end [lindex $time end]
    set envelope {}
    for {set t $t0} {$t + $period <= $end} {set t [expr {$t + $period}]} {
        lassign [oscmeas::phasor $time $value $freq $t [expr {$t + $period}]] real imaginary
        lappend envelope [list [expr {$t + 0.5 * $period}] [expr {hypot($real, $imaginary)}]]
    }
    return $envelope
}

# Exponential growth rate in 1/s, fitted to the cycles between growthLow and growthHigh of the
# final swing just before the envelope first passes growthHigh.
proc model::Growth {envelope swing} {
    variable growthLow
    variable growthHigh
    set high -1
    set index 0
    foreach point $envelope {
        if {[lindex $point 1] >= $growthHigh * $swing} {
            set high $index
            break
        }
        incr index
    }
    if {$high < 0} {
        error "the envelope never reaches [format %g [expr {100 * $growthHigh}]] % of the final swing"
    }
    set low $high
    while {$low > 0 && [lindex $envelope $low-1 1] >= $growthLow * $swing} {
        incr low -1
    }
    set points [lrange $envelope $low $high]
    if {[llength $points] < 4} {
        error "only [llength $points] cycles grow from [format %g [expr {100 * $growthLow}]] % to\
            [format %g [expr {100 * $growthHigh}]] % of the final swing, too few for a growth rate"
    }
    set n [llength $points]
    set st 0.0
    set sy 0.0
    foreach point $points {
        set st [expr {$st + [lindex $point 0]}]
        set sy [expr {$sy + log([lindex $point 1])}]
    }
    set tm [expr {$st / $n}]
    set ym [expr {$sy / $n}]
    set stt 0.0
    set sty 0.0
    foreach point $points {
        set dt [expr {[lindex $point 0] - $tm}]
        set stt [expr {$stt + $dt * $dt}]
        set sty [expr {$sty + $dt * (log([lindex $point 1]) - $ym)}]
    }
    set rate [expr {$sty / $stt}]
    if {!($rate > 0)} {
        error "the envelope does not grow"
    }
    return $rate
}

# Seed of dA/dt = growth A (1 - (A/A0)^n) that reaches 1 dB under A0 after startup seconds.
proc model::Seed {swing growth exponent startup} {
    variable settleBand
    set reached [expr {pow($swing * pow(10.0, -$settleBand / 20.0), $exponent)}]
    set final [expr {pow($swing, $exponent)}]
    set ratio [expr {$reached / ($final - $reached) * exp(-$growth * $exponent * $startup)}]
    return [expr {$swing * pow($ratio / (1.0 + $ratio), 1.0 / $exponent)}]
}

proc model::ElementA {folder} {
    variable window
    set waves [oscmeas::read [file join $folder alone_a.dat]]
    set time [oscmeas::column $waves time]
    set vd [oscmeas::column $waves vd]
    set enable [oscmeas::enable_time $time [oscmeas::column $waves core_en]]
    set t1 [lindex $time end]
    set t0 [expr {$t1 - $window}]
    set tone [oscmeas::tone $time $vd $t0 $t1]
    set freq [dict get $tone freq]
    set swing [dict get $tone amplitude]

    # Rtank = V1^2 / 2 P1 at one collector
    set vca [oscmeas::column $waves vca]
    set collector [oscmeas::tone $time $vca $t0 $t1]
    set delivered [expr {-[oscmeas::power $time $vca [oscmeas::column $waves ica] $freq $t0 $t1]}]
    if {!($delivered > 0)} {
        error "the HBTs of element A deliver no fundamental power"
    }
    return [dict create freq $freq swing $swing \
        rtank [expr {pow([dict get $collector amplitude], 2) / (2.0 * $delivered)}] \
        startup [expr {1e-9 * [oscmeas::startup $time $vd $enable $swing]}] \
        growth [Growth [Envelope $time $vd $freq $enable] $swing]]
}

# Element B's free-running state before the steps, and its admittance from them:
# [dG/dA dG/dw; dB/dA dB/dw] [dA; dw] = [g; b].
proc model::ElementB {folder} {
    variable schedule
    variable settle
    set waves [oscmeas::read [file join $folder alone_b.dat]]
    set time [oscmeas::column $waves time]
    set vd [oscmeas::column $waves vd]
    set enable [oscmeas::enable_time $time [oscmeas::column $waves core_en]]
    set steps [Steps $waves $schedule $settle]
    set nominal [dict get $steps nominal_early]
    set freq [dict get $nominal freq]
    set swing [dict get $nominal swing]

    set admittance [Admittance $steps $freq]
    set last [oscmeas::Before $time [lindex $schedule 1]]
    return [dict create freq $freq swing $swing \
        startup [expr {1e-9 * [oscmeas::startup [lrange $time 0 $last] [lrange $vd 0 $last] $enable $swing]}] \
        growth [Growth [Envelope $time $vd $freq $enable] $swing] \
        {*}[dict filter $admittance key gA gW bA bW]]
}

# MODEL RUN

proc model::Parameters {fit} {
    set lines {"module tiamesh_model_parameters;"}
    dict for {name value} $fit {
        lappend lines "  defparam tiamesh_model_tb.model.$name = [format %.12g $value];"
    }
    lappend lines endmodule
    return "[join $lines \n]\n"
}

proc model::RunModel {dir fit} {
    variable root
    set gate [file join $root build seq sg13g2_lgcp_1.v]
    if {![file isfile $gate]} {
        error "$gate is missing: run make all first"
    }
    loop::Spit [file join $dir model_parameters.sv] [Parameters $fit]
    set sources [list [file join $root benches model_tb.sv] [file join $dir model_parameters.sv] \
        [file join $root rtl tiamesh_pair_model.sv] [file join $root rtl tiamesh_seq.sv] $gate]
    set vvp [file join $dir model.vvp]
    if {[catch {exec iverilog -g2012 -s tiamesh_model_tb -s tiamesh_model_parameters -o $vvp \
            {*}$sources 2>@1} message]} {
        error "iverilog failed on the model testbench: $message"
    }
    if {[catch {exec vvp -n $vvp} output]} {
        error "vvp failed on the model testbench: $output"
    }
    loop::Spit [file join $dir model.log] $output
    return $output
}

# Worst PD-to-READY time over the wake-ups, and the settled phase. A wake-up whose READY rises
# before both swings are within settleBand of their settled values and the phase within
# phaseBand of an in-phase lock has no time, and then ready_ns has no value.
proc model::Wakes {output} {
    variable wakes
    variable settleBand
    variable phaseBand
    variable lockLimit
    if {![regexp -line {^wakes (\d+)$} $output -> count] || $count != $wakes} {
        error "the model testbench did not finish its $wakes wake-ups"
    }
    set worst 0.0
    set problems {}
    for {set wake 0} {$wake < $wakes} {incr wake} {
        if {![regexp -line "^wake $wake start_phase_deg (\\S+) pd_ns \\S+ ready_ns (\\S+) core_en_at_ready (\\d)$" \
                $output -> start ready core]
            || ![regexp -line "^wake $wake ready swing_a_v (\\S+) swing_b_v (\\S+) phase_deg (\\S+)$" \
                $output -> aReady bReady phaseReady]
            || ![regexp -line "^wake $wake settled swing_a_v (\\S+) swing_b_v (\\S+) phase_deg (\\S+)$" \
                $output -> aSettled bSettled phaseSettled]} {
            error "the model testbench printed no whole record of wake-up $wake"
        }
        foreach value [list $ready $aReady $bReady $phaseReady $aSettled $bSettled $phaseSettled] {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "wake-up $wake: \"$value\" is not a number"
            }
        }
        set fault {}
        if {!$core} {
            lappend fault "READY without core_en"
        }
        foreach name {A B} now [list $aReady $bReady] final [list $aSettled $bSettled] {
            if {!($now > 0 && $final > 0) || abs(20.0 * log10($now / $final)) > $settleBand} {
                lappend fault "swing $name [format %.4g $now] V against [format %.4g $final] V settled"
            }
        }
        if {abs($phaseSettled) > $lockLimit} {
            lappend fault "settled phase [format %.4g $phaseSettled] deg is no in-phase lock"
        }
        if {abs($phaseReady - $phaseSettled) > $phaseBand} {
            lappend fault "phase [format %.4g $phaseReady] deg against [format %.4g $phaseSettled] deg settled"
        }
        if {[llength $fault]} {
            lappend problems "wake-up $wake (start phase $start deg): READY rose with [join $fault {, }]"
        }
        set worst [expr {max($worst, $ready)}]
    }
    return [list $worst $phaseSettled $problems]
}

# Susceptances that the join adds to the in-phase and the out-of-phase mode.
proc model::FreeMode {join} {
    lassign [lmap y $join {lindex $y 1}] aa ab ba bb
    return [list [expr {0.5 * ($aa + $ab + $ba + $bb)}] [expr {0.5 * ($aa - $ab - $ba + $bb)}]]
}

# The closed form of the reference paper, the full phase difference in degrees.
proc model::ClosedForm {offset q rtank z0} {
    variable tapAngle
    set strength [expr {$q * pow($z0 * tan($tapAngle) / $rtank, 2)}]
    return [expr {2.0 * atan($offset * $strength) * 180.0 / acos(-1)}]
}

# TRANSISTORS

proc model::LockedPhase {folder} {
    variable pairWindow
    set waves [oscmeas::read [file join $folder pair.dat]]
    set time [oscmeas::column $waves time]
    set t1 [lindex $time end]
    set pair [oscmeas::pair $time [oscmeas::column $waves vda] [oscmeas::column $waves vdb] \
        [expr {$t1 - $pairWindow}] $t1]
    return [dict get $pair phase_deg]
}

proc model::main {} {
    variable root
    variable setDetune
    variable tapAngle
    variable joinCheck
    variable lockLimit
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; run this bench through signoff"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set detune $setDetune
    if {[info exists ::env(SIGNOFF_DETUNE)]} {
        set detune $::env(SIGNOFF_DETUNE)
    }
    if {![string is double -strict $detune]} {
        error "detune \"$detune\" is not a number"
    }

    # JOIN
    # The model lets the mode that the join loads less oscillate. Where that is the
    # out-of-phase mode, no in-phase lock can follow, and the element runs are not made.
    set deck [file join $root benches model_elements.sp]
    Simulate $dir model_join [Deck $deck $header $netlist [dict create detune $detune elements 0]]
    set z0 [oscmeas::line_impedance $dir]
    lassign [FreeMode [Join $dir model $joinCheck]] even odd
    set figures [dict create join_in_phase_ms [expr {1e3 * $even}] join_out_of_phase_ms [expr {1e3 * $odd}]]
    if {abs($odd) < abs($even)} {
        return [list $figures [list "the join loads the in-phase mode ([format %.4g $even] S) more\
            than the out-of-phase mode ([format %.4g $odd] S), so the pair cannot lock in phase and\
            the model is not run"]]
    }

    # BLOCK RUNS
    Simulate $dir model_elements [Deck $deck $header $netlist [dict create detune $detune elements 1]]
    set a [ElementA $dir]
    set b [ElementB $dir]

    # FIT
    set fa [dict get $a freq]
    set fb [dict get $b freq]
    set omega [expr {acos(-1) * ($fa + $fb)}]
    set rtank [dict get $a rtank]
    set bW [dict get $b bW]
    set q [expr {$omega * $bW * $rtank}]
    set stiffness [dict get $b gA]
    set join [Join $dir model [expr {0.5 * ($fa + $fb)}]]
    set stub [expr {4.0 * $z0 * tan($tapAngle)}]
    set ideal [list [list 0.0 [expr {-1.0 / $stub}]] [list 0.0 [expr {1.0 / $stub}]] \
        [list 0.0 [expr {1.0 / $stub}]] [list 0.0 [expr {-1.0 / $stub}]]]
    set fit [dict create FREQ_A_HZ $fa FREQ_B_HZ $fb \
        SWING_A_V [dict get $a swing] SWING_B_V [dict get $b swing] \
        GROWTH_A_PER_S [dict get $a growth] GROWTH_B_PER_S [dict get $b growth] \
        Q $q RTANK_OHM $rtank STIFFNESS_S_PER_V $stiffness \
        AM_PM_HZ_PER_V [expr {-[dict get $b bA] / $bW / (2.0 * acos(-1))}] \
        CONDUCTANCE_SLOPE_S_PER_HZ [expr {[dict get $b gW] * 2.0 * acos(-1)}] \
        Z0_OHM $z0 TAP_ANGLE_RAD $tapAngle]
    foreach element {A B} swing [list [dict get $a swing] [dict get $b swing]] \
            growth [list [dict get $a growth] [dict get $b growth]] \
            startup [list [dict get $a startup] [dict get $b startup]] {
        set exponent [expr {$stiffness * $swing / ($bW * $growth)}]
        dict set fit SEED_${element}_V [Seed $swing $growth $exponent $startup]
    }
    foreach name {AA AB BA BB} measured $join reference $ideal {
        dict set fit JOIN_${name}_RE [expr {[lindex $measured 0] - [lindex $reference 0]}]
        dict set fit JOIN_${name}_IM [expr {[lindex $measured 1] - [lindex $reference 1]}]
    }

    # MODEL AND SEQUENCER
    lassign [Wakes [RunModel $dir $fit]] ready phase problems
    set offset [expr {$fb / $fa - 1.0}]
    set figures [dict merge $figures [dict create \
        closed_form_deg [ClosedForm $offset $q $rtank $z0] \
        freq_a_ghz [expr {1e-9 * $fa}] freq_b_ghz [expr {1e-9 * $fb}] \
        offset_pct [expr {100.0 * $offset}] \
        swing_a_v [dict get $a swing] swing_b_v [dict get $b swing] \
        growth_a_per_ns [expr {1e-9 * [dict get $a growth]}] \
        growth_b_per_ns [expr {1e-9 * [dict get $b growth]}] \
        startup_a_ns [expr {1e9 * [dict get $a startup]}] \
        startup_b_ns [expr {1e9 * [dict get $b startup]}] \
        seed_a_v [dict get $fit SEED_A_V] seed_b_v [dict get $fit SEED_B_V] \
        q_loaded $q rtank_ohm $rtank stiffness_ms_per_v [expr {1e3 * $stiffness}] \
        am_pm_ghz_per_v [expr {1e-9 * [dict get $fit AM_PM_HZ_PER_V]}] \
        conductance_slope_ms_per_ghz [expr {1e12 * [dict get $fit CONDUCTANCE_SLOPE_S_PER_HZ]}] \
        join_conductance_ms [expr {1e3 * [dict get $fit JOIN_AA_RE]}]]]
    if {[llength $problems] == 0} {
        dict set figures ready_ns $ready
    } else {
        set problems [lmap problem $problems {string cat "no ready_ns: " $problem}]
    }

    # A settled phase outside an in-phase lock is no locked phase to compare.
    if {abs($phase) > $lockLimit} {
        lappend problems "no model_phase_deg: the model settles at [format %.4g $phase] deg"
        return [list $figures $problems]
    }
    dict set figures model_phase_deg $phase

    # TRANSISTORS' LOCKED PHASE
    # The model is compared with the transistors at typical alone, so only there does the
    # locked pair take its CPU time.
    if {$::env(SIGNOFF_CORNER) eq "tt"} {
        Simulate $dir pair [Deck [file join $root benches pair.sp] $header $netlist \
            [dict create detune $detune]]
        set measured [LockedPhase $dir]
        dict set figures transistor_phase_deg $measured
        dict set figures phase_error_deg [expr {abs([oscmeas::WrapDegrees [expr {$phase - $measured}]])}]
        if {$measured != 0.0} {
            dict set figures phase_ratio [expr {$phase / $measured}]
        }
    }
    return [list $figures $problems]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} result]} {
        puts stderr "model.tcl: $result"
        exit 1
    }
    lassign $result figures problems
    dict for {name value} $figures {
        puts "$name = [format %.9g $value]"
    }
    foreach problem $problems {
        puts stderr "model.tcl: $problem"
    }
}
