* tiamesh_pair: the core and the lumped network

.include $ROOT/cells/tiamesh_network.spice

* EVERYTHING AROUND THE CORE
* Kept apart so that a testbench can place the drawn core at its own top level, where probes
* inside the core reach its extracted netlist.
.subckt tiamesh_periphery VCC VSS ca_p ca_n fa_p fa_n cb_p cb_n fb_p fb_n cm tap_p tap_n
+ detune=0.005 tank_c_a=50f tank_c_b=50f line_scale_b=1 rtap=1m noise_sigma=0 noise_delay=1
xnet ca_p ca_n fa_p fa_n cb_p cb_n fb_p fb_n cm VSS tap_p tap_n tiamesh_network detune={detune}
+ tank_c_a={tank_c_a} tank_c_b={tank_c_b} line_scale_b={line_scale_b} rtap={rtap}
+ noise_sigma={noise_sigma} noise_delay={noise_delay}

* common node feed, 2.2 squares of rsil: about 16 ohm, 55 mV at both tails, which is peak-VCE margin
xfeed VCC cm VSS rsil w=10u l=22u
.ends tiamesh_periphery

* PAIR
.subckt tiamesh_pair VCC VSS IREF bias_en bias_en_n core_en ca_p ca_n cb_p cb_n cm tap_p tap_n
+ detune=0.005 tank_c_a=50f tank_c_b=50f rtap=1m noise_sigma=0 noise_delay=1
xcore VCC VSS IREF bias_en bias_en_n core_en vb pgate ca_p ca_n fa_p fa_n cb_p cb_n fb_p fb_n
+ tiamesh_core
xperiphery VCC VSS ca_p ca_n fa_p fa_n cb_p cb_n fb_p fb_n cm tap_p tap_n tiamesh_periphery
+ detune={detune} tank_c_a={tank_c_a} tank_c_b={tank_c_b} rtap={rtap} noise_sigma={noise_sigma}
+ noise_delay={noise_delay}
.ends tiamesh_pair
