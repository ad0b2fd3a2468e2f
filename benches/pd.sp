tiamesh power-down testbench
.include $ROOT/build/seq/tiamesh_seq.spice
.include $ROOT/cells/tiamesh.spice
.include $ROOT/benches/drive.spice

* SUPPLIES AND REFERENCE
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd}
xsink iref 0 bench_iref_sink

* CLOCK RUNNING, PD HIGH
Vclk_src clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Rclk clk_src clk 100
Vpd_src pd_src 0 {vdd}
Rpd pd_src pd 100

* MACRO
xdut vcc vdd 0 iref pd clk ready tiamesh
Cready ready 0 10f

* The idle current comes from a transient, because a failed operating point silently turns
* into a transient one and can leave latches metastable.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save i(vcc) i(vdd)
* Four whole clock cycles, 50 ns after the start.
tran 10p 92n
meas tran icc avg i(vcc) from=52n to=92n
meas tran idd avg i(vdd) from=52n to=92n
let idle = -(icc+idd)*1e6
echo "idle_ua = $&idle"
.endc
.end
