tiamesh coupling testbench
.include $ROOT/cells/tiamesh_pair.spice
.include $ROOT/benches/drive.spice
.param detune=0.01 noise_sigma=0 rtap=1m tank_c_a=50f tank_c_b=50f core_init=0 search_ac=0
.param quiet_a=1a quiet_b=1a line_scale_b=1 tap_z0=30
.csparam supply={vdd}

* SUPPLY AND REFERENCE
Vcc vcc 0 {vdd}
xsink iref 0 bench_iref_sink

* ENABLES
Vbias_src bias_src 0 {vdd}
Vcore_src core_src 0 pulse({core_init*vdd} {vdd} 100p 50p 50p 100n 200n)
xdrive bias_src core_src bias_en bias_en_n core_en vcc 0 bench_enable_drive

* DEVICE UNDER TEST
* The pair as tiamesh_pair joins it, with a 0 V sense in A's positive collector, whose current
* is the collector current of the two HBTs there.
xdut vcc 0 iref bias_en bias_en_n core_en vb pgate ca_p_core ca_n fa_p fa_n cb_p cb_n fb_p fb_n
+ tiamesh_core
Vsense_ca ca_p ca_p_core 0
xperiphery vcc 0 ca_p ca_n fa_p fa_n cb_p cb_n fb_p fb_n cm tap_p tap_n tiamesh_periphery
+ detune={detune} rtap={rtap} tank_c_a={tank_c_a} tank_c_b={tank_c_b} line_scale_b={line_scale_b}
.include $ROOT/benches/detune.spice

* ONE ELEMENT ALONE
* 10 pF from each collector of one element to VSS (0.13 ohm at f0) holds it off and leaves its
* bias in place, so the other element runs alone and nothing pulls it through the common node.
* A differential short is not enough: the two elements' collector common modes then oscillate
* against each other through the common node near 125 GHz.
Cquiet_a_p ca_p 0 {quiet_a}
Cquiet_a_n ca_n 0 {quiet_a}
Cquiet_b_p cb_p 0 {quiet_b}
Cquiet_b_n cb_n 0 {quiet_b}

* START-UP NOISE
* Thermal-level currents, held 2 ps a sample, start the pair and are switched off at 1 ns, so
* that the window measures the deterministic locked phase to 0.001 deg. Left on, they move the
* zero-detune phase by about 0.0016 deg over a 4 ns window. The pair testbench keeps them on.
* An ideal switch serves because a behavioural source gated in time stalled the transient.
Ina_p 0 na_p trrandom(2 2p 0 {noise_sigma} 0)
Ina_n 0 na_n trrandom(2 2p 0 {noise_sigma} 0)
Inb_p 0 nb_p trrandom(2 2p 0 {noise_sigma} 0)
Inb_n 0 nb_n trrandom(2 2p 0 {noise_sigma} 0)
Rna_p na_p 0 10k
Rna_n na_n 0 10k
Rnb_p nb_p 0 10k
Rnb_n nb_n 0 10k
Vgate gate 0 pwl(0 1 1n 1 1.05n 0)
Sna_p na_p ca_p gate 0 noise_switch
Sna_n na_n ca_n gate 0 noise_switch
Snb_p nb_p cb_p gate 0 noise_switch
Snb_n nb_n cb_n gate 0 noise_switch
.model noise_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Iprobe_p 0 ca_p dc 0 ac 0
Idiff ca_n ca_p dc 0 ac 0

* TAP SECTION ALONE
* Shorted at the tap, a lossless copy of the tap section must read Z0 tan(pi/8) at f0. Its
* impedance is the network's, read from the network's own tap section below.
Itap 0 tap_in dc 0 ac 1
xtap tap_in 0 0 tiamesh_line_section z={tap_z0} theta=22.5 w0=7.853981634e11 q=1e6

.options method=trap reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* LINE IMPEDANCE
* The tap section's series L is Z0 sin(pi/8)/w0 and each shunt C tan(pi/16)/(w0 Z0), so Z0
* follows from their ratio. coupling.tcl reads it from network.txt.
let z0_network = sqrt(@l.xperiphery.xnet.xap.xtap.l1[inductance]/@c.xperiphery.xnet.xap.xtap.c1[capacitance]*tan(pi/16)/sin(pi/8))
echo "z0_ohm = $&z0_network" > network.txt
set z0_value = $&z0_network
alterparam tap_z0=$z0_value
reset

