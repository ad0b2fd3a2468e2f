* beta-helper follower: reference collector headroom at slow_cold

.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.temp -20

* The reference current is ideal, so the collector goes wherever the follower puts it,
* above VCC if need be. Headroom is VCC minus that node and must be at least 0.25 V.
vsupply vcc 0 1.4

* NMOS FOLLOWER AS IN THE MIRROR
iref_n vcc ref_n 200u
xqr_n ref_n base_n 0 0 npn13G2 Nx=1
xmf_n vcc ref_n base_n 0 sg13_lv_nmos w=20u l=0.13u ng=4
ibias_n base_n 0 20u

* NMOS FOLLOWER, FIVE TIMES WIDER AT ONE TWENTIETH OF THE BIAS
iref_w vcc ref_w 200u
xqr_w ref_w base_w 0 0 npn13G2 Nx=1
xmf_w vcc ref_w base_w 0 sg13_lv_nmos w=100u l=0.13u ng=20
ibias_w base_w 0 1u

* PMOS FOLLOWER WITH A PULL-UP BIAS
iref_p vcc ref_p 200u
xqr_p ref_p base_p 0 0 npn13G2 Nx=1
xmf_p 0 ref_p base_p base_p sg13_lv_pmos w=20u l=0.13u ng=4
ibias_p vcc base_p 50u

.control
set num_threads=1
op
let nmos_headroom_v = 1.4 - v(ref_n)
let nmos_wide_headroom_v = 1.4 - v(ref_w)
let pmos_headroom_v = 1.4 - v(ref_p)
print nmos_headroom_v nmos_wide_headroom_v pmos_headroom_v
.endc

.end
