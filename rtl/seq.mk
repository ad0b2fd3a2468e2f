SEQ_BUILD   := build/seq
SEQ_KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_RTL     := rtl/tiamesh_seq.sv
SEQ_WRAPPER := rtl/tiamesh_seq_cosim.sv
SEQ_GATE    := $(SEQ_BUILD)/sg13g2_lgcp_1.v
SEQ_VVP     := $(SEQ_BUILD)/tiamesh_seq_cosim.vvp
SEQ_DEFAULT_GOAL := $(.DEFAULT_GOAL)

.PHONY: seq-syn seq-cosim seq-lint seq-sim

seq-syn: $(SEQ_BUILD)/tiamesh_seq.v $(SEQ_BUILD)/tiamesh_seq.spice

seq-cosim: $(SEQ_BUILD)/tiamesh_seq_cosim.spice

# SYNTHESIS
$(SEQ_BUILD)/tiamesh_seq.v: $(SEQ_RTL) syn/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log -c syn/synth.tcl

# ROUTED NETLIST
# The transistor-level testbenches simulate the routed cells, so the stock flow runs in the build.
$(SEQ_BUILD)/tiamesh_seq.spice: $(SEQ_RTL) $(wildcard flow/*)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(SEQ_BUILD)
	env -u SIGNOFF_DIR tclsh flow/flow.tcl
	cp build/flow/tiamesh_seq.spice $@

# KIT CLOCK-GATE MODEL
# Only the clock gate and its latch primitive are taken from the kit's Verilog,
# because Icarus and Verilator report every specify block of the full library.
$(SEQ_GATE): $(SEQ_KIT)/verilog/sg13g2_stdcell.v $(SEQ_KIT)/verilog/sg13g2_udp.v
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(SEQ_BUILD)
	{ echo '`timescale 1ns/10ps'; \
	  awk '/^module sg13g2_lgcp_1 /,/^endmodule/' $(SEQ_KIT)/verilog/sg13g2_stdcell.v; \
	  awk '/^primitive ihp_latch /,/^endprimitive/' $(SEQ_KIT)/verilog/sg13g2_udp.v; } > $@.tmp
	grep -q '^endmodule' $@.tmp && grep -q '^endprimitive' $@.tmp
	mv $@.tmp $@

# CO-SIMULATION VIEW
$(SEQ_VVP): $(SEQ_WRAPPER) $(SEQ_RTL) $(SEQ_GATE)
	iverilog -g2012 -Wall -s tiamesh_seq_cosim -o $@ $^

$(SEQ_BUILD)/tiamesh_seq_cosim.spice: cells/tiamesh_seq_cosim.spice $(SEQ_VVP)
	sed 's|@COSIM_VVP@|$(abspath $(SEQ_VVP))|' $< > $@
	! grep -q '@COSIM_VVP@' $@

# LINT
seq-lint: $(SEQ_GATE)
	iverilog -g2012 -Wall -s tiamesh_seq_cosim -o /dev/null $(SEQ_WRAPPER) $(SEQ_RTL) $(SEQ_GATE)
	verilator --lint-only -Wall --top-module tiamesh_seq rtl/seq_lint.vlt $(SEQ_RTL) $(SEQ_GATE)
	verilator --lint-only -Wall --top-module tiamesh_seq_cosim rtl/seq_lint.vlt $(SEQ_WRAPPER) $(SEQ_RTL) $(SEQ_GATE)

# RTL AND NETLIST BENCH
seq-sim: $(SEQ_GATE) $(SEQ_BUILD)/tiamesh_seq.v
	iverilog -g2012 -Wall -s tiamesh_seq_tb -o $(SEQ_BUILD)/tiamesh_seq_tb.vvp \
	  tests/cases/seq/tiamesh_seq_tb.sv $(SEQ_RTL) $(SEQ_GATE)
	vvp -n $(SEQ_BUILD)/tiamesh_seq_tb.vvp | tee $(SEQ_BUILD)/tiamesh_seq_tb.log
	grep -q '^checks: [0-9]* passed, 0 failed$$' $(SEQ_BUILD)/tiamesh_seq_tb.log
	iverilog -g2012 -DGATE_LEVEL -s tiamesh_seq_tb -o $(SEQ_BUILD)/tiamesh_seq_tb_netlist.vvp \
	  tests/cases/seq/tiamesh_seq_tb.sv $(SEQ_BUILD)/tiamesh_seq.v \
	  -l $(SEQ_KIT)/verilog/sg13g2_stdcell.v -l $(SEQ_KIT)/verilog/sg13g2_udp.v \
	  2> $(SEQ_BUILD)/tiamesh_seq_tb_netlist.iverilog.log
	vvp -n $(SEQ_BUILD)/tiamesh_seq_tb_netlist.vvp | tee $(SEQ_BUILD)/tiamesh_seq_tb_netlist.log
	grep -q '^checks: [0-9]* passed, 0 failed$$' $(SEQ_BUILD)/tiamesh_seq_tb_netlist.log

# The including Makefile keeps its own default goal.
.DEFAULT_GOAL := $(SEQ_DEFAULT_GOAL)
