tiamesh wake-up testbench
.include $ROOT/build/seq/tiamesh_seq_cosim.spice
.include $ROOT/cells/tiamesh.spice
.include $ROOT/benches/drive.spice
.param noise_sigma=9.2u detune=0.005 tank_c_a=50f tank_c_b=50f

* SUPPLIES AND REFERENCE
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd}
xsink iref 0 bench_iref_sink

* CLOCK AND POWER-DOWN
* 100 MHz, and PD released at 0.5 ns, 1.5 ns before the first rising clock edge, each with
* 50 ps edges through 100 ohm. The run starts the wake-up at once and ends 0.5 ns after READY
* (22.1 ns), because the line noise keeps the steps near 0.5 ps before core_en as well. Each
* 4 ps sample is a breakpoint, and the tanks ring under the noise.
Vclk_src clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Rclk clk_src clk 100
Vpd_src pd_src 0 pulse({vdd} 0 0.5n 50p 50p 1u 2u)
Rpd pd_src pd 100

* MACRO
* The network's line noise runs from the start. Its level is the pair testbench's .noise result
* at tt, 16.5 uA per 0.5 ps sample, rescaled to the network's 4 ps samples and their sinc
* roll-off at f0 (9.2 uA, as it was at 2 ps). This deck runs no analysis but the transient,
* because the co-simulated RTL can run only once in an ngspice session, so meas/wake.tcl runs the
* detune search in a deck of its own (benches/tank_search.sp) and sets tank_c_a and tank_c_b.
xdut vcc vdd 0 iref pd clk ready tiamesh detune={detune} tank_c_a={tank_c_a} tank_c_b={tank_c_b}
+ noise_sigma={noise_sigma} noise_delay=0
Cready ready 0 10f

* The trapezoidal rule with ngspice's own step control and relative tolerance: this run judges
* function, start-up, peak VCE and power over the whole wake-up, and the precise figures are
* the pair testbench's (design notes, section CI time).
.options method=trap rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* The core HBTs set peak VCE. Probes two levels down do not reach the extracted core, so the
* tails' own VCE is read by the pair testbench.
save v(xdut.ca_p) v(xdut.ca_n) v(xdut.cb_p) v(xdut.cb_n) v(xdut.core_en) v(pd) v(ready) v(vcc)
+ v(vdd) i(vcc) i(vdd) v(xdut.xpair.xcore.ea) v(xdut.xpair.xcore.eb)

* A 4 ps limit in place of 1 ps saved 0.3 % of the time points and no CPU time (design notes,
* section CI time with the wake-up step and wider bias fingers).
tran 1p 22.6n
let vda = v(xdut.ca_p)-v(xdut.ca_n)
let vdb = v(xdut.cb_p)-v(xdut.cb_n)
let pd = v(pd)
let core_en = v(xdut.core_en)
let ready = v(ready)
let power = -v(vcc)*i(vcc)-v(vdd)*i(vdd)
let vce_a_p = v(xdut.ca_p)-v(xdut.xpair.xcore.ea)
let vce_a_n = v(xdut.ca_n)-v(xdut.xpair.xcore.ea)
let vce_b_p = v(xdut.cb_p)-v(xdut.xpair.xcore.eb)
let vce_b_n = v(xdut.cb_n)-v(xdut.xpair.xcore.eb)
wrdata wake.dat vda vdb pd core_en ready power vce_a_p vce_a_n vce_b_p vce_b_n
.endc
.end
