tiamesh_seq supply ramp with PD tied low, synthesised cells at transistor level, typical

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../../build/seq/tiamesh_seq.spice

.param vdd=1.5
.temp 27
.option reltol=1e-4 method=gear

* SUPPLIES
* VDD rises from 0 to 1.5 V in 1 us while PD is low, which the macro's rule forbids.
* The case shows what READY does without a power-on reset.
Vvdd VDD 0 pwl(0 0 1u {vdd})
Vvss VSS 0 0

* INPUTS
* The clock source keeps its full 1.5 V swing while the input cell's supply ramps.
Rpd VSS pd_pad 100
Xpd_in PD pd_pad VDD VSS sg13g2_buf_1
Vclk clk_source 0 pulse(0 {vdd} 9.5n 50p 50p 4.95n 10n)
Rclk clk_source clk_pad 100
Xclk_in CLK clk_pad VDD VSS sg13g2_buf_1

* SEQUENCER
Xseq VDD VSS PD CLK bias_en core_en READY tiamesh_seq

* OUTPUT LOADS
Xbias_out bias_out bias_en VDD VSS sg13g2_buf_2
Cbias bias_out 0 10f
Xcore_out core_out core_en VDD VSS sg13g2_buf_2
Ccore core_out 0 10f
Xready_out ready_out READY VDD VSS sg13g2_buf_2
Cready ready_out 0 10f

.control
set num_threads=1
tran 10p 1.2u

* OUTPUTS AGAINST HALF OF VDD
let ready_margin = v(READY) - v(VDD) / 2
let core_margin = v(core_en) - v(VDD) / 2
let bias_margin = v(bias_en) - v(VDD) / 2
meas tran ready_high when ready_margin=0 rise=1
meas tran core_high when core_margin=0 rise=1
meas tran bias_high when bias_margin=0 rise=1
meas tran vdd_at_ready find v(VDD) when ready_margin=0 rise=1
meas tran vdd_at_core find v(VDD) when core_margin=0 rise=1
meas tran vdd_at_bias find v(VDD) when bias_margin=0 rise=1
meas tran ready_final find v(READY) at=1.2u

wrdata seq_supply_ramp.txt v(VDD) v(CLK) v(bias_en) v(core_en) v(READY) v(xseq.release_sync_0) v(xseq.count) v(xseq.gated_clock)
.endc

.end
