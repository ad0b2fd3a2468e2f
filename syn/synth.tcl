# PATHS
set kit       $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty   $kit/lib/sg13g2_stdcell_typ_1p50V_25C.lib
set out_dir   build/seq
set top       tiamesh_seq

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
