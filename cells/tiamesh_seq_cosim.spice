.subckt tiamesh_seq VDD VSS PD CLK bias_en core_en READY
* VDD and VSS stay unconnected here. The bridges work against ground, with
* thresholds and levels from the deck's parameter vdd.

* INPUT BRIDGE
Ain [PD CLK] [pd_digital clk_digital] tiamesh_seq_adc
.model tiamesh_seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL IN ICARUS
* The make rule writes the absolute path of the compiled RTL into sim_args,
* because the deck may be run from any folder.
Artl [pd_digital clk_digital] [bias_digital core_digital ready_digital] tiamesh_seq_rtl
.model tiamesh_seq_rtl d_cosim simulation="ivlng" sim_args=["@COSIM_VVP@"] delay=10p

* OUTPUT BRIDGE
* The bridge drives its nodes ideally, so kit buffers must follow outside this subcircuit.
Aout [bias_digital core_digital ready_digital] [bias_en core_en READY] tiamesh_seq_dac
.model tiamesh_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.ends tiamesh_seq
