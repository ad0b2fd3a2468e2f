* tiamesh_network: lumped model of the branched resonators, coupling taps and feedback lines

* LINE SECTION
* One pi section that matches a line of impedance z and length theta (degrees) exactly at w0.
* The loss is a shunt conductance setting Q at w0. It is coupled through a large capacitor
* so that it draws no bias current and leaves no DC drop on the line.
.subckt tiamesh_line_section a b ref z=30 theta=22.5 w0=7.854e11 q=10 scale=1
.param tanhalf = {tan(theta*3.14159265358979/360)}
L1 a b {scale*z*sin(theta*3.14159265358979/180)/w0}
C1 a ref {scale*tanhalf/(w0*z)}
C2 b ref {scale*tanhalf/(w0*z)}
R1 a lossa {q*z/tanhalf}
C3 lossa ref 10p
R2 b lossb {q*z/tanhalf}
C4 lossb ref 10p
.ends tiamesh_line_section

* ONE HALF OF AN ELEMENT
* Collector line: a quarter wave from the collector to the common node. The first section
* ends at the coupling tap and is exactly pi/8 at f0. The three sections beyond it are
* lengthened by theta_beyond to bring f0 back to 125 GHz with the core's capacitance and
* the feedback line's inductive load in place.
* Feedback line: the emitter slot TL1' and the base line TL2 in series from the collector to
* the core's DC block, the standard self-feeding path of the reference paper, Section III-A.
.subckt tiamesh_half col tap cm fb vss z0=30 zf=145 phi_slot=5 phi_base=71.5
+ theta_beyond=22.5 w0=7.854e11 q=10 scale=1
Xtap col tap vss tiamesh_line_section z={z0} theta=22.5 w0={w0} q={q} scale={scale}
Xl2 tap l2 vss tiamesh_line_section z={z0} theta={theta_beyond} w0={w0} q={q} scale={scale}
Xl3 l2 l3 vss tiamesh_line_section z={z0} theta={theta_beyond} w0={w0} q={q} scale={scale}
Xl4 l3 cm vss tiamesh_line_section z={z0} theta={theta_beyond} w0={w0} q={q} scale={scale}
Xslot col s1 vss tiamesh_line_section z={zf} theta={phi_slot} w0={w0} q={q} scale={scale}
Xb1 s1 b1 vss tiamesh_line_section z={zf} theta={phi_base/2} w0={w0} q={q} scale={scale}
Xb2 b1 fb vss tiamesh_line_section z={zf} theta={phi_base/2} w0={w0} q={q} scale={scale}
.ends tiamesh_half

* NETWORK
* The base line is 38 deg, shorter than the 68.3 deg that equation (3) gives for the bare HBT,
* because the drawn base node carries about 7 fF of extracted wiring and cmim plate, as much as
* 40 deg of a 155 ohm line. theta_beyond follows to keep f0 inside its row at fast process.
* DETUNE
* detune is B's free-running frequency offset over A's. It loads one tank at its collectors, on
* the core side of the join, so both elements and both stubs stay equal: A's for a positive
* detune, which makes B the faster, and B's for a negative one. tank_c_a and tank_c_b are each
* tank's equivalent capacitance at one collector, so that a load of
* tank_c ((1 + |detune|)^2 - 1) moves that element by exactly the detune. The 50 fF defaults
* are below the tank that the search finds (about 66 fF at typical), so a deck that keeps them
* realises less than the set detune. Every testbench sets them from its own corner's search.
* line_scale_b scales all of B's lines, the former detune, and stays 1 outside the
* coupling testbench.
* The taps of A+ and B+ are joined, and so are those of A- and B-, through rtap. The coupling
* testbench raises rtap to open the taps.
* Resistors are silent in a transient, so the lines' thermal noise enters as a seeded random
* current at each collector, noise_sigma per 4 ps sample. The sample-and-hold density
* 2 sigma^2 T sinc^2(pi f T) still reaches f0 (sinc 0.64 at 125 GHz), and the breakpoints, one
* a sample, leave the steps long where nothing else moves. ngspice 45 gives no output at all from a
* trrandom source with a delay, so noise_delay is 0 to switch the noise on and 1 s (the
* default) to keep its breakpoints out of every other transient.
.subckt tiamesh_network ca_p ca_n fa_p fa_n cb_p cb_n fb_p fb_n cm vss tap_p tap_n
+ detune=0.005 tank_c_a=50f tank_c_b=50f line_scale_b=1 rtap=1m z0=30 zf=155 phi_slot=5
+ phi_base=38 theta_beyond=24 f0=125e9 q=10 noise_sigma=0 noise_delay=1
.param w0 = {2*3.14159265358979*f0}
.param load_a = {tank_c_a*((1 + max(detune, 0))*(1 + max(detune, 0)) - 1)}
.param load_b = {tank_c_b*(1/((1 + min(detune, 0))*(1 + min(detune, 0))) - 1)}
Xap ca_p tap_ap cm fa_p vss tiamesh_half z0={z0} zf={zf} phi_slot={phi_slot} phi_base={phi_base}
+ theta_beyond={theta_beyond} w0={w0} q={q} scale=1
Xan ca_n tap_an cm fa_n vss tiamesh_half z0={z0} zf={zf} phi_slot={phi_slot} phi_base={phi_base}
+ theta_beyond={theta_beyond} w0={w0} q={q} scale=1
Xbp cb_p tap_bp cm fb_p vss tiamesh_half z0={z0} zf={zf} phi_slot={phi_slot} phi_base={phi_base}
+ theta_beyond={theta_beyond} w0={w0} q={q} scale={line_scale_b}
Xbn cb_n tap_bn cm fb_n vss tiamesh_half z0={z0} zf={zf} phi_slot={phi_slot} phi_base={phi_base}
+ theta_beyond={theta_beyond} w0={w0} q={q} scale={line_scale_b}
Rtap_ap tap_ap tap_p {rtap}
Rtap_bp tap_bp tap_p {rtap}
Rtap_an tap_an tap_n {rtap}
Rtap_bn tap_bn tap_n {rtap}

* DETUNE LOAD
Cdetune_ap ca_p vss {load_a}
Cdetune_an ca_n vss {load_a}
Cdetune_bp cb_p vss {load_b}
Cdetune_bn cb_n vss {load_b}

* LINE NOISE
Ina_p vss ca_p trrandom(2 4p {noise_delay} {noise_sigma} 0)
Ina_n vss ca_n trrandom(2 4p {noise_delay} {noise_sigma} 0)
Inb_p vss cb_p trrandom(2 4p {noise_delay} {noise_sigma} 0)
Inb_n vss cb_n trrandom(2 4p {noise_delay} {noise_sigma} 0)
.ends tiamesh_network
