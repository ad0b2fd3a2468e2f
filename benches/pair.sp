tiamesh pair testbench
.include $ROOT/cells/tiamesh_pair.spice
.include $ROOT/benches/drive.spice
.param detune=0.005 noise_sigma=0 rtap=1m tank_c_a=50f tank_c_b=50f core_init=0 search_ac=0

* SUPPLY AND REFERENCE
Vcc vcc 0 {vdd}
xsink iref 0 bench_iref_sink

* ENABLES
* The bias is on from the operating point; the tails start at 100 ps.
Vbias_src bias_src 0 {vdd}
Vcore_src core_src 0 pulse({core_init*vdd} {vdd} 100p 50p 50p 100n 200n)
xdrive bias_src core_src bias_en bias_en_n core_en vcc 0 bench_enable_drive

* DEVICE UNDER TEST
* The pair as tiamesh_pair joins it, with the core at the top level so that the tail probes
* reach the extracted core.
xdut vcc 0 iref bias_en bias_en_n core_en vb pgate ca_p ca_n fa_p fa_n cb_p cb_n fb_p fb_n
+ tiamesh_core
xperiphery vcc 0 ca_p ca_n fa_p fa_n cb_p cb_n fb_p fb_n cm tap_p tap_n tiamesh_periphery
+ detune={detune} rtap={rtap} tank_c_a={tank_c_a} tank_c_b={tank_c_b}
.include $ROOT/benches/detune.spice

* With the tails off, one mismatch sample of the drawn core found no operating point at all, and
* another netlist settled with vb at 0.49 V, so the solver starts vb near its working level.
.nodeset v(vb)=1.17

* START-UP NOISE
.include $ROOT/benches/startup_noise.spice

* The trapezoidal rule adds no numerical damping, so at 0.25 ps (31 steps a cycle) it keeps f0
* within 0.2 % and the swing within 0.5 % of a 0.1 ps Gear run, where 0.2 ps Gear loses 0.4 %
* and 0.9 % (design notes, section CI time). The swing creeps for about 3 ns after the start,
* so the run ends at 3.5 ns and pair.tcl checks that its final window has settled.
* Ten times ngspice's default gmin: one mismatch sample at fast process, 1.6 V, -20 C stopped
* on a timestep too small in a core HBT without it, and the figures of the others move by less
* than 0.1 % (design notes, section A mismatch sample stopped under the trapezoidal rule).
.options method=trap reltol=1e-4 rshunt=1e12 gmin=1e-11
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

save v(ca_p) v(ca_n) v(cb_p) v(cb_n) v(core_en) v(xdut.ea) v(xdut.eb)
+ v(xdut.xm.emitter_a0) v(xdut.xm.emitter_b0)
tran 0.25p 3.5n 0 0.25p
let vda = v(ca_p)-v(ca_n)
let vdb = v(cb_p)-v(cb_n)
let core_en = v(core_en)
let vce_a_p = v(ca_p)-v(xdut.ea)
let vce_a_n = v(ca_n)-v(xdut.ea)
let vce_b_p = v(cb_p)-v(xdut.eb)
let vce_b_n = v(cb_n)-v(xdut.eb)
let vce_tail_a = v(xdut.ea)-v(xdut.xm.emitter_a0)
let vce_tail_b = v(xdut.eb)-v(xdut.xm.emitter_b0)
wrdata pair.dat vda vdb core_en vce_a_p vce_a_n vce_b_p vce_b_n vce_tail_a vce_tail_b
.endc
.end
