* tiamesh_vbias: vb drop under the cores' base current, slow_cold

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp -20
.include ../../../build/bias/tiamesh_vbias.spice

* The mirror's reference diode, at its own size, sets pgate.
vsupply vcc 0 1.4
iref pgate 0 100u
xdiode pgate pgate vcc vcc sg13_lv_pmos w=40u l=0.3u ng=4
xvbias vcc 0 pgate vb tiamesh_vbias
iload vb 0 0

.control
set num_threads=1
dc iload 0 10u 10u
let vb_unloaded_v = v(vb)[0]
let vb_drop_mv = 1e3 * (v(vb)[0] - v(vb)[1])
let vbias_vsd_v = 1.4 - v(vb)[1]
print vb_unloaded_v vb_drop_mv vbias_vsd_v
.endc

.end
