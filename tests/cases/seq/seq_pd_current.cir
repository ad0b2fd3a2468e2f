tiamesh_seq power-down supply current, synthesised cells at transistor level, fast corner

.lib cornerMOSlv.lib mos_ff
.include sg13g2_stdcell.spice
.include ../../../build/seq/tiamesh_seq.spice

.param vdd=1.6
.temp 85
.option reltol=1e-4 method=gear

* SUPPLIES
* The sequencer, its input cells and the output loads have sources of their own,
* so that each current can be read separately. All three sit at vdd.
Vvdd VDD 0 {vdd}
Vvdd_in VDD_IN 0 {vdd}
Vvdd_out VDD_OUT 0 {vdd}
Vvss VSS 0 0

* INPUTS
* The clock is held low for the first 100 ns, so that leakage can be read apart
* from the current drawn by the running clock.
Vpd pd_source 0 {vdd}
Rpd pd_source pd_pad 100
Xpd_in PD pd_pad VDD_IN VSS sg13g2_buf_1
Vclk clk_source 0 pulse(0 {vdd} 100n 50p 50p 4.95n 10n)
Rclk clk_source clk_pad 100
Xclk_in CLK clk_pad VDD_IN VSS sg13g2_buf_1

* SEQUENCER
Xseq VDD VSS PD CLK bias_en core_en READY tiamesh_seq

* OUTPUT LOADS
Xbias_out bias_out bias_en VDD_OUT VSS sg13g2_buf_2
Cbias bias_out 0 10f
Xcore_out core_out core_en VDD_OUT VSS sg13g2_buf_2
Ccore core_out 0 10f
Xready_out ready_out READY VDD_OUT VSS sg13g2_buf_2
Cready ready_out 0 10f

.control
set num_threads=1
tran 5p 250n

* CLOCK STOPPED
meas tran sequencer_leakage avg i(Vvdd) from=50n to=100n
meas tran input_leakage avg i(Vvdd_in) from=50n to=100n
let sequencer_leakage_ua = -sequencer_leakage * 1e6
let input_leakage_ua = -input_leakage * 1e6
print sequencer_leakage_ua input_leakage_ua

* CLOCK RUNNING, TEN PERIODS
meas tran sequencer_current avg i(Vvdd) from=150n to=250n
meas tran input_current avg i(Vvdd_in) from=150n to=250n
let sequencer_ua = -sequencer_current * 1e6
let input_ua = -input_current * 1e6
let total_ua = sequencer_ua + input_ua
print sequencer_ua input_ua total_ua

* OUTPUTS STAY LOW
meas tran bias_peak max v(bias_en) from=50n to=250n
meas tran core_peak max v(core_en) from=50n to=250n
meas tran ready_peak max v(READY) from=50n to=250n
meas tran gated_clock_peak max v(xseq.gated_clock) from=50n to=250n
.endc

.end
