tiamesh tank search
.include $ROOT/cells/tiamesh_pair.spice
.include $ROOT/benches/drive.spice
.param detune=0.005 rtap=1m tank_c_a=50f tank_c_b=50f core_init=0 search_ac=0

* SUPPLY AND REFERENCE
Vcc vcc 0 {vdd}
xsink iref 0 bench_iref_sink

* ENABLES
Vbias_src bias_src 0 {vdd}
Vcore_src core_src 0 {core_init*vdd}
xdrive bias_src core_src bias_en bias_en_n core_en vcc 0 bench_enable_drive

* DEVICE UNDER TEST
xdut vcc 0 iref bias_en bias_en_n core_en vb pgate ca_p ca_n fa_p fa_n cb_p cb_n fb_p fb_n
+ tiamesh_core
xperiphery vcc 0 ca_p ca_n fa_p fa_n cb_p cb_n fb_p fb_n cm tap_p tap_n tiamesh_periphery
+ detune={detune} rtap={rtap} tank_c_a={tank_c_a} tank_c_b={tank_c_b}
.include $ROOT/benches/detune.spice

.options method=trap reltol=1e-4 rshunt=1e12
.end
