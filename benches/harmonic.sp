tiamesh second-harmonic testbench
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
xdut vcc 0 iref bias_en bias_en_n core_en ca_p ca_n cb_p cb_n cm tap_p tap_n tiamesh_pair
+ detune={detune} rtap={rtap} tank_c_a={tank_c_a} tank_c_b={tank_c_b}
.include $ROOT/benches/detune.spice

* 50 OHM PORT AT THE COMMON NODE
* 30 x 30 um cmim, 1.3 pF: under 1 ohm at 250 GHz
xport_cap cm port cap_cmim w=30u l=30u
Rport port 0 50

* START-UP NOISE
.include $ROOT/benches/startup_noise.spice

* The trapezoidal rule at 0.2 ps, 20 steps a cycle of the second harmonic (design notes, section
* CI time).
.options method=trap reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

save v(ca_p) v(ca_n) v(port)
tran 0.2p 2.6n 0 0.2p
let vda = v(ca_p)-v(ca_n)
let vport = v(port)
wrdata harmonic.dat vda vport
.endc
.end
