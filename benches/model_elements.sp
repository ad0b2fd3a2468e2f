tiamesh model block runs
.include $ROOT/cells/tiamesh_pair.spice
.include $ROOT/benches/drive.spice
.param detune=0.005 noise_sigma=0 rtap=1g tank_c_a=50f tank_c_b=50f core_init=0 search_ac=0
.param quiet_a=1a quiet_b=1a gstep=0 cstep=0 rtap_join=1m elements=1
.csparam elements_set={elements}

* SUPPLY AND REFERENCE
Vcc vcc 0 {vdd}
xsink iref 0 bench_iref_sink

* ENABLES
Vbias_src bias_src 0 {vdd}
Vcore_src core_src 0 pulse({core_init*vdd} {vdd} 100p 50p 50p 100n 200n)
xdrive bias_src core_src bias_en bias_en_n core_en vcc 0 bench_enable_drive

* DEVICE UNDER TEST
* The taps stay open, and a 0 V sense in A's positive collector carries the current of the
* two HBTs there.
xdut vcc 0 iref bias_en bias_en_n core_en vb pgate ca_p_core ca_n fa_p fa_n cb_p cb_n fb_p fb_n
+ tiamesh_core
Vsense_ca ca_p ca_p_core 0
xperiphery vcc 0 ca_p ca_n fa_p fa_n cb_p cb_n fb_p fb_n cm tap_p tap_n tiamesh_periphery
+ detune={detune} rtap={rtap} tank_c_a={tank_c_a} tank_c_b={tank_c_b}
.include $ROOT/benches/detune.spice

* ONE ELEMENT ALONE
* 10 pF from each collector of the other element to VSS holds it off with its bias in place.
Cquiet_a_p ca_p 0 {quiet_a}
Cquiet_a_n ca_n 0 {quiet_a}
Cquiet_b_p cb_p 0 {quiet_b}
Cquiet_b_n cb_n 0 {quiet_b}

* INJECTION AT B'S COLLECTORS
* A differential conductance step (in phase) and a capacitance step (quadrature) in turn, each
* up and down. The copy of the collector difference drives the capacitive sense, so nothing but
* the injected current reaches the element.
Ecopy copy 0 cb_p cb_n 1
Csense copy sense 1f
Vsense sense 0 0
Vconductance inject_g 0 pwl(0 0 1.5n 0 1.51n {gstep} 1.8n {gstep} 1.81n {-gstep} 2.1n {-gstep}
+ 2.11n 0)
Vcapacitance inject_c 0 pwl(0 0 2.1n 0 2.11n {cstep} 2.4n {cstep} 2.41n {-cstep} 2.7n {-cstep}
+ 2.71n 0)
Binject cb_n cb_p I = v(inject_g)*(v(cb_p)-v(cb_n)) + v(inject_c)*i(Vsense)

* JOIN
* The network alone on nodes of its own, with the common-node feed, for the admittance that
* joining the taps adds. Its ports carry no current outside the AC runs.
xjoin j_ca_p j_ca_n j_fa_p j_fa_n j_cb_p j_cb_n j_fb_p j_fb_n j_cm 0 j_tap_p j_tap_n tiamesh_network
+ detune={detune} tank_c_a={tank_c_a} tank_c_b={tank_c_b} rtap={rtap_join}
xjoin_feed 0 j_cm 0 rsil w=10u l=22u
Ijoin_a j_ca_n j_ca_p dc 0 ac 0
Ijoin_b j_cb_n j_cb_p dc 0 ac 0

* START-UP NOISE
.include $ROOT/benches/startup_noise.spice

.options method=trap reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* LINE IMPEDANCE
* From the ratio of the tap section's series L, Z0 sin(pi/8)/w0, to its shunt C,
* tan(pi/16)/(w0 Z0). model.tcl reads it from network.txt.
let z0_network = sqrt(@l.xperiphery.xnet.xap.xtap.l1[inductance]/@c.xperiphery.xnet.xap.xtap.c1[capacitance]*tan(pi/16)/sin(pi/8))
echo "z0_ohm = $&z0_network" > network.txt

* join, taps closed and open, differential currents into each element in turn
foreach resistance 1m 1g
  set taps = closed
  if $resistance > 1
    set taps = open
  end
  alterparam rtap_join=$resistance
  reset
  alter Ijoin_a ac=1
  alter Ijoin_b ac=0
  ac lin 61 110e9 140e9
  let za = v(j_ca_p)-v(j_ca_n)
  let zb = v(j_cb_p)-v(j_cb_n)
  wrdata join_model_{$taps}_a.dat za zb
  reset
  alter Ijoin_a ac=0
  alter Ijoin_b ac=1
  ac lin 61 110e9 140e9
  let za = v(j_ca_p)-v(j_ca_n)
  let zb = v(j_cb_p)-v(j_cb_n)
  wrdata join_model_{$taps}_b.dat za zb
end

* The join decides whether the pair can lock in phase at all, so it is run first and alone.
if elements_set > 0
  * element A alone
  alterparam quiet_b=10p
  reset
  save v(ca_p) v(ca_n) v(core_en) i(vsense_ca)
  tran 0.25p 1.6n 0 0.25p
  let vd = v(ca_p)-v(ca_n)
  let core_en = v(core_en)
  let vca = v(ca_p)
  let ica = i(vsense_ca)
  wrdata alone_a.dat vd core_en vca ica

  * element B alone, with the injection steps
  * At 0.25 ps the run stopped on a step too small near 2.9 ns at fast_hot, at a tail HBT of the
  * held element; 0.2 ps runs through.
  alterparam quiet_b=1a
  alterparam quiet_a=10p
  alterparam gstep=50u
  alterparam cstep=1
  reset
  save v(cb_p) v(cb_n) v(ca_p) v(ca_n) v(core_en) v(inject_g) v(inject_c)
  tran 0.2p 3n 0 0.2p
  let vd = v(cb_p)-v(cb_n)
  let vhold = v(ca_p)-v(ca_n)
  let core_en = v(core_en)
  let conductance = v(inject_g)
  let capacitance = v(inject_c)*1e-15
  wrdata alone_b.dat vd vhold core_en conductance capacitance
end
.endc
.end