* thermal level at a collector, tails off
alter Iprobe_p ac=1
noise v(ca_p) Iprobe_p lin 1 125e9 125e9
* The noise plot's name depends on the analyses before it, so its value is kept in a variable.
let vn = onoise_spectrum
set noise_density = $&vn
ac lin 1 125e9 125e9
let zc = mag(v(ca_p))
* 2 ps samples, as in benches/startup_noise.spice
let sigma = $noise_density/zc*sqrt(1/(2*2e-12))/0.9003
let xtap = imag(v(tap_in))
let z0_tan = $z0_value*tan(pi/8)
echo "tap_reactance_ohm = $&xtap"
echo "z0_tan_ohm = $&z0_tan"
alterparam noise_sigma=$&sigma

* susceptance slope at A's collectors, taps open, core on, no detune load
alterparam rtap=1g
alterparam core_init=1
alterparam detune=0
reset
alter Idiff ac=1
ac lin 3 124e9 126e9
let ydiff = 1/(v(ca_p)-v(ca_n))
wrdata admittance.dat ydiff
alterparam core_init=0

* each element alone, taps open, at each sign of detune
* The offset over the last 0.6 ns of a 1.8 ns run is that of a 3 ns run to 1e-4 of itself.
* A positive detune loads A and a negative one B, so both elements run at both signs.
save v(ca_p) v(ca_n) v(cb_p) v(cb_n)
alterparam quiet_b=10p
foreach offset 0.01 -0.01
  set side = plus
  if $offset < 0
    set side = minus
  end
  alterparam detune=$offset
  reset
  tran 0.2p 1.8n 0 0.2p
  let vda = v(ca_p)-v(ca_n)
  wrdata alone_a_{$side}.dat vda
end
alterparam quiet_b=1a
alterparam quiet_a=10p
foreach offset 0.01 -0.01
  set side = plus
  if $offset < 0
    set side = minus
  end
  alterparam detune=$offset
  reset
  tran 0.2p 1.8n 0 0.2p
  let vdb = v(cb_p)-v(cb_n)
  wrdata alone_b_{$side}.dat vdb
end
alterparam quiet_a=1a

* Rtank in the locked pair at zero detune, and the phase floor
alterparam rtap=1m
alterparam detune=0
reset
save v(ca_p) v(ca_n) v(cb_p) v(cb_n) i(vsense_ca)
tran 0.2p 2.6n 0 0.2p
let vda = v(ca_p)-v(ca_n)
let vdb = v(cb_p)-v(cb_n)
let vca = v(ca_p)
let ica = i(vsense_ca)
wrdata locked_zero.dat vda vdb vca ica

* CLOSED-FORM COMPARISON
* The closed form is compared at typical alone (1.5 V, 27 C), so only there do the +-1 % locked
* runs and the half-step run take their CPU time.
let temperature = @rna_p[temp]
if (abs(supply - 1.5) < 1e-6) & (abs(temperature - 27) < 1e-6)
  alterparam detune=0.01
  reset
  save v(ca_p) v(ca_n) v(cb_p) v(cb_n)
  tran 0.2p 2.6n 0 0.2p
  let vda = v(ca_p)-v(ca_n)
  let vdb = v(cb_p)-v(cb_n)
  wrdata locked_plus.dat vda vdb

  alterparam detune=-0.01
  reset
  save v(ca_p) v(ca_n) v(cb_p) v(cb_n)
  tran 0.2p 2.6n 0 0.2p
  let vda = v(ca_p)-v(ca_n)
  let vdb = v(cb_p)-v(cb_n)
  wrdata locked_minus.dat vda vdb

  alterparam detune=0.01
  reset
  save v(ca_p) v(ca_n) v(cb_p) v(cb_n)
  tran 0.1p 2.6n 0 0.1p
  let vda = v(ca_p)-v(ca_n)
  let vdb = v(cb_p)-v(cb_n)
  wrdata locked_half.dat vda vdb

  * LINE-SCALED DETUNE
  * The former detune, all of B's lines scaled, with no tank load. 0.83 is the lines' share of
  * B's tank at typical, which only sizes the offset, because the offsets are measured in the
  * runs of B alone here. A alone needs no run of its own, since no load sits on it at -1 %.
  alterparam detune=0
  foreach offset 0.01 -0.01
    set side = plus
    if $offset < 0
      set side = minus
    end
    let line_scale = 1/(1 + $offset/0.83)
    alterparam line_scale_b=$&line_scale
    alterparam quiet_a=10p
    alterparam rtap=1g
    reset
    save v(cb_p) v(cb_n)
    tran 0.2p 1.8n 0 0.2p
    let vdb = v(cb_p)-v(cb_n)
    wrdata line_alone_b_{$side}.dat vdb
    alterparam quiet_a=1a
    alterparam rtap=1m
    reset
    save v(ca_p) v(ca_n) v(cb_p) v(cb_n)
    tran 0.2p 2.6n 0 0.2p
    let vda = v(ca_p)-v(ca_n)
    let vdb = v(cb_p)-v(cb_n)
    wrdata line_locked_{$side}.dat vda vdb
  end
end
.endc
.end
