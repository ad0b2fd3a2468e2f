* tiamesh: the macro, with its interface cells
* A testbench includes one view of tiamesh_seq beside this file: the routed cells
* (build/seq/tiamesh_seq.spice) or the RTL in d_cosim (build/seq/tiamesh_seq_cosim.spice).

.include $ROOT/cells/tiamesh_pair.spice

.subckt tiamesh VCC VDD VSS IREF PD CLK READY detune=0.005 tank_c_a=50f tank_c_b=50f
+ noise_sigma=0 noise_delay=1

* INPUT CELLS
xpd_in pd_in PD VDD VSS sg13g2_buf_1
xclk_in clk_in CLK VDD VSS sg13g2_buf_1

* SEQUENCER
xseq VDD VSS pd_in clk_in bias_raw core_raw ready_raw tiamesh_seq

* ENABLE AND FLAG DRIVERS
xbias_buf bias_en bias_raw VDD VSS sg13g2_buf_2
xbias_inv bias_en_n bias_en VDD VSS sg13g2_inv_1
xcore_buf core_en core_raw VDD VSS sg13g2_buf_2
xready_buf READY ready_raw VDD VSS sg13g2_buf_2

* PAIR
xpair VCC VSS IREF bias_en bias_en_n core_en ca_p ca_n cb_p cb_n cm tap_p tap_n tiamesh_pair
+ detune={detune} tank_c_a={tank_c_a} tank_c_b={tank_c_b} noise_sigma={noise_sigma}
+ noise_delay={noise_delay}
.ends tiamesh
