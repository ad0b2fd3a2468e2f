tiamesh element testbench
.include $ROOT/cells/tiamesh_pair.spice
.include $ROOT/benches/drive.spice
.param detune=0 gstep=50u cstep=0.1 core_on=1 hold_a=1a hold_b=1a rtap=1g tank_c_a=50f tank_c_b=50f
.param core_init=0 search_ac=0

* SUPPLY AND REFERENCE
Vcc vcc 0 {vdd}
xsink iref 0 bench_iref_sink

* ENABLES
* Bias and tails are on from the operating point, so the bias has settled before the kick.
Vbias_src bias_src 0 {vdd}
Vcore_src core_src 0 {max(core_on, core_init)*vdd}
xdrive bias_src core_src bias_en bias_en_n core_en vcc 0 bench_enable_drive

* DEVICE UNDER TEST
* Element B is measured, with A held off, except at a positive detune, which loads A's tank, so
* A is measured there with B held off. The taps are open.
xdut vcc 0 iref bias_en bias_en_n core_en ca_p ca_n cb_p cb_n cm tap_p tap_n tiamesh_pair
+ detune={detune} rtap={rtap} tank_c_a={tank_c_a} tank_c_b={tank_c_b}
.include $ROOT/benches/detune.spice

* ONE ELEMENT HELD OFF
* Each collector of the held element goes to VSS through 10 pF, 0.13 ohm at f0, which carries no
* DC and leaves every bias as it is. A differential short alone is not enough: with the taps
* open, A's and B's collector common modes then oscillate against each other near 125 GHz, at
* 0.29 V a collector. Shorting both collectors to ground makes the held element's lines an open
* at the common node, so the other's common mode sees the 16 ohm feed and dies, while its wanted
* mode keeps the common node as its virtual ground.
Chold_a_p ca_p 0 {hold_a}
Chold_a_n ca_n 0 {hold_a}
Chold_b_p cb_p 0 {hold_b}
Chold_b_n cb_n 0 {hold_b}

* JOIN PORTS
* Differential AC currents into each element's collectors, with the tails off, give the
* network's own admittance with the taps joined and open.
Iport_a ca_n ca_p dc 0 ac 0
Iport_b cb_n cb_p dc 0 ac 0

* START
* One 10 ps differential current pulse instead of noise, so every run is deterministic.
Ikick_a ca_n ca_p pulse(0 1m 20p 5p 5p 10p 1)
Ikick_b cb_n cb_p pulse(0 1m 20p 5p 5p 10p 1)

* INJECTION AT B'S COLLECTORS
* Bench sources add a differential conductance step (in phase) and a capacitance step
* (quadrature) in turn. The copy of the collector difference drives the capacitive sense, so
* nothing but the injected current reaches the element.
Ecopy copy 0 cb_p cb_n 1
Csense copy sense 1f
Vsense sense 0 0
Vconductance inject_g 0 pwl(0 0 2.0n 0 2.02n {gstep} 2.6n {gstep} 2.62n {-gstep} 3.2n {-gstep} 3.22n 0)
Vcapacitance inject_c 0 pwl(0 0 3.2n 0 3.22n {cstep} 3.8n {cstep} 3.82n {-cstep} 4.4n {-cstep} 4.42n 0)
Binject cb_n cb_p I = v(inject_g)*(v(cb_p)-v(cb_n)) + v(inject_c)*i(Vsense)

.options method=trap reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* LINE IMPEDANCE
* From the ratio of the tap section's series L, Z0 sin(pi/8)/w0, to its shunt C,
* tan(pi/16)/(w0 Z0). element.tcl reads it from network.txt.
let z0_network = sqrt(@l.xdut.xperiphery.xnet.xap.xtap.l1[inductance]/@c.xdut.xperiphery.xnet.xap.xtap.c1[capacitance]*tan(pi/16)/sin(pi/8))
echo "z0_ohm = $&z0_network" > network.txt

* injection steps, no detune, A held
alterparam hold_a=10p
reset
save v(cb_p) v(cb_n) v(ca_p) v(ca_n) v(xdut.xcore.eb) v(inject_g) v(inject_c)
tran 0.1p 5n 0 0.1p
let vd = v(cb_p)-v(cb_n)
let vhold = v(ca_p)-v(ca_n)
let vce_p = v(cb_p)-v(xdut.xcore.eb)
let vce_n = v(cb_n)-v(xdut.xcore.eb)
let conductance = v(inject_g)
let capacitance = v(inject_c)*1e-15
wrdata element_steps.dat vd vhold vce_p vce_n conductance capacitance

* free-running swing and frequency at +-1 % detune, no injection, the loaded element alone
alterparam gstep=0
alterparam cstep=0
alterparam detune=0.01
alterparam hold_a=1a
alterparam hold_b=10p
reset
save v(cb_p) v(cb_n) v(ca_p) v(ca_n)
tran 0.1p 2n 0 0.1p
let vd = v(ca_p)-v(ca_n)
let vhold = v(cb_p)-v(cb_n)
wrdata element_plus.dat vd vhold

alterparam detune=-0.01
alterparam hold_a=10p
alterparam hold_b=1a
reset
save v(cb_p) v(cb_n) v(ca_p) v(ca_n)
tran 0.1p 2n 0 0.1p
let vd = v(cb_p)-v(cb_n)
let vhold = v(ca_p)-v(ca_n)
wrdata element_minus.dat vd vhold

* network join at +-1 % detune, tails off and A's collectors free
alterparam core_on=0
alterparam hold_a=1a
foreach offset 0.01 -0.01
  set side = plus
  if $offset < 0
    set side = minus
  end
  alterparam detune=$offset
  foreach resistance 1m 1g
    set taps = closed
    if $resistance > 1
      set taps = open
    end
    alterparam rtap=$resistance
    reset
    alter Iport_a ac=1
    alter Iport_b ac=0
    ac lin 31 110e9 140e9
    let za = v(ca_p)-v(ca_n)
    let zb = v(cb_p)-v(cb_n)
    wrdata join_{$side}_{$taps}_a.dat za zb
    reset
    alter Iport_a ac=0
    alter Iport_b ac=1
    ac lin 31 110e9 140e9
    let za = v(ca_p)-v(ca_n)
    let zb = v(cb_p)-v(cb_n)
    wrdata join_{$side}_{$taps}_b.dat za zb
  end
end
.endc
.end
