* one npn13G2 mirror started from rest, slow_cold

.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.temp -20

* The supply and the reference current both ramp up from zero, so every node and the
* thermal node start cold and at zero current.
vsupply vcc 0 pwl(0 0 1n 1.4)
iref vcc ref pwl(0 0 1n 200u)
xref ref ref 0 0 npn13G2 Nx=1
xout out ref 0 0 npn13G2 Nx=1
xload vcc out 0 rppd w=2e-6 l=3.6e-6

.control
set num_threads=1
tran 10p 40n uic
meas tran supply_a find i(vsupply) at=39n
let out_ua = -1e6 * supply_a - 200
print out_ua
.endc

.end
