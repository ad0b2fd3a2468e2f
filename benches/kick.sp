tiamesh out-of-phase kick testbench
.include $ROOT/cells/tiamesh_pair.spice
.include $ROOT/benches/drive.spice
.param detune=0.005 noise_sigma=0 rtap=1m tank_c_a=50f tank_c_b=50f core_init=0 search_ac=0
.param drive_freq=125e9 drive_amp=48m hold=0.7n tank_r=50 tank_q=5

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

* ANTIPHASE HOLD
* A sine at A's own small-signal resonance drives A's collectors against B's from core_en
* until core_en delayed by hold, and is then released. The joined taps load the antiphase
* mode with about 25 ohm differential at f0, so the drive is 48 mA, some 20 times a tail.
* It holds the antiphase swing above the free-running one, which keeps the in-phase mode
* from growing under the drive.
Ecopy enable_copy 0 core_en 0 1
Tdelay enable_copy 0 release 0 z0=50 td={hold}
Rrelease release 0 50

* Ideal switches gate the sine, because a behavioural source gated in time stalled a transient
* of this pair. A switched step of 48 mA stalled an HBT at slow_cold, so the switches feed a
* tank of Q 5 at the drive frequency, which turns the drive on and off over about 13 ps. Its
* loss is a noiseless conductance, so it adds nothing to the .noise run that sizes the noise.
.model enable_switch sw vt={vdd/2} vh=0.05 ron=1m roff=1e12
.model release_switch sw vt={-vdd/2} vh=0.05 ron=1m roff=1e12
Vdrive drive_src 0 sin(0 1 {drive_freq})
Rdrive drive_src drive_on 1k
Son drive_on drive_held core_en 0 enable_switch
Soff drive_held tank 0 release release_switch
Gtank_loss tank 0 tank 0 {1/tank_r}
Ctank tank 0 {tank_q/(2*3.14159265358979*drive_freq*tank_r)}
Ltank tank 0 {tank_r/(2*3.14159265358979*drive_freq*tank_q)}
Ghold_a ca_n ca_p tank 0 {drive_amp*(1k + tank_r)/tank_r}
Ghold_b cb_p cb_n tank 0 {drive_amp*(1k + tank_r)/tank_r}

* START-UP NOISE
.include $ROOT/benches/startup_noise.spice

* Gear at 0.25 ps. The held antiphase state saturates the cores at fast_hot, where the
* trapezoidal rule stopped on a timestep too small in a core HBT; at tt both methods give the
* same phase after the kick (design notes, section The kick stopped at fast_hot).
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* drive at A's small-signal resonance from the detune search
echo "drive_freq_hz = $resonance_a"
alterparam drive_freq=$resonance_a
reset

save v(ca_p) v(ca_n) v(cb_p) v(cb_n) v(core_en) v(release)
tran 0.25p 3.2n 0 0.25p
let vda = v(ca_p)-v(ca_n)
let vdb = v(cb_p)-v(cb_n)
let core_en = v(core_en)
let release = v(release)
wrdata kick.dat vda vdb core_en release
.endc
.end
