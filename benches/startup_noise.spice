* Start-up noise shared by the pair, kick and harmonic testbenches
* Seeded Gaussian currents at the tank's thermal level, one source a collector, each held for
* 2 ps a sample. Every sample is a breakpoint that restarts the integration, so 2 ps rather
* than 0.5 ps halves the time points of a run. The including deck defines noise_sigma = 0,
* places the collectors on ca_p, ca_n, cb_p and cb_n, and includes this file after its detune
* search where it has one; the block below sizes the sources from a .noise run with the tails
* off.
Ina_p 0 ca_p dc 0 ac 0 trrandom(2 2p 0 {noise_sigma} 0)
Ina_n 0 ca_n trrandom(2 2p 0 {noise_sigma} 0)
Inb_p 0 cb_p trrandom(2 2p 0 {noise_sigma} 0)
Inb_n 0 cb_n trrandom(2 2p 0 {noise_sigma} 0)

.control
* thermal level at a collector, tails off
* Ina_p carries its AC drive only in these two runs, so that it stays out of the detune search.
alter Ina_p ac=1
noise v(ca_p) Ina_p lin 1 125e9 125e9
* The noise plot's name depends on the analyses before it, so its value is kept in a variable.
let vn = onoise_spectrum
set noise_density = $&vn
ac lin 1 125e9 125e9
let zc = mag(v(ca_p))
* A sample-and-hold source of sigma over T has the one-sided density 2 sigma^2 T sinc^2(pi f T),
* so sigma = i_n / (sqrt(2 T) sinc(pi f0 T)), and sinc is 0.9003 at 125 GHz and 2 ps.
let sigma = $noise_density/zc*sqrt(1/(2*2e-12))/0.9003
print zc sigma
alterparam noise_sigma=$&sigma
reset
.endc
