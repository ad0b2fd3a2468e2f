tiamesh wake-up testbench
.include $ROOT/build/seq/tiamesh_seq_cosim.spice
.include $ROOT/cells/tiamesh.spice
.include $ROOT/benches/drive.spice
.param noise_sigma=16.5u

* SUPPLIES AND REFERENCE
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd}
xsink iref 0 bench_iref_sink

* CLOCK AND POWER-DOWN
* 100 MHz, and PD released at 20 ns, each with 50 ps edges through 100 ohm.
Vclk_src clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Rclk clk_src clk 100
Vpd_src pd_src 0 pulse({vdd} 0 20n 50p 50p 1u 2u)
Rpd pd_src pd 100

* MACRO
xdut vcc vdd 0 iref pd clk ready tiamesh
Cready ready 0 10f

* START-UP NOISE
* Thermal-level currents at each collector, from 30 ns on. core_en cannot rise before two
* clock periods after PD falls, and quiet steps before then keep the run short. The level is
* the pair testbench's .noise result at tt. This deck runs no analysis but the transient,
* because the co-simulated RTL can run only once in an ngspice session.
Ina_p 0 xdut.ca_p trrandom(2 0.5p 30n {noise_sigma} 0)
Ina_n 0 xdut.ca_n trrandom(2 0.5p 30n {noise_sigma} 0)
Inb_p 0 xdut.cb_p trrandom(2 0.5p 30n {noise_sigma} 0)
Inb_n 0 xdut.cb_n trrandom(2 0.5p 30n {noise_sigma} 0)

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

save v(xdut.ca_p) v(xdut.ca_n) v(xdut.cb_p) v(xdut.cb_n) v(pd) v(ready) v(vcc) v(vdd) i(vcc) i(vdd)
tran 1p 43n
let vda = v(xdut.ca_p)-v(xdut.ca_n)
let vdb = v(xdut.cb_p)-v(xdut.cb_n)
let pd = v(pd)
let ready = v(ready)
let power = -v(vcc)*i(vcc)-v(vdd)*i(vdd)
wrdata wake.dat vda vdb pd ready power
.endc
.end
