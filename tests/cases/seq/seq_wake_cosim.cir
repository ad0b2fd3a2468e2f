tiamesh_seq wake-up and power-down, RTL in d_cosim with transistor-level buffers, typical

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../../build/seq/tiamesh_seq_cosim.spice

.param vdd=1.5
.temp 27
.option reltol=1e-4 method=gear

* SUPPLIES
Vvdd VDD 0 {vdd}
Vvss VSS 0 0

* INPUTS
* Rising clock edges sit 0.5 ns before PD falls, the slow case for READY.
Vpd pd_source 0 pulse({vdd} 0 20n 50p 50p 60n 200n)
Rpd pd_source pd_pad 100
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
tran 5p 110n

* PD FALL
meas tran pd_fall when v(PD)=0.75 fall=1
meas tran bias_rise when v(bias_en)=0.75 rise=1
meas tran core_rise when v(core_en)=0.75 rise=1
meas tran ready_rise when v(READY)=0.75 rise=1
let bias_delay = bias_rise - pd_fall
let core_delay = core_rise - pd_fall
let ready_delay = ready_rise - pd_fall
print bias_delay core_delay ready_delay

* PD RISE
meas tran pd_rise when v(PD)=0.75 rise=1
meas tran bias_fall when v(bias_en)=0.75 fall=1
meas tran core_fall when v(core_en)=0.75 fall=1
meas tran ready_fall when v(READY)=0.75 fall=1
let bias_off = bias_fall - pd_rise
let core_off = core_fall - pd_rise
let ready_off = ready_fall - pd_rise
print bias_off core_off ready_off

wrdata seq_wake_cosim.txt v(PD) v(CLK) v(bias_en) v(core_en) v(READY)
.endc

.end
