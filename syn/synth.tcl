package require json

# PATHS
set kit       $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty   $kit/lib/sg13g2_stdcell_typ_1p50V_25C.lib
set cell_deck $kit/spice/sg13g2_stdcell.spice
set out_dir   build/seq
set top       tiamesh_seq
set top_pins  {VDD VSS PD CLK bias_en core_en READY}
set supply    {VDD VSS}

file mkdir $out_dir

# SYNTHESIS
yosys read_liberty -lib $liberty
yosys read_slang --top $top rtl/tiamesh_seq.sv
yosys hierarchy -check -top $top
yosys setattr -set keep 1 t:sg13g2_lgcp_1
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

# Yosys cells left unmapped would have no transistor view.
yosys select -assert-none t:\$*
yosys select -assert-count 1 t:sg13g2_lgcp_1

yosys autoname
yosys write_verilog -noattr $out_dir/$top.v
yosys write_json $out_dir/$top.json

# KIT CELL PIN ORDER
# write_spice would take pin order from the Liberty cells, which differs from
# the kit's transistor netlists, so the instance lines are written here.
proc read_pin_order {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle

    set order [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            dict set order [lindex $words 1] [lrange $words 2 end]
        }
    }
    return $order
}

proc spice_name {text} {
    return [regsub -all {[^A-Za-z0-9_]} [string trimleft $text {\\$}] _]
}

set pin_order [read_pin_order $cell_deck]

# NET NAMES
set handle [open $out_dir/$top.json]
set netlist [json::json2dict [read $handle]]
close $handle
set module [dict get $netlist modules $top]

set bit_name [dict create 0 VSS 1 VDD]
set used_names [dict create VDD 1 VSS 1]

set port_names [dict keys [dict get $module ports]]
if {[lsort $port_names] ne [lsort [lrange $top_pins 2 end]]} {
    error "ports of $top are {$port_names}, expected {[lrange $top_pins 2 end]}"
}
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    if {[llength $bits] != 1} { error "port $port is [llength $bits] bits wide" }
    if {[dict exists $bit_name $bits]} {
        error "port $port shares its net with [dict get $bit_name $bits]"
    }
    dict set bit_name $bits $port
    dict set used_names $port 1
}

# Visible names are preferred over Yosys's own, and every name stays unique.
set netnames [dict get $module netnames]
foreach hidden {0 1} {
    dict for {name info} $netnames {
        if {[dict get $info hide_name] != $hidden} continue
        set bits [dict get $info bits]
        set index 0
        foreach bit $bits {
            if {![dict exists $bit_name $bit] && [string is integer -strict $bit]} {
                set base [spice_name $name]
                if {[llength $bits] > 1} { append base _$index }
                set candidate $base
                set suffix 1
                while {[dict exists $used_names $candidate]} {
                    set candidate ${base}_[incr suffix]
                }
                dict set bit_name $bit $candidate
                dict set used_names $candidate 1
            }
            incr index
        }
    }
}

# INSTANCES
set instances {}
dict for {cell info} [dict get $module cells] {
    set type [dict get $info type]
    if {![dict exists $pin_order $type]} {
        error "cell $cell is $type, which the kit's transistor netlist does not define"
    }
    set connections [dict get $info connections]
    set nets {}
    foreach pin [dict get $pin_order $type] {
        if {$pin in $supply} {
            lappend nets $pin
        } elseif {[dict exists $connections $pin]} {
            set bit [lindex [dict get $connections $pin] 0]
            if {![dict exists $bit_name $bit]} {
                error "pin $pin of $cell is tied to '$bit'"
            }
            lappend nets [dict get $bit_name $bit]
        } elseif {[dict get $info port_directions $pin] eq "output"} {
            lappend nets [spice_name ${cell}_$pin]_open
        } else {
            error "input $pin of $cell is not connected"
        }
    }
    dict for {pin bits} $connections {
        if {$pin ni [dict get $pin_order $type]} {
            error "pin $pin of $cell is not in the kit's $type subcircuit"
        }
    }
    lappend instances "X[spice_name $cell] $nets $type"
}

# SUBCIRCUIT
set handle [open $out_dir/$top.spice w]
puts $handle "* $top in sg13g2_stdcell cells, written by syn/synth.tcl"
puts $handle ".subckt $top $top_pins"
foreach line [lsort $instances] { puts $handle $line }
puts $handle ".ends $top"
close $handle
