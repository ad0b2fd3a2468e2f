# Design notes

Each entry is a failure met while building tiamesh, with its cause and the fix. Figures are from
the schematic unless an entry says otherwise.

## Feedback line from emitter to base gave no negative resistance

The first element put the feedback line between the emitter and the base, both returned to the
odd-mode virtual ground, with the tail on the line's midpoint. An AC run of the collector
admittance at 125 GHz gave a positive conductance (1 to 2 mS) for every emitter-line length from
2 to 20 degrees and every base-line length from 10 to 120 degrees, and a transient did not start.
The cause is that nothing carries the collector swing back to the base except C_mu. We moved to
the standard self-feeding path of the reference paper (High-Power Radiation at 1 THz in Silicon,
Section III-A, Fig. 6): the emitter slot line and the base line in series from the collector to
the base, with the emitter on the element's shared tail node.

## Equation (3) has no solution at 125 GHz with a 40 ohm line

With the core HBT's Y parameters at 125 GHz the arcsin argument of equation (3) was 1.8 to 3.5
for 40 to 80 ohm, because the paper's sizing belongs to 250 GHz, near fmax. Solving the real and
the imaginary part of A = cos(phi) + jZ(y11 + A y12) sin(phi) together for |A| = 2.2 gives the
line impedance and length at once: 155 ohm and 73.3 degrees at 1.2 mA a side. In a transient this
line gave 0.82 V of swing where a 60 ohm, 105 degree line gave 0.51 V at the same tail current.

## Shunt loss conductance drew bias current

The first lumped line tied each loss conductance straight to ground. At 1.45 V on the collector
lines that drew about 17 mA from the common node. Each conductance now sits behind a 10 pF
capacitor, so it sets Q = 10 at f0 and draws no bias current.

## Swing twice the budget at 2.65 mA

With the phase condition met, the swing follows the tail current steeply: 0.53 V at 1.4 mA a tail,
0.78 V at 1.9 mA and 1.1 V at 2.65 mA. At 1.1 V the collector peak would take VCE past 1.6 V.
The tails were set near 1.6 mA for about 0.65 V.

## Element common mode near 100 GHz

The review of the changed element showed by hand that the 145 ohm line with about 10 fF on the
shared emitter gives a growing pole near 100 GHz in the mode where A's collectors move against
B's. A prototype with an ideal tail (no emitter capacitance) could not show it. A 25 ohm rsil and
0.29 pF cap_cmim snubber from each shared emitter to VSS damps it and leaves the wanted mode alone,
because the emitter is a virtual ground there.

## ngspice noise analysis in the testbenches

`noise` needs an input source that has an AC value, and a one-point sweep returns
onoise_spectrum as a scalar that cannot be indexed. Either error left noise_sigma unset, and the
pair then started from numerical noise only. The testbenches give the first collector noise
source `ac 1` and read the scalar.

## ngspice control variables in file names

`wrdata locked_$run.dat` wrote a file named `locked_` because ngspice took `run.dat` as the
variable name. The coupling testbench names each file outright.

## NMOS beta helper starved the mirror at slow_cold

With an sg13_lv NMOS follower the mirror's reference node sat at Vbe plus the follower's VGS
with body effect, 0.02 V below VCC at slow_cold. The mirror starved (0.64 mA instead of 2.4 mA
a tail) and the overshoot figure read 24 %. A five times wider follower at 1 uA still left only
0.11 V. The helper is now a PMOS follower from the reference node to the base line with a
300 uA pull-up, and a 1 pF cmim on the reference node. The node sits near 0.32 V, so the
reference HBT and the tails share their VCE.

## Tail base line overshoot became a swing overshoot

When core_en closed a transmission gate from the helper onto the tails' base line, the line
overshot by 50 mV and the tail current briefly reached about six times its final value. The
swing overshot to 1.5 V differential against 0.53 V settled, and peak VCE reached 1.8 to 1.9 V
during start-up. Smaller DC blocks, a faster base feed, a smaller snubber and a frozen VB each
left it in place. The tails' bases now stay on the settled base line, core_en opens an NMOS in
each tail emitter, and a 4.7 kohm rppd in the switch gates ramps the tails on over about
0.5 ns. Peak VCE at fast_hot process, 1.6 V and -20 C fell from 1.78 V to 1.58 V, and a 16 ohm
common-node feed took off another 30 mV.

## Operating point failed at slow process, 85 C, 1.6 V

The initial operating point of the pair did not converge there (timestep too small in an HBT,
after "temperature limiting function received NaN"). `rshunt=1e12` in every testbench's
options lets it converge. The shunts are far above every node impedance in the macro.

## Co-simulated RTL runs once a session

The wake testbench first sized its noise with .noise and .ac. Each analysis started the
Icarus model, and the transient then printed "This VVP simulation has already run and can not
be reused", with no inputs or outputs on the sequencer. The wake testbench now runs only its
transient and takes its noise level from the pair testbench's .noise result.

## Time-gated noise stalled the coupling transient

Gating the start-up noise with a behavioural current source (noise times `time < 1n`) stopped
every transient at the 100 ps tail enable with "timestep too small" in the reference HBT. An
ideal switch in the testbench, opening at 1 ns, gates the same seeded sources without trouble.

## Device currents and reset

`@q...[ic]` in a transient needs `savecurrents`. In `.options` it stopped the noise analysis,
and set once in the control block it was dropped by the next `reset`, so the collector current
stayed at its operating-point value and Rtank read 7.6e10 ohm. The coupling testbench sets it
after each reset.

## Detune correction

With k_detune = 0.85 the realised free-running offset was 0.86 of the set detune (0.895 % and
-0.823 % for +-1 %). k_detune is now 0.73, which gives 1.005 at tt but 1.15 at slow_cold and 0.52
at fast_hot, so the detune_offset row is open. Whether the open-tap elements pull each other at
fast_hot, which would shrink the measured offset, has not been checked. The detune is now a
load on one tank (section Detune as a tank load).

## Locked phase against the closed form: the sign is opposite

The coupling testbench at tt (schematic, Gear integration) measured Rtank = 221 ohm at one
collector, a loaded Q of 8.7 from the susceptance slope with the taps open, and realised
free-running offsets of +1.007 % and -1.023 % for a set detune of +-1 %. The closed form then
predicts a differenced locked phase of +0.0319 deg, with the element of higher free-running
frequency leading. The pair locked at -0.0275 deg (+1 %) and +0.0294 deg (-1 %), so the measured
difference is -0.0284 deg. The magnitude agrees within 11 %, but the element of higher
free-running frequency lags. With trapezoidal integration the figures are -0.0289 deg measured
against +0.0315 deg predicted (ratio -0.92), and at slow_cold -0.0195 deg against +0.0362 deg.

The derivation in the reference paper (High-Power Radiation at 1 THz in Silicon, Appendix,
equations (16) to (22)) balances the power injected through the stub against an amplitude
difference across a purely resistive Rtank, and needs dA/A0 = k tan(dtheta), with
k = Rtank/(Z0 tan(pi/8)), near 18 here. Our elements are not a fixed negative resistance: the
self-feeding HBT's phase moves with its swing, so an amplitude difference 18 times the phase
difference also shifts each element's phase, and a small amplitude-to-phase coefficient is
enough to reverse the sign. That coefficient has not been measured yet, so this is the leading
explanation, not a shown one. The closed_form row stays open with this figure. It is not out of
reach, because no attempt to measure or reduce the amplitude-to-phase conversion has been made.

## Bias settles in 13 ns, the budget was 8 ns

The bias testbench at tt gives settle_ns = 13 (tail currents and VB within 1 % from bias_en),
against a budget of 8 ns, and core_en follows bias_en by 12 ns in the wake testbench. There the
oscillation starts about 5 ns after core_en, and READY still sees 0.71 V of swing. No row is
missed, but the margin to READY is thin. The reference node's 1 pF compensation cmim and the
HBTs' self-heating are the slow parts; neither has been changed yet.

## Power-down current with the clock running

With PD high and CLK running at fast_hot, the macro draws 4.5 uA (pd testbench, synthesised
cells at transistor level), under the 10 uA limit but above the 3 uA budget. Almost all of it
is the CLK input cell and the clock pin of the gate cell itself, which still switch because
the clock is gated after them.

## Coupling transients stopped at fast_hot

At fast_hot the coupling testbench's transients stopped with "timestep too small" in a core HBT.
With Gear integration and a 0.1 ps step limit the second open-tap run stopped at 2.89 ns; with
0.08 ps it passed, and a locked run then stopped at 2.0 ns. Second-order Gear did not help. The
same points failed on every run, because the seeded noise repeats, and a shortened deck with the
same settings ran through. The pair testbench, which runs the same circuit, never stopped. The
coupling testbench now integrates with the trapezoidal rule, which runs through at all three
corners and gives a smaller half-step change at tt (0.0001 deg against 0.0005 deg).

## Swing at slow process, 1.4 V, 85 C

The pair testbench at slow_cold moved to 85 C (`signoff sim signoff/tiamesh.toml pair --corner
slow_cold --at temp=85`, schematic, deck run by hand with one change at a time) gave 0.40 V of
swing with the 1.7 mA tails, under the 0.5 V row, and a start-up of 1.9 ns. The element is
current-limited there and its swing follows the tail current steeply: 15 % more tail current
(MR 98 um) gave 0.519 V. A VB 45 mV lower (RR 3.0 um) gave 0.410 V, and half the common-node
feed resistance gave 0.410 V, so headroom is not the limit. MR is now 100 um, for about 2 mA a
tail, which gives 0.548 V at 102 um. The same change raises peak VCE at fast process, 1.6 V,
-20 C, which the next entry deals with.

## Start-up overshoot came from the emitter snubber

At fast process, 1.6 V, -20 C the swing grew from the noise to 1.06 V in 0.15 ns and fell back
to 0.76 V before it settled near 0.94 V (MR 98 um), so peak VCE from core_en read 1.588 V
against 1.521 V after the start. The shared emitter sits at VB less the DC Vbe before the swing
grows (0.29 V) and 0.16 V higher once the HBTs rectify, and the 0.29 pF snubber cmim had to be
charged by that much through the cores, on top of the tail current. A slower tail ramp hid the
overshoot (RG twice as long: 1.514 V) but stopped the start at slow process, 85 C (no swing
within 3.4 ns at three times RG). The snubber cmim is now 8 x 8 um (0.1 pF) with the same
25 ohm rsil. Peak VCE at fast process, 1.6 V, -20 C is then 1.533 V with MR 102 um and no
overshoot, the swing at slow process, 85 C is 0.548 V, and the pair still locks at every corner
that was run (tt, ss at -20 C and 85 C, ff at -20 C and 85 C).

## Start-up noise with a delay never acted

The wake testbench's noise sources started at 30 ns through the trrandom delay argument, and the
oscillation was started by CLK's falling edge 5 ns after core_en instead. A small deck showed
why: in ngspice 45 a trrandom source with any delay (1 ns or 10 ns) gives exactly 0 A for the
whole run, while the same source with no delay gives the expected noise. A trrandom source also
sets a breakpoint at every sample from its start, so a 0.5 ps source held the 152 ns pd
transient to 0.1 ps steps. The line noise now sits in the lumped network as a 2 ps (since the
section CI time, 4 ps) source at
each collector with no delay, switched on by the macro's parameters (noise_delay = 0) in the
wake testbench alone. Everywhere else noise_delay stays at 1 s, which keeps its breakpoints out.
wake.tcl refuses a run with no noise before core_en, or whose swing has not left the noise
floor within 2.5 ns of core_en.

## Closed form: the cause of the sign, and three attempts

The element testbench (`make element`: one element with the taps open, the other held off by
10 pF at each collector, and bench steps of in-phase conductance and quadrature capacitance at
its collectors) gave, at tt on the schematic of the landed design: f0 124.55 GHz, 0.718 V of
swing, a frequency that rises with swing by +1.15 GHz/V, an amplitude stiffness dG/dA of
2.59 mS/V, dG/df of 0.0031 mS/GHz and a susceptance slope of 53.1 fF (loaded Q 9.2). We
linearised each element about its free-running state, added the joined taps as the network's
own 2 x 2 admittance from an AC run, and solved the locked state for both amplitudes, the
frequency and the phase. With the ideal join of the reference paper (High-Power Radiation at
1 THz in Silicon, Appendix) this reduces to the closed form when the element is a hard limiter
with no amplitude-to-phase term. Amplitude-to-phase conversion acts only through a factor of
1.007 here, and the sign would need about -170 GHz/V to reverse, so the earlier explanation
does not hold. The cause is the join itself: scaling B's lossy lines and joining them to A's
gives B 13.6 uS more conductance at +1 % (0.6 % of the tank conductance), which moves the
lossier element back by about 0.039 deg and outweighs the +0.028 deg of the rest. The model
predicts -0.0355 deg against -0.0289 deg measured (differenced, coupling testbench), with the
sign right. A 100 pF diagnostic capacitor at the common node left the phase negative, so the
common-node feed is not the cause.

Three attempts on the closed_form row, each a hand run of the coupling testbench's runs at tt
on the schematic of the landed design (the half-step run not repeated):

| Attempt | Change | df/dA (GHz/V) | Measured (deg) | Closed form (deg) | Ratio | Swing (V) |
|---|---|---|---|---|---|---|
| none | landed design | +1.15 | -0.0289 | +0.0315 | -0.919 | 0.698 |
| 1 | base feed rppd R1, R2 4 to 8 um (about 4.4 kohm) | +1.30 | -0.0263 | +0.0286 | -0.920 | 0.711 |
| 2 | VB lower, RR 3.6 to 5.4 um | +0.94 | -0.0271 | +0.0345 | -0.786 | 0.694 |
| 3 | tail current +20 %, MR 85 to 102 um | +0.72 | -0.0302 | +0.0329 | -0.920 | 0.839 |

The better ratio of attempt 2 comes only from its open-tap offset reading (1.10 % against
1.14 % with one element alone), and the measured phase barely moved. The model puts a ratio of
1 at about five times the amplitude stiffness, or at a conductance that rises by about
0.035 mS per GHz, which needs a different element (feedback line length or impedance), not a
bias. The row stays open with its best figure of -0.79.

## Bias start-up

The bias needed 12.8 ns at tt and up to 15.1 ns at slow process, 85 C, 1.6 V to settle within
1 % from bias_en, and core_en can follow bias_en by as little as 10 ns. Shrinking the 1 pF
reference cmim changed nothing. pgate slewed on the 100 uA of IREF into about 1.5 pF of PMOS
gate, and MV's gate-drain capacitance, in triode near 0.3 V, was multiplied by vb's own
response. An MV at 0.13 um took the load off but moved VB by -145 mV at slow_cold and +118 mV
at fast_hot, so it stayed at 0.3 um. A pull-down on pgate timed by an RC alone overshot the
tails 2.4 times at fast_hot and was too weak at slow_cold. The pull-down now stops when a copy
of the mirror current (MSENSE into MSINK) turns on MSTOP, MPB is halved, and the vb cmim is
0.2 pF. settle_ns is 4.5 ns at tt, 6.6 ns at slow_cold and 6.8 ns at fast_hot (bias
testbench, schematic).

## The helper loop cannot be broken at a port

Splitting MF's gate into its own port of the core, strapped one level up, would have left the
gate open in the only drawn cell, which still passes LVS, and a testbench that forgot the strap
ran with the gate floating and no ngspice error. The loop testbench instead moves the gate in
its own copy of the netlist, and fails unless it finds exactly one gate on the reference net
and the tail current matches the unbroken netlist within 10 %. In the reviewer's hand deck the
Tian current term had the wrong sign, which a small controlled-source loop with a known return
ratio showed.

## The drawn base node detuned the feedback

On the first extracted core (`signoff sim signoff/tiamesh.toml pair --corner C --at temp=T --at
vdd=V --at detune=0.005 --samples 0`, MR 100 um) the pair did not start at slow process, 1.4 V,
85 C, swung 1.14 V with peak VCE 1.766 V at fast process, 1.6 V, -20 C, and left 0.246 V across
the tail HBTs at slow_cold. The extracted base node carries 6.9 fF (wiring and the DC-block cmim's
bottom plate) against the 1 fF estimate, and a 155 ohm base line of 68 deg holds only 9.8 fF in
all, so the extra load stood for about 40 deg of line and moved the feedback phase. Hand runs of
the extracted deck with the base line shortened gave, at slow process and 85 C, no start at
68.3 deg, 0.18 V at 50 deg and 0.46 V at 38 deg, with f0 at fast process rising to 137 GHz.
Doubling the common-node feed resistance moved peak VCE by only 6 mV. With the base line at
38 deg, theta_beyond at 24 deg and MR at 90 um, the extracted core gave 0.506 V of swing and
0.295 V of tail VCE at slow_cold, and 1.522 V of peak VCE at fast process, 1.6 V, -20 C (f0
130.8 GHz). MR is now 94 um, between the swing at slow_cold and peak VCE at fast process. The
swing at slow process, 85 C stays under its row (0.397 V at MR 90 um).

## The kick needed 48 mA to hold the antiphase state

With the taps joined, the antiphase mode at f0 sees only about 25 ohm differential against
about 410 ohm for the in-phase mode (AC at tt, tails on). Antiphase currents of 2 mA, about the
tail current, gave 50 mV, and the in-phase mode grew under the drive, so kick.tcl refused the
run. At 20 mA and 32 mA the in-phase mode still grew while the drive was on. The kick
testbench now drives 48 mA at the corner's own resonance through a tank of Q 5, so the drive
turns on and off over about 13 ps; a 48 mA step had stalled an HBT at the release at
slow_cold. Held for 0.7 ns from core_en, both elements swing 1.1 to 1.2 V in antiphase, and
0.15 ns after the release the in-phase mode has taken over.

## The detune search left its own detune in place

ngspice re-evaluates .csparam copies at every reset, so restoring the given detune and tap
resistance from them after the search restored the search's last values (-1 % and open taps).
The kick testbench showed it by printing both. The search now keeps the given values in
ngspice variables before it moves them.

## Crossed corners

Each block's shortest testbenches were run once, outside CI, where the specification's ranges
cross (`make crossings`: pair, bias, loop and pd, extracted core, 0.5 % detune). The pair at the
first two crossings is the sign-off run's own (rows swing_hot and vce_peak). Two crossings miss
the swing row, both where the HBTs are slow and hot. The table is the run of 2026-12-20 on the
core with crossed tail buses and one-finger switches, pair testbench at 0.2 ps; the first drawn core gave the same two
misses (0.422 and 0.488 V).

| Crossing | Pair swing (V) | Peak VCE (V) | f0 (GHz) | Bias settle (ns) | Loop margin (deg) | PD current (uA) |
|---|---|---|---|---|---|---|
| ss, 1.4 V, 85 C | 0.423, missed | 1.252 | 125.5 | 7.71 | 79.7 | 3.24 |
| ff, 1.6 V, -20 C | 0.829 | 1.541 | 130.7 | 5.70 | 77.7 | 3.95 |
| ff, 1.4 V, 85 C | 0.689 | 1.328 | 129.8 | 3.52 | 78.7 | 3.83 |
| ss, res, cap and hbt at bcs, 1.4 V, -20 C | 0.729 | 1.349 | 130.5 | 6.51 | 77.9 | 3.21 |
| ff, res, cap and hbt at wcs, 1.6 V, 85 C | 0.491, missed | 1.430 | 125.8 | 6.00 | 79.5 | 4.45 |

At fast process, 1.4 V, 85 C the loop testbench first refused its operating point, because
ngspice printed a singular matrix at a dummy HBT's inner collector before gmin stepping resolved
it. The check now fails only on a failed stepping, a no-convergence error or a step too small,
and the margin there is 78.7 deg. `make crossings` first stopped at its first missed row; it now
runs every crossing and fails at the end, naming the crossings that missed. The two swing misses
share the cause of swing_hot: at the hot end with slow HBTs the element is current-limited, and
the tail current that would lift them raises peak VCE at fast and cold past its row. They stand
in signoff/pending.

## Mismatch over 100 seeds

`make mismatch` runs the pair at 0.5 % detune at tt over 100 fixed seeds on the extracted core.
The first record was partial (60 seeds of the first drawn core before the run was stopped for
CI: worst locked phase 0.299 deg at seed 62). The whole run on the core with crossed tail buses
and one-finger switches (`signoff sim ... --samples 100 -j 5`, 2026-12-20, pair testbench at
0.2 ps, all 100 seeds with figures): worst locked phase 0.192 deg (seed 23), smallest swing 0.525 V (seed 58), largest peak
VCE 1.462 V at 1.5 V (seed 57), f0 126.8 to 129.2 GHz, start-up 0.68 to 0.81 ns, tail VCE at
least 0.328 V. Without mismatch the same run reads 0.025 deg, 0.638 V and 1.425 V. The swing
moves by -0.11 to +0.10 V with the seeds, so a seed like 58 at slow_cold (0.53 V there without
mismatch) would fall under the 0.5 V row. The specification holds mismatch to typical only, and
no row covers it; it shares the cause of swing_hot, a swing that is current-limited at the slow
end.

`make vce-mismatch` runs the pair at fast process, 1.6 V, -20 C over 10 fixed seeds on the same
extracted core (`signoff sim ... --samples 10 -j 3`, 2026-12-20, pair testbench at 0.2 ps): peak VCE 1.518 to 1.571 V (seed
7), against 1.541 V without mismatch and the 1.6 V row; swing 0.776 to 0.906 V, locked phase at
most 0.186 deg.

## Tail buses crossed at the axis

On the first drawn core the locked phase at zero detune was 0.00135 deg at tt (coupling
testbench, extracted), over the 0.001 deg row phase_floor. It was a layout offset, not the
testbench's floor: B's tail bus ran above A's along the whole tail row, so B's straps and its
riser to the element were longer, and ea and eb carried 28.3 and 30.7 fF. Each bus now runs low
on its own element's side of the axis and high on the other, and the two cross at the axis (ea
on Metal4, eb on Metal3). They are mirror images but for the crossing: 29.209 and 29.218 fF in
the extraction. The zero-detune phase at tt is 4.6e-6 deg (coupling testbench, extracted core,
CI run of 2026-12-20).

## CI time

CI took about 36 minutes on 8 cores and about 205 CPU-minutes (CI run of 2026-12-20), against
30 minutes and 100 CPU-minutes. A pair run at tt on the extracted core took 145 s, 142 s of it
in the transient and 118 s of that in device evaluation, over 48,005 time points. Three causes
and their fixes:

- The start-up noise held each sample for 0.5 ps. Every sample is a breakpoint, after which
  ngspice restarts at first order with a tenth of the step, so the noise set the time points.
  The samples are 2 ps now, with sigma scaled by 1/(sqrt(2T) sinc(pi f0 T)) so that the density
  at f0 is unchanged (benches/startup_noise.spice, shared by the pair, kick and harmonic
  testbenches; the coupling testbench and the network's line noise use the same 2 ps).
- Gear integration at 0.1 ps. Gear damps an oscillation numerically, so a larger step lowers f0
  and the swing. The trapezoidal rule at 0.2 ps keeps them (pair testbench, extracted core,
  first drawn core, runs by hand of the testbench's deck):

  | Run | f0 (GHz) | Swing (V) | Phase at 0.5 % (deg) | Peak VCE (V) | Time points | CPU |
  |---|---|---|---|---|---|---|
  | tt, Gear 0.1 ps, 0.5 ps noise | 128.31 | 0.6344 | 0.0249 | 1.4104 | 48,005 | 145 s |
  | tt, Gear 0.2 ps, 2 ps noise | 127.75 | 0.6285 | 0.0234 | 1.4127 | 23,056 | 94 s |
  | tt, trapezoidal 0.2 ps, 2 ps noise | 128.24 | 0.6373 | 0.0250 | 1.4175 | 19,505 | 81 s |
  | fast, 1.6 V, -20 C, Gear 0.1 ps | 130.78 | 0.8240 | 0.0264 | 1.5316 | | |
  | fast, 1.6 V, -20 C, trapezoidal 0.2 ps | 130.71 | 0.8282 | 0.0237 | 1.5313 | | |
  | slow, 1.4 V, 85 C, Gear 0.1 ps | 125.59 | 0.4223 | 0.0237 | 1.2452 | | |
  | slow, 1.4 V, 85 C, trapezoidal 0.2 ps | 125.53 | 0.4220 | 0.0163 | 1.2482 | | |

  On the final core (crossed buses, one-finger switches) 0.25 ps against 0.2 ps moves f0 by
  -0.1 GHz, the swing by at most 0.3 mV, peak VCE by at most 0.6 mV and the tail VCE by 0.2 mV
  at tt, slow_cold and fast process, 1.6 V, -20 C, and takes about 20 % less time, so the pair
  and kick testbenches run at 0.25 ps. The harmonic testbench stays at 0.2 ps, 20 steps a cycle
  of the second harmonic. A relative tolerance of 1e-3 in the pair testbench saved another 9 %
  but moved the tail VCE by 6 mV, so it stays at 1e-4. The coupling testbench runs at 0.2 ps and
  its half-step run at 0.1 ps: half-step change 0.00008 deg, floor 4.6e-6 deg at tt.
- Each tail emitter switch was drawn with two fingers, and the extraction lists each finger as a
  PSP device, so 38 of the core's 46 NMOS were switch fingers. A copy of the netlist with the
  parallel fingers merged ran in 61 s against 78 s. The switches are one finger of 4 um now
  (24 NMOS), with the switch row 2 um lower. Halving the fingers of the bias PMOS as well broke
  the kit's latch-up rule (P+ more than 20 um from a well tie at 23.5 um fingers), so they stay
  as drawn.

The wake-up testbench ran Gear with a 1e-4 tolerance: 218,000 time points, 17 CPU-minutes at
tt, with steps of 0.05 to 0.11 ps while oscillating and 78,000 points before core_en, where
only the line noise moves. It judges function, start-up, peak VCE and power over the whole
wake-up, and the precise figures are the pair testbench's, so it now runs the trapezoidal rule
with ngspice's own tolerance and step control. The line noise is held 4 ps a sample (the same
density at f0, 9.2 uA a sample) and the run ends 0.5 ns after READY. At tt on the extracted
core (runs by hand of the testbench's deck):

| Run | Swing at READY (V) | f0 (GHz) | Start-up (ns) | Peak VCE (V) | Power (mW) | Phase at READY (deg) | Time points |
|---|---|---|---|---|---|---|---|
| trapezoidal, 0.2 ps, 1e-4, 2 ps noise (reference, 12 CPU-minutes) | 0.655 | 128.31 | 0.69 | 1.386 | 7.457 | 0.019 | 182,700 |
| trapezoidal, own steps and tolerance, 2 ps noise | 0.653 | 127.99 | 0.70 | 1.389 | 7.459 | 0.028 | 92,000 |
| trapezoidal, own steps and tolerance, 4 ps noise | 0.654 | 127.95 | 0.73 | 1.396 | 7.461 | 0.020 | 73,800 |

The bias testbench held a 5 ps step over 202 ns to take a reference step 100 ns after a
settling of under 8 ns; it now steps the reference at 42 ns, ends at 72 ns and steps at 10 ps
(tt: settle 3.89 against 3.92 ns, tail 2.2812 against 2.2811 mA, about 20 s against 100 s). The
pd testbench averages four clock cycles in place of ten (4.452 uA at fast_hot, as before).

The whole of `.ci/run` on a clean clone (CI run of 2026-12-20, commit "Run the pair and kick
testbenches at 0.25 ps", 8 cores) took 15.5 minutes and 88 CPU-minutes, against about 36
minutes and 205 CPU-minutes before; with the pair at 0.2 ps it had taken 17.2 minutes and 97
CPU-minutes. The runs' own folders give the split in seconds, eight runs at a time: pair 1,816
over 29 runs, wake-up 1,304 over 4, coupling 1,247 over 3, kick 241, harmonic 206, bias 67, pd
67; the core's own configuration adds its three pair runs. On a 2-core machine the same CPU time
is about 45 minutes, under CI's 120-minute stop.

## Detune search on the schematic

The schematic column's first run (`signoff sim signoff/tiamesh.toml ... --schematic`,
2026-12-20) failed every pair, kick and coupling run at tt and fast_hot: the schematic, with no
wire loads, resonates near 140 to 146 GHz, the detune search swept only 105 to 140 GHz, and with
no resonance found k_detune had no value, so the operating points that followed failed too. The
search now sweeps 100 to 160 GHz at the same 0.1 GHz spacing, and the schematic runs give
figures (README, schematic column). The kick testbench still stops on the schematic with a step
too small in a core HBT about 0.1 ns after the 48 mA drive comes on, with the trapezoidal rule
at 0.2 ps, Gear at 0.2 ps and the former Gear at 0.1 ps alike; on the extracted core it runs at
every corner. It is listed in signoff/pending (schematic_view).

## The model locked in antiphase

The first real-number model integrated each element's envelope, (bW - j gW) da/dt = -Y(A) a
minus the join's current, with the element linearised about its free-running state and the
join's admittance from an AC run of the network. Its locked state is exactly the linear model's
of the element testbench, but with the lossy join it locked in antiphase at 0.91 V. For the
out-of-phase mode the join is a reactance of 4 Z0 tan(pi/8) between the collectors (the AC run
gives 0.0206 S against 0.0201 S), which moves that mode about 100 GHz away, where the linear
element says nothing, and the join's conductance there is 1.2 mS lower than with the taps open.
So the model gave the out-of-phase mode more gain than the in-phase mode, while the transistors
(kick testbench) return to in-phase. The model now integrates the in-phase envelope alone and
lets the ratio of the out-of-phase to the in-phase envelope relax, at the loaded tank's rate
w0/2Q, to the value that balances the out-of-phase currents. The locked state is unchanged
(the ideal join gives +0.0178 deg in both forms), and every start phase up to 170 deg locks
in phase within about 0.1 ns.

## The model's start-up seed

The element runs start from the lines' thermal noise, about 3e-4 V at the collectors before
core_en, but the envelope does not grow for about 0.35 ns after core_en while the tail current
comes up, and then grows at about 35 per ns (tt, extracted core). The model's swing grows at
that fitted rate from core_en, so its fitted seed (about 1e-10 V) is far under the noise floor:
it holds the tail's turn-on as well, and the model reaches 1 dB of its swing at the transistors'
0.72 ns. The seed is an equivalent start level, not a noise figure.

## The model's conductance slope had the wrong sign

The model testbench first stepped B's collector capacitance by 0.1 fF, as the element testbench
does at 0.1 ps over 0.4 ns windows. At 0.25 ps over 0.2 ns windows the swing still creeps by
19 mV over the steps, and the 1.3 mV swing change of the capacitance step gave a conductance
slope of -0.010 mS/GHz against +0.0031 on the schematic, and a model phase of -0.034 deg. With
a 1 fF step the slope is +0.0034 mS/GHz and the model gives -0.0223 deg against -0.0211 deg
from the transistors at tt, 0.5 % detune (model testbench, extracted core, 2026-12-20).

## RTL reset at time zero

PD declared with an initial value of 1 gave the sequencer's flip-flops no reset edge in Icarus,
so their outputs stayed unknown and READY never rose in the model testbench. The hardware resets
on the level, and the RTL describes the usual asynchronous reset on the edge. The testbenches
now raise PD from unknown at time zero, as the supplies do, and the reset test counts every
unknown output after that edge.

## Logic testbench in two simulators

- Verilator stops on a non-blocking assignment at time zero (INITIALDLY) and on delays that can
  be zero (ZERODLY). The logic testbench waives both, because the power-up edge and the bench's
  computed delays are intended.
- Icarus 13 returned 1 from $isunknown on a concatenation of known values, so the reset test
  compares the reduction XOR of the outputs with 1'bx.
- A condition that was already wrong at time zero went unreported, because it changed before
  its always block waited on it. The testbench checks that first interval on its own.

## The sequencer through the stock flow

The `flow` testbench (flow/flow.tcl) runs ORFS on tiamesh_seq with the 1.5 V views and times
the routed design at slow_1p35V_125C and fast_1p65V_m40C, one corner a session. What failed on
the way:

- The stock power grid needs 53.6 um of core for one pair of TopMetal1 and TopMetal2 straps
  (PDN-0185). The core is 56.64 by 56.7 um.
- A core that was not on the row grid was snapped to 52.92 um (IFP-0028). The die and core are
  given on the 0.48 by 3.78 um site grid.
- ABC got a clock target of 0, because the platform reads the period from a literal
  `-period` in the SDC. The SDC sets `clk_period`, and config.mk reads it once, which also saves
  about 25 CPU-seconds of shells.
- Clock tree synthesis spent 12 s characterising two buffer types for three sinks. It uses
  sg13g2_buf_4 alone.
- The flow's own port buffers duplicated the macro's input cells and enable drivers, so ports
  are not buffered.
- A clean route leaves 5_route_drc.rpt empty, which cannot tell clean from missing. The count is
  read from the route metrics and checked against the report.

The routed design (13 cells, one hold delay cell between the synchroniser stages) also feeds the
pd testbench: write_cdl takes each cell's pin order from the kit's SPICE, and only the header's
port order is rewritten, so the hand-written netlist writer in syn/synth.tcl is gone. The idle
current at fast_hot is 4.565 uA against 4.452 uA with the synthesised netlist, from the clock
tree, the hold cell and the tie cell (pd testbench, 2026-12-20).

## CI time with the model, logic and flow

The first CI run with the three new testbenches and the two new faults took 1,378 s and 107.8
CPU-minutes (a three-run model sweep ran beside it), over the 100. The model testbench costs
about 125 s a corner in its two element runs (A alone 1.6 ns, 41 s; B alone with the injection
steps 3 ns, 80 s), and the crossed-taps fault reran all of it at every corner. Three changes:

- The model testbench runs the join's AC analyses first. The model lets the mode that the join
  loads less oscillate, and where that is the out-of-phase mode no in-phase lock can follow,
  so the element runs are not made and ready_ns gets no value. The crossed-taps fault now
  stops there, in about 25 s a corner.
- The pair testbench ends at 2.7 ns in place of 3 ns, with the same 1.2 ns window. From the
  waveforms of that CI run cut at 2.6 ns, the worst changes were -1.4 % of swing (0.5347 to
  0.5271 V at slow_cold), -6 mV of tail VCE and 0.005 deg of phase; f0, start-up and peak VCE
  did not move. The swing still creeps up by about 1 % a nanosecond, so the shorter run reads
  a little low.
- The coupling testbench's free-running runs end at 1.8 ns with a 0.6 ns window in place of
  3 ns and 1.5 ns. The offset ratio from the same waveforms cut that way is unchanged to four
  digits at every corner (0.9698, 0.9667 and 0.9742).

With these, the CI runs on clean clones took 1,125 s and 97.7 CPU-minutes, and then 1,163 s and
100.0 CPU-minutes for the same testbenches, which left no margin. Two more changes, each checked
on the waveforms of the last of those runs cut short:

- The coupling testbench's locked runs end at 2.6 ns in place of 3.6 ns, with the window from
  1.2 ns as before (1.4 ns in place of 2.4 ns). At tt the closed-form ratio moves from -0.9214 to
  -0.9190, the floor from 4.6e-6 to 5.3e-6 deg, the half-step change from 8.3e-5 to 7.7e-5 deg and
  Rtank by 0.1 ohm; at slow_cold and fast_hot Rtank moves by less than 0.1 ohm.
- The harmonic testbench ends at 2.6 ns in place of 3 ns, with the same 1.2 ns window. The
  second-harmonic power moves by 0.07 to 0.14 dB.

The CI run on a clean clone of commit 6496879 then took 1,067 s and 91.8 CPU-minutes, with every
figure of the pair, model, wake, kick, bias, loop, pd, logic and flow testbenches as before.

## Detune as a tank load

The closed form of the reference paper (High-Power Radiation at 1 THz in Silicon, Appendix,
equations (20) to (27)) takes the two tanks' resonances on the core side of the join, with equal
elements and equal stubs. Scaling all of B's lines moved B's feedback lines and B's stub as well,
so it detuned B's element, not its tank. The network now loads one tank at its collectors with a
capacitance to VSS: A's for a positive detune, so that B is the faster, and B's for a negative
one. Both elements and both stubs stay as drawn. line_scale_b keeps the former scaling for the
coupling testbench alone.

The load is tank_c ((1 + |detune|)^2 - 1) at each collector of the loaded tank (for B,
tank_c (1/(1 + detune)^2 - 1)), where tank_c is that tank's equivalent capacitance. The search in
benches/detune.spice finds it at each corner from each element's small-signal resonance, taps
open and tails on, with and without a trial load, for A and for B in turn. Every testbench of the
pair runs the search before its own analyses. The wake-up testbench cannot, because its
co-simulated sequencer allows one analysis a session, so it became a command
(meas/wake.tcl) that runs the search in benches/tank_search.sp and then the wake-up deck with
the tank capacitances it found.

What failed on the way:

- The small-signal calibration realised 0.925 of the set detune at tt (+0.924 % and -0.925 %
  for +-1 %, each element alone), under the detune_offset row's 0.95. An oscillating HBT's
  capacitance averaged over the swing exceeds its small-signal capacitance, so the added load
  moves the free-running frequency less than the small-signal resonance. The search now takes
  each equivalent tank 1/0.925 times larger. No corner-dependent correction was needed.
- The start-up noise source Ina_p carried an AC level of 1 in the netlist for the noise sizing,
  so it also fed the search's AC runs at A's positive collector. Its AC level is now set only for
  the two sizing runs.
- The line-scaled runs first held B off: a vector named scale is the plot's own scale in ngspice,
  and then the taps were left joined (rtap 1 mohm from the locked runs) while A was held by its
  10 pF loads. Both are fixed.

Coupling testbench at each corner, extracted core (`signoff sim signoff/tiamesh.toml coupling
--corner C --samples 0`, 2026-12-20):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| tank_c_a, tank_c_b (fF) | 65.79, 65.81 | 65.13, 65.16 | 66.69, 66.69 |
| Offset, +1 % and -1 % (%) | +0.9980, -0.9983 | +1.0004, -1.0009 | +0.9957, -0.9959 |
| offset_ratio | 0.9982 | 1.0006 | 0.9958 |
| Rtank (ohm) | 185.5 | 175.8 | 194.9 |
| Loaded Q | 9.14 | 8.29 | 10.18 |
| (Z0/Rtank)^2 | 0.0262 | 0.0291 | 0.0237 |
| Zero-detune floor (deg) | 5.3e-6 | 6.2e-6 | 4.2e-6 |

At tt the locked phase differenced over +-1 % is +0.01940 deg against +0.04693 deg from the closed
form, a ratio of +0.413, with the faster element leading as the closed form has it (half-step
change 9.3e-5 deg). The line-scaled runs of the same testbench give -0.04190 deg against
+0.04559 deg, a ratio of -0.919, the landed design's figure. The element testbench (`signoff
sim signoff/tiamesh.toml element --corner tt --samples 0`, 2026-12-20) predicts +0.0234 deg from its linear model of the pair with the network's own join,
and +0.048 deg with the ideal join. The join no longer adds conductance to one element
(+-0.00075 mS at +-1 %, against 0.0136 mS with scaled lines). The closed_form row stays under
its 0.7, and no design change was made for it here.

The coupling testbench at tt took 634 CPU-seconds against 424 for the landed design (the same
command on a copy of commit 9db21ad, 2026-12-20), for its fourth run alone and the four
line-scaled runs. At slow_cold and fast_hot it took 194 and 275 s. The search adds 2 s to each
testbench that did not run one before (harmonic, wake-up).

## The pair testbench read an unsettled window

The pair testbench enabled the tails at 0.17 ns and averaged the swing over 1.5 to 2.7 ns, so a
start-up could not read later than about 2.5 ns, and a slow creep read as settled. A synthetic
125 GHz signal that reaches 70 % of its swing in 0.15 ns and the rest with a 4 ns time constant
(true time to 1 dB 4.06 ns) printed startup_ns 0.625. The design creeps too: after the start-up
overshoot the swing recovers with a time constant near 1 ns. Runs by hand of the pair testbench's
deck (landed design, 0.5 % detune, extracted core, 2026-12-20) carried to 8 ns at tt and 10 ns
at slow_cold and fast_hot gave, for element A:

| Window | tt | slow_cold | fast_hot | Synthetic creep |
|---|---|---|---|---|
| Swing over 1.5 to 2.7 ns (V) | 0.6347 | 0.5301 | 0.7366 | |
| Swing over 3.1 to 3.5 ns (V) | 0.6466 | 0.5450 | 0.7456 | |
| Swing at 7.5 to 9.5 ns (V) | 0.6535 | 0.5523 | 0.7522 | |
| Change between halves, 1.5 to 2.7 ns (%) | 1.87 | 2.47 | 1.24 | 3.48 |
| Change between halves, 2.7 to 3.5 ns (%) | 0.27 | 0.49 | 0.28 | 1.70 |
| Change between halves, 2.8 to 4.0 ns (%) | 0.35 | 0.59 | 0.22 | 2.35 |

So the swing row read 2 to 4 % low. The pair testbench now ends at 3.5 ns with a final window of
0.8 ns, and pair.tcl gives no swing_v and no startup_ns when either element's swing changes by
more than 1 % (0.09 dB) between the window's halves. It prints the change as swing_drift_pct.
Peak VCE is read from core_en to the end of the run. The synthetic creep gives no value, and a
settled synthetic start-up still reads (Tcl tests pair-7.2 and pair-7.3).

Pair testbench after the change, tank detune, 0.5 % (`signoff sim signoff/tiamesh.toml pair
--corner C --at detune=0.005 --samples 0`, 2026-12-20, extracted core):

| Run | Swing (V) | Change between halves (%) | Start-up (ns) | Peak VCE (V) | f0 (GHz) |
|---|---|---|---|---|---|
| tt | 0.6444 | 0.32 | 0.728 | 1.420 | 127.49 |
| slow_cold | 0.5437 | 0.58 | 0.874 | 1.301 | 125.83 |
| fast_hot | 0.7421 | 0.18 | 0.581 | 1.530 | 129.36 |
| slow process, 1.4 V, 85 C | 0.4291 | 0.58 | 1.097 | 1.252 | 124.79 |
| fast process, 1.6 V, -20 C | 0.8326 | 0.23 | 0.528 | 1.536 | 130.01 |

A pair run at tt, 0.5 % detune, took 40.7 CPU-seconds before (2.7 ns) and 56.2 after (3.5 ns,
with the new search), each the deck that signoff wrote run by hand with ngspice on this machine.
Ending at 4 ns with a 1.2 ns window took 67.1 s. About 30 pair runs in CI add some 8
CPU-minutes. Two ways to a cheaper run did not work:

- Stopping the start-up noise at 1.5 ns through ideal switches left 5,540 time points a
  nanosecond, as before, because the integration error, not the 2 ps noise samples, holds the
  step near 0.18 ps.
- ngspice takes an ideal switch as open in AC and .noise, whatever its control voltage and
  initial state, so the noise sizing through the switches read 4.3e-5 ohm in place of 43 ohm and
  sized the noise at 9.5 A. The switches were taken out again.

## Bias settling in the macro's sequence

The bias testbench switched the tails on with bias_en, while in the macro core_en follows
bias_en by at least about 10 ns (two cycles of the 100 MHz gated clock), so the bias settled
with the tails on from the start. It now runs the macro's sequence with core_en 10 ns after
bias_en, the shortest delay that the sequencer gives. The tails carry no current before core_en,
so settle_ns from bias_en is judged on what sets them: vb within 1 % and the tails' base line
within kT/q ln(1.01) (0.26 mV at 27 C), which moves a tail current by 1 %, both against their
values at core_en. A bias still moving 0.5 ns before core_en gives no value. core_settle_ns is
the new figure from core_en, tail currents and vb within 1 % of their values before the
reference step.

Bias testbench, extracted core and schematic vbias (`signoff sim signoff/tiamesh.toml bias
--corner C --samples 0`, 2026-12-20):

| Corner | settle_ns | core_settle_ns |
|---|---|---|
| tt | 5.56 | 3.40 |
| slow_cold | 7.34 | 3.85 |
| fast_hot | 7.47 | 2.92 |

The base line sets settle_ns at tt, and vb moves by only -5.3 mV at core_en, within its 1 %. The
tails take 3 to 4 ns from core_en to reach 1 % of their final current, which the start-up rows
already contain. The former definition gave 3.9 to 6.9 ns with the tails on from bias_en. The
planted decoupling fault (a hundred times the vb cmim) leaves vb moving at core_en at all three
corners, so settle_ns has no value and the bias_settle row fails (the same command on a patched
copy, 2026-12-20).

## Line impedance read from the network

Z0 was typed as 30 ohm in the coupling and element post commands and in meas/model.tcl. The
coupling, element and model testbenches now take it from the network as simulated: the tap
section's series L is Z0 sin(pi/8)/w0 and each shunt C tan(pi/16)/(w0 Z0), so Z0 follows from
their ratio, and the deck writes it into network.txt for its script. The coupling testbench's
lossless copy of the tap section takes the same value.

## What limits the swing at slow process, 85 C

We ran the pair testbench on the extracted core at the four ends of the range (`signoff sim
signoff/tiamesh.toml pair --corner C --at temp=T --at vdd=V --at detune=0.005 --samples 0`,
2026-12-20) and then the same decks by hand with one change each. An ideal current added into
the mirror's reference node scales the tails alone and leaves VB where it is; scaling IREF moves
both. The nominal current into QR is about 235 uA, so each tail carries about 1.9 mA.

| Point (extracted core) | Into the reference node | Swing (V) | Peak VCE (V) | Tail VCE, mean and least (V) |
|---|---|---|---|---|
| ss, 1.4 V, 85 C, wcs | as drawn | 0.423 | 1.252 | 0.270, 0.247 |
| ss, 1.4 V, 85 C, wcs | +60 uA (+26 %) | 0.547 | 1.299 | 0.253, 0.226 |
| ss, 1.4 V, 85 C, wcs | +90 uA (+38 %) | 0.606 | 1.320 | 0.244, 0.216 |
| tt, 1.5 V, 27 C | -60 uA | 0.491 | 1.371 | 0.340, 0.320 |
| tt, 1.5 V, 27 C | as drawn | 0.633 | 1.425 | 0.341, 0.315 |
| tt, 1.5 V, 27 C | +60 uA | 0.772 | 1.467 | 0.342, 0.310 |
| ff, 1.6 V, -20 C, bcs | as drawn | 0.823 | 1.540 | 0.421, 0.388 |
| ff, 1.6 V, -20 C, bcs | -50 uA | 0.686 | 1.505 | 0.405, 0.378 |
| ff, 1.6 V, -20 C, bcs | -80 uA | 0.603 | 1.481 | 0.396, 0.373 |
| ff, 1.6 V, 85 C, bcs | as drawn | 0.735 | 1.533 | 0.380, 0.351 |
| ff, 1.6 V, 85 C, bcs | +78 uA (+33 %) | 0.933 | 1.594 | 0.390, 0.353 |
| ff, 1.6 V, 85 C, wcs | +55 uA | 0.603 | 1.480 | 0.318, 0.297 |

IREF at 120, 135 and 150 uA gave 0.511, 0.573 and 0.631 V at ss, 1.4 V, 85 C, with the start-up
falling only from 1.12 to 1.02 ns. The swing follows the tail current in proportion at every
corner, so the element is limited by its current and not by its small-signal gain, and more
current lifts it. What differs between the corners is the swing for a given current, about
0.23 V/mA at ss, 85 C and 0.43 V/mA at ff, -20 C. The HBT corner and the temperature set it:
the wcs card has 17 % more Cje, 11 % more transit time and 44 % less beta than the typical one,
and beta falls by half from -20 C to 85 C (npn13G2, 300 uA, 0.8 V: 657 and 304 at wcs, 2163 and
1009 at bcs, one-device DC runs). We did not separate current from current density, because
every run above moves both.

A swing of 0.6 V needs about +38 % of tail current at ss, 1.4 V, 85 C and about -34 % at ff,
1.6 V, -20 C. At 85 C alone the window for the rows is narrow: ss with wcs needs at least 1.18
times today's current for 0.5 V, and ff with bcs reaches 1.6 V of peak VCE at about 1.36 times.
A tail current that rises with temperature from an rppd-set PTAT term moves by the rppd's
+-10 % (234 to 286 ohm a square) and leaves the fast, hot end at 1.60 V, so it fails the 24
crossings. A shared amplitude control was planned next and not built; what was built is a
larger tail current with a supply term in the base bias (section A supply term in the base
bias).

## Amplitude control: three plans and their reviews

Each plan was reviewed by reading before any design work (design review, Review of the
amplitude control). Every figure below is from hand copies of the extracted pair decks of the
runs above, with the sensor added as kit devices and ideal bias currents.

The mean emitter node rises with the swing by only 0.03 V/V at ss, 85 C and 0.2 V/V at ff,
-20 C (corrected for the Vbe change with current), so the emitters' rectified rise cannot carry
the loop at the end that needs it. Their 2f0 ripple is proportional to the swing at every corner
(0.019 V rms per volt of swing), but at 250 GHz and about 12 mV rms no detector can read it. We
then put each sensor at the four collectors:

| Sensor at each collector | tt swing, f0 | ss, 1.4 V, 85 C swing, f0 | ff, 1.6 V, -20 C swing |
|---|---|---|---|
| none | 0.633 V, 128.1 GHz | 0.423 V, 125.4 GHz | 0.823 V |
| peak-detector follower, 40 fF hold, 20 uA | 0.545, 124.0 | 0.340, 120.8 | 0.744 |
| 2 fF cmim in series into a peak detector | 0.623, 126.8 | 0.421, 124.0 | 0.811 |
| two followers sharing one emitter, 400 uA | 0.536, 123.7 | 0.320, 120.2 | 0.740 |
| follower with its own 300 uA sink and 3 fF | 0.619, 124.4 | 0.417, 121.2 | 0.818 |

A follower that conducts only near the peaks leaves its Cbe on the collector and costs up to a
quarter of the swing at ss, 85 C. The series cmim and the class-A follower load the tank lightly,
but their outputs do not carry the swing well enough to regulate it:

- The series cmim gives the detector about 0.27 to 0.32 of the collector voltage, with the
  HBT's input capacitance setting the ratio. Its rise at 0.62 V of swing is 42, 51 and 63 mV at
  ss 85 C, tt and ff -20 C, so any fixed target spreads the regulated swing by about 1.5 times,
  and the offsets (3.6 mV sigma) add 0.08 to 0.1 V of swing.
- The class-A follower slews on the falling edge unless its emitter load is tiny. With a 300 uA
  NMOS sink (about 9 fF of drain) its output carried 0.16 V peak to peak for 0.6 V at the
  collector, and 0.36 to 0.48 V with an rppd sink of 2.1 to 1.1 kohm. Its gain then follows the
  HBT's speed, the corner dependence that the loop is there to remove.

The reviews also found, among others, a target of the wrong sign in the first plan, a start at
full current that would put peak VCE at ff, 1.6 V, -20 C near 1.61 V, a loop gain that follows
the trim tenfold with a weak-inversion sink on the reference node, and a preset that starts the
tails 12 to 19 % high. The fixes that hold are kept for the next plan: a start at today's current
with the transconductor off until a delayed core_en, a bounded current-steering pair into the
reference node, replica followers at the detectors' current density, a maximum current capped by
the tail VCE at slow_cold (about 1.29 times today), and a target taken from measured transfer
curves rather than from hand figures. A sensor that reads the swing at 125 GHz to about 5 % over
the corners without loading the collectors is still missing, so no loop was built.

A beta-tracking tail (the helper's follower current mirrored back into the reference node, so
that the tails rise as beta falls) matches the needed currents at the four ends on paper, since
the wcs card and the hot end both lower beta, but it rests on the model's tie between beta and
speed. Its first hand run on the extracted core did not settle within 2.7 ns at tt and 85 C and
did not start at ss, 85 C, because the mirrored follower current also carries the base line's
charging current back into the reference node. It was not taken further.

A third shape was tried last, in the same hand copies: a fixed tail current 1.3 times today's
with a limiter that acts on the tails' switch gates (core_gate) directly. Four followers from the
collectors feed a diode-connected NMOS that a second NMOS mirrors onto core_gate, both on a
source level held at VCC less a fixed 0.95 to 1.05 V. It acts on both elements together and
within tens of picoseconds, because core_gate carries only the 16 switch gates behind RG. At
ff, 1.6 V, -20 C it held the swing at 0.723 V with 1.445 V of peak VCE (1.05 V offset), but with
the offset fixed to VCC it also acted at ss, 1.4 V, 85 C (0.402 V), where the followers' Vbe is
about 0.1 V lower. The limiter's threshold needs a replica of its follower and NMOS on the
collectors' DC level, which was not pursued once the supply term below held both rows.

## A supply term in the base bias

The swing row binds only at 1.4 V, where the smallest swings are (0.430 V at ss, wcs, 85 C), and
peak VCE binds only at 1.6 V with bcs HBTs (1.562 V at ss, -20 C). Peak VCE is taken from the
core collectors to the element's emitter node, which sits one core Vbe under VB, so raising VB
lowers peak VCE almost one for one and leaves the swing alone. We therefore raised the tail
current for the swing and gave VB a supply term for peak VCE, so that no loop and no sensor is
needed. Hand copies of the extracted pair decks of `make crossings` (commit dabd253, 2026-12-20,
0.5 % detune) with ideal currents added in the core's netlist showed it first:

| Point (extracted core, ideal currents added) | Added | Swing (V) | Peak VCE (V) | Tail VCE (V) |
|---|---|---|---|---|
| ss, wcs, 1.4 V, 85 C | none | 0.430 | 1.255 | 0.283 |
| ss, wcs, 1.4 V, 85 C | 66 uA into ref (tails 1.28 times) | 0.571 | 1.306 | 0.266 |
| ss, bcs, 1.6 V, -20 C | none | 0.807 | 1.562 | 0.407 |
| ss, bcs, 1.6 V, -20 C | tails 1.28 times | 0.993 | 1.615 | 0.430 |
| ss, bcs, 1.6 V, -20 C | tails 1.28 times, 150 uA into VB | 0.990 | 1.546 | 0.496 |
| ss, bcs, 1.6 V, -20 C | tails 1.28 times, 250 uA into VB | 0.987 | 1.501 | 0.539 |
| ss, bcs, 1.6 V, 85 C | tails 1.28 times, 150 uA into VB | 0.894 | 1.540 | 0.452 |

VB's source resistance is about 540 ohm (RR and QREP's 1/gm), so 150 uA lifts VB by about
80 mV. The plan was reviewed by reading before design work (design review, H1 to H3), after a
fourth plan, a tail current fed forward from a beta replica, had been reviewed and dropped
(G1 to G6): its replica loop cannot settle inside the bias phase, and nothing bounds its start.

The circuit:

- MR is 110 um in 11 fingers of 10 um, so QR and each tail carry about 1.17 times their former
  current (2.68 mA a tail at tt against 2.28 mA, bias testbench). It was first drawn as 8
  fingers of 15 um (2.79 mA), but the kit's lv MOS model is stated for fingers of up to 10 um,
  and then as 12 fingers of 10 um (2.92 mA), which drove the cores into saturation at fast
  process, 1.6 V, -20 C (section The cores saturated at fast process, 1.6 V, -20 C).
- RT, an rppd of 4 x 8 um (about 540 ohm), feeds VB from VCC through MSV, a 40 um PMOS that
  bias_en_n opens in power-down. VB then rises about half as fast as VCC.
- With part of QREP's current from VCC, VB less one Vbe rises with temperature (review, H1), so
  MV and RT were sized at slow_cold rather than at typical. MV is 10 fingers (250 uA), which
  keeps VB at slow_cold within 2 mV of where it was (1.196 V in the bias testbench of `make
  crossings`, against 1.198 V in the CI run of commit 75d371d, extracted core). RT and RR are
  both rppd, so the supply term is a ratio of like resistors.

VB from the generator alone (kit devices, IREF 100 uA, DC runs of 2026-12-20):

| Corner | VB at 1.4 V before / now (V) | VB at 1.6 V before / now (V) |
|---|---|---|
| ss, wcs, -20 C | 1.185 / 1.194 | 1.214 / 1.298 |
| ss, wcs, 85 C | 1.125 / 1.154 | 1.146 / 1.258 |
| ss, bcs, -20 C | 1.124 / 1.175 | 1.143 / 1.277 |
| ss, bcs, 85 C | 1.053 / 1.132 | 1.067 / 1.234 |

With bcs resistors the former VB sat low because RR's drop was small; the supply term does not
depend on RR's absolute value, so the fast-resistor corners gain most, which is where peak VCE
was highest. VB is one Vbe plus about 0.3 V at slow, -20 C and 1.4 V, as the specification
describes the generator, and higher elsewhere; the datasheet states this departure (review, H2).

xschem returned status 10 on the new generator schematic while the symbol's bias_en_n pin was
declared as an input and the schematic's as an inout pin, and wrote the netlist anyway. Both are
now inout, as the generator's other pins are.

## The cores saturated at fast process, 1.6 V, -20 C

With MR at 120 um the CI run of commit 17eebff (2026-12-20) stopped in the pair testbench at
fast_hot, 1.6 V, -20 C on a timestep too small in core HBT X91 (element B, cb_n), as one
mismatch sample had with MR at 8 fingers of 15 um. A hand copy of that run's deck with the bases
saved showed why: the swing there is 1.06 V, and at the collector trough each core's
base-collector junction is 0.62 V forward, so the cores saturate and the kit's HBT model leaves
the trapezoidal rule no step that converges. Lowering VB does little, because the swing grows
into the room, and the tail current sets how deep the cores go (hand copies of the same deck,
extracted core, ideal currents in the core's netlist, trapezoidal rule):

| Change at fast process, 1.6 V, -20 C | Base-collector peak (V) | Swing (V) | Peak VCE (V) |
|---|---|---|---|
| MR 120 um (Gear method, to get past the stop) | 0.617 | 1.058 | 1.499 |
| VB 30 mV lower | 0.613 | 1.066 | 1.510 |
| VB 60 mV lower | 0.603 | 1.069 | 1.524 |
| 20 uA out of the reference node (-7 %) | 0.588 | 1.019 | 1.484 |
| 40 uA out (-14 %) | 0.547 | 0.969 | 1.471 |
| 60 uA out (-21 %) | 0.502 | 0.915 | 1.457 |
| MR 110 um (one finger fewer) | 0.564 | 0.988 | 1.475 |

The Gear method runs through it but moves the locked phase by 17 to 60 % at tt and slow 85 C,
which the model's ratio row reads. MR is now 110 um: the base-collector peak falls to 0.56 V at
the fast, cold end, and the swing at slow process, 1.4 V, 85 C falls from 0.588 to 0.530 V
(hand run of the same kind), under the 0.55 V budget and over the 0.5 V row. A tail current
that falls as the supply rises would serve both ends; it is not built.

## The kick stopped at fast_hot

The CI run of commit 6a3556f (2026-12-20) stopped in the kick testbench at fast_hot at 0.83 ns,
while the 48 mA drive holds the elements in antiphase, on a timestep too small in core HBT X90.
The held state drives the cores harder than the free-running pair, and VB at fast_hot is now
about 0.17 V higher. The same deck ran to its end with the Gear method and not with gmin at
1e-11 S. The kick testbench now uses Gear at its 0.25 ps step. Hand copies of the CI run's tt
deck (extracted core) give the same result with either method:

| Method, tt | Phase after the kick (deg) | Phase at release (deg) | Swing of A, B at release (V) |
|---|---|---|---|
| trapezoidal (CI run) | 0.013127 | 189.45 | 1.154, 1.088 |
| Gear | 0.013124 | 189.71 | 1.151, 1.088 |

At fast_hot with Gear the phase after the kick is 0.0137 deg, released near 196 deg.

## Base-bias generator drawn on the axis

tiamesh_vbias is now drawn in the core by the same script, on the coupling axis just under the
vb bar: RR and QREP on element A's side, CD (12 x 12 um) across the axis, and MV (24 fingers of
10 um) on element B's side. pgate comes up from the bias rows on a Metal4 lane at x = 4.6 um and
VCC on a Metal5 lane at x = 9.0 um, and QREP's emitter and CD's bottom plate meet the VSS spine at
x = -17.5 um. tiamesh_pair's periphery no longer holds the generator, and the testbenches reach
it through the core. To make room, the elements moved up by 6 um and out by 8 um, and the core
is 136.66 x 102.85 um (it was 136.66 x 96.85 um).

With the generator drawn, the rows of `signoff/tiamesh.toml` still read "met on the schematic"
(`signoff sim signoff/tiamesh.toml pair --corner tt`, 2026-12-20), because the kit cells of the
enable drivers and the sequencer had no layout key. They are now listed in its [library] with
capacitance extraction, and the rows read met.

The planted decoupling fault (CD entered as 120 x 120 um in the generator's schematic) was caught
by bias_settle while the generator stayed a schematic. The testbenches now simulate the drawn
CD, which the slip does not reach, and a 120 um cap cannot be drawn in the core without
shorting other plates, so the fault moved to `signoff/tiamesh_core.toml`, where LVS catches it.
bias_settle has no planted fault of its own now.

A whole `signoff run signoff/tiamesh.toml -j 2` on this core (2026-12-20, 53 minutes) met every
row it met before except phase_mismatch, whose sample 8 gave no value (section Layout failures
while drawing the generator and the join).
The three pending rows stay missed (closed_form -0.903, swing_hot 0.424 V, function_hot
0.433 V), both faults were caught, and every row reads met rather than met on the schematic.
The zero-detune floor is 1.2e-7 deg at tt and peak VCE 1.548 V at fast process, 1.6 V, -20 C.
The run has not been repeated since the fix to phase_mismatch.

## Emitter bar between the halves

Each element's four core emitters sat on one Metal3 bar, 1.4 um wide, from u = 2.0 to 51.4 um,
with the tail riser at u = 2.3 um and the snubber at u = 11 um. The n half (Q4 and Q3 at 25.4
and 32.6 um) and the p half (Q2 and Q1 at 43.4 and 50.6 um) were 18 um apart, and the tail and
snubber 27 um from the n half. Capacitance-only extraction puts all of it on one node. The bar
now spans the four HBTs only, and the tail riser and the snubber meet it at JOIN_U, midway
between the halves. The halves are still 18 um apart, because R1 and R2 sit between them.

We estimated the bar by hand with the kit's typical Metal3 sheet resistance of 88 mohm/sq and
thickness of 0.49 um (the kit's parasitic technology file, sg13g2_typ.itf; Magic's extraction
file gives 73 to 103 mohm/sq at the best and worst corners) and the partial self-inductance of a
straight strip, L = 0.2 l (ln(2l/(w + t)) + 0.5) nH with l in mm, about 0.7 pH/um here:

| Segment | Length (um) | R (ohm) | L (pH) |
|---|---|---|---|
| n half to p half | 18 | 1.13 | 12.5 |
| former tail and snubber to n half | 26.7 | 1.68 | 20.6 |
| new join to either half | 9 | 0.57 | 5.0 |

At 125 GHz, 12.5 pH is 9.8 ohm, so the bar acts mostly as an inductance. At DC the p half's
1.14 mA through 1.13 ohm left its Vbe 1.3 mV below the n half's in the former layout.

The effect was run on copies of an extracted pair netlist at tt and 0.5 % detune, with the
emitter node split by the R and L above. The copies are the run folders' run.sp and cells.spice
of `signoff sim signoff/tiamesh.toml pair --corner tt --samples 0` (former layout) and of the
same command with `--at temp=27 --at vdd=1.5 --at detune=0.005` (new layout), run with ngspice
and meas/pair.tcl (extracted layout with hand-added R and L, 2026-12-20):

| Netlist | f0 (GHz) | Swing (V) | Phase (deg) |
|---|---|---|---|
| former layout, one emitter node as extracted | 128.13 | 0.6330 | 0.0236 |
| former layout, halves split by 1.13 ohm and 12.5 pH | 127.76 | 0.6059 | 0.0256 |
| former layout, also 1.68 ohm and 20.6 pH from tail and snubber to the n half | 127.15 | 0.5401 | 0.0243 |
| new layout, one emitter node as extracted | 127.93 | 0.6396 | 0.0219 |
| new layout, each half 0.57 ohm and 5.0 pH from the join | 127.61 | 0.6195 | 0.0244 |

Most of the loss came from the inductance between the tail and snubber and the emitters, which
the join removes: the former bar would have cost 15 % of the swing. What remains is the path
between the halves, which costs 3 % of the swing (20 mV) and 0.3 GHz at tt in the new layout.
The swing rows are judged on the capacitance-only extraction, which sees none of this, so the
slow corners keep less margin than their figures show (0.534 V at slow_cold).

## Room on the axis

The axis between the elements, from the tail buses (y = 7.6 um) up to the generator
(y = 24.3 um) and for |x| up to 29 um, is kept free for an amplitude control of about ten
sg13_lv devices, five minimum npn13G2, a few rppd and two small cmim: about 58 x 16.7 um. Only the
VSS spine (Metal5, x = -17.5 um), the VCC lane (Metal5, x = 9.0 um) and the pgate lane (Metal4,
x = 4.6 um) cross it, and the tail buses, ea and eb, run along its lower edge.

A small npn13G2 follower for each collector pin (ca_n, ca_p, cb_n, cb_p) fits in a 7.2 um slot
directly above the core HBT 3.6 um axis-side of the pin's Metal2 riser (above Q4 for the n pin,
above Q2 for the p pin), once the top edge is raised by about 3.5 um, to y = 46 um. The slots
are clear of the feedback TopMetal1 risers and of R1 and R2, and each follower's base
is within 1 um of its collector riser.

No amplitude control was built (section A supply term in the base bias). RT and MSV sit beside
MV, so this room is empty.

## Layout failures while drawing the generator and the join

- TopMetal1 width (TM1.a, 1.64 um) at the snubber. A TopMetal1 strap that left C3's top plate
  partway up its side made a corner 1.54 um from the plate's edge. The strap now starts at the
  foot of the plate.
- LVS: each element's snubber was joined to the other element's tail bus. The via stack at R3's
  foot, which sat over the tail buses, put a Metal3 pad on BUS_HIGH. The foot now goes up on
  Metal1 beside R3 to a stack at y = 8.0 um, clear of the buses.
- Swing lost to the base nodes. With C3 and R3 between C1 and C2, the swing at tt fell from
  0.633 V to 0.614 V and 0.609 V in two arrangements, and at slow_cold to 0.515 V
  (`signoff run signoff/tiamesh_core.toml`). C3's grounded plate between the feedback caps
  shielded the two base nodes from each other (0.30 fF between bp and bn fell to 0.01 fF), so
  each base lost about 0.6 fF of differential load, and the base line is sized for the drawn
  base node. Adding 0.3 fF between the bases in a
  copy of the extracted netlist brought back 11 mV. C1 and C2 keep their former spacing now,
  and C3 and R3 sit under them, over the tail buses. The swing is 0.640 V at tt and 0.534 V at
  slow_cold.
- Mismatch sample 8 at tt had no operating point (`signoff run signoff/tiamesh.toml`, pair
  testbench, phase_mismatch). The failing one was the noise-sizing operating point with the
  tails off, and the same deck with the former netlist settled with vb at 0.49 V instead of
  1.17 V. The pair testbench now gives vb a nodeset of 1.17 V, and the ten samples run (worst
  0.218 deg, `signoff sim signoff/tiamesh.toml pair --corner tt --samples 10`). The nominal
  figures did not move.
- A and B unequal. With MV 0.7 um from element B's C2 plate, B's bn carried 0.1 fF more than
  A's. With the elements moved out the generator is about 7 um from both, and the base nodes
  extract alike (7.17 and 7.31 fF in both elements).

## Closed form on the tank detune: three attempts

With one tank loaded at its collectors the locked phase has the closed form's sign, and the
ratio at tt is +0.413 (coupling testbench, extracted core, `signoff sim signoff/tiamesh.toml
coupling --corner tt --samples 0`, 2026-12-20: +0.0194 deg measured against +0.0469 deg
predicted, Rtank 185.5 ohm, Q 9.14). The element testbench's linear pair model gives +0.0234 deg
with the network's own join and +0.048 deg with the ideal join of the closed form, two stubs of
Z0 tan(pi/8), so most of the shortfall is the join of the lossy lumped lines, not the element.

Each attempt was predicted first with the element testbench (`signoff sim signoff/tiamesh.toml
element --corner tt`, its deck run by hand with one network parameter changed) and then run in
a hand copy of the coupling testbench's deck of the run above with the same change. The
prediction column is the linear model's phase with the network's join over its phase with the
ideal join, which stood at 0.487 for a measured 0.413 as drawn. Attempt 3 combines two changes
that were each predicted alone (0.589 and 0.527).

| Attempt | Change in the network | Predicted | f0 (GHz) | Rtank (ohm), Q | Measured ratio |
|---|---|---|---|---|---|
| as drawn | base line 38 deg, lines beyond the tap 24 deg, Z0 30 ohm | 0.487 | 128.0 | 185.5, 9.14 | 0.413 |
| 1 | lines beyond the tap 21 deg | 0.589 | 135.6 | 226.0, 11.15 | 0.436 |
| 2 | Z0 35 ohm | 0.546 | 128.8 | 204.1, 9.29 | 0.467 |
| 3 | lines beyond the tap 21 deg, base line 34 deg | 0.589, 0.527 alone | | 205.5, 11.93 | 0.434 |

Other predictions on the way (element testbench only): lines beyond the tap at 22.5 and 26 deg
gave 0.546 and 0.479, the base line at 34 and 42 deg gave 0.527 and 0.434. No change of the
element's feedback or of the lines moved the measured ratio by more than 0.05, because the
closed form's own prediction grows with the loaded Q and Rtank that each change raises. A ratio
of 0.7 would need the join to act as the closed form's lossless stubs, which the stated Q of 10
of the lumped lines does not allow, so the row stays open with its best figure, 0.467.

## Model testbench stopped at fast_hot

With the emitter join and the drawn generator, the model testbench's run of element B alone
with the injection steps stopped at fast_hot on a step too small at 2.90 ns, at a tail HBT of
the held element A, so ready_ns had no value there and the crossed-taps fault could not be
judged (signoff run of commit dabd253, 2026-12-20). The same deck ran through at 0.2 ps and with
Gear at 0.25 ps. The run now takes 0.2 ps. At tt the model's phase ratio moved from 0.772 to
0.827 with it (`signoff sim signoff/tiamesh.toml model --corner tt`), and ready_ns is 29.9 ns at
fast_hot.

## CI time with the settled window and the tank detune

The whole `signoff run signoff/tiamesh.toml` on commit dabd253 took 1,094 s and 116.6
CPU-minutes on 8 cores (2026-12-20), against 91.8 CPU-minutes for the whole CI run before. From
the run folders' times, the pair testbench took 43 CPU-minutes over 29 runs, the wake-up 26 over
4, the coupling testbench 23 over 3, the model testbench 10, the kick 5 and the harmonic 4; the
bias, loop, pd, flow and logic testbenches together about 4.

Two changes of this stop cost most of it: the pair testbench runs to 3.5 ns so that its window
can be shown settled (about 38 % more a run), and the coupling testbench runs each element alone
at both signs of the tank detune and the former line-scaled detune beside it (634 s at tt
against 424 s). A shorter pair run was checked on that run's waveforms: cut at 3.1 ns, the swing
drift between the window's halves reaches 0.97 % at slow_cold, against the 1 % bound, so the
run stays at 3.5 ns. No cut has been made yet, and the CI time stands in signoff/pending.

## CI time of the coupling testbench by corner

The coupling testbench already runs its typical-only analyses at tt alone, so splitting it by
corner (as a command bench, for example) saves no CPU time. The deck has run its closed-form
comparison (the locked runs at +1 % and -1 % and the half-step run) only at 1.5 V and 27 C since
commit a1c8e77, the line-scaled runs were later put inside the same condition, and coupling.tcl
fails at typical when their waveforms are missing. At slow_cold and fast_hot the deck runs the
detune search, the noise sizing, the admittance, the four runs of each element alone and the
locked run at zero detune. The offset_ratio and z0_rtank_sq rows need every one of these, and
every run at tt feeds a printed figure.

Seconds of each part, from the file times of the run folders of the CI run of commit 75d371d
(2026-12-20, one thread each, extracted core):

| Part | tt | slow_cold | fast_hot |
|---|---|---|---|
| Search, noise sizing, admittance, four runs alone, locked run at zero detune | 245 | 233 | 296 |
| Locked runs at +1 % and -1 %, half-step run | 215 | | |
| Line-scaled runs, B alone and locked | 189 | | |
| Whole testbench | 649 | 233 | 296 |

`signoff sim signoff/tiamesh.toml coupling --corner C -j 1` on commit 9d0f371 (2026-12-20) took
766.8 CPU-seconds at tt and 254.6 at slow_cold while other ngspice runs shared the machine.
Its figures and waveforms match those of the CI run bit for bit.

What else was looked at:

- A shorter run of each element alone must keep its window after the start-up noise stops at
  1.05 ns. From the same waveforms, runs of 1.5 ns with the window from 1.1 ns would save 30 to
  40 s a corner and move offset_ratio by up to 3.3e-4 (0.99587 to 0.99612 at tt, 0.99763 to
  0.99796 at slow_cold, 0.99449 to 0.99468 at fast_hot). This change was not made, because it
  moves a judged figure for little time.
- KLU cannot be had for the transients alone, because `option klu` in the control section leaves
  ngspice on Sparse 1.3. In a run of A alone the factor and solve take 5.6 s of 44.0 s, so KLU
  could save at most about 13 %, and it breaks .noise.
- A perf profile of the same run of A alone (a hand copy of the tt deck, 2026-12-20) puts 39 % of
  the samples in the PSP103 model and 15 % in libm's pow, exp and log, which the device models
  call. The extracted core holds 74 MOSFETs against 28 HBTs, because each finger becomes a
  device there (the schematics have 29 MOSFETs with 72 fingers, all in the bias mirror and the
  base-bias generator). The testbench's drivers hold 16 more. Every transient testbench of the
  pair carries them, so the finger count of the MOSFETs bears on the CPU time of every bench.

## Crossed corners at 24 points

`make crossings` now runs every process corner (ss, tt, ff) with res, cap and hbt at wcs and at
bcs, at 1.4 and 1.6 V and at -20 and 85 C: the pair testbench at 0.5 % detune and the bias,
loop and pd testbenches, 24 points on the extracted core (commit dabd253, 2026-12-20, tabled by
meas/crossings.tcl). Every point ran. The swing row misses at five points, all with slow HBTs at
85 C, and one more point meets it by 0.1 mV:

| Process, passives | Supply | Temperature | Swing (V) |
|---|---|---|---|
| ss, wcs | 1.4 V | 85 C | 0.430, missed |
| ss, wcs | 1.6 V | 85 C | 0.477, missed |
| tt, wcs | 1.4 V | 85 C | 0.441, missed |
| tt, wcs | 1.6 V | 85 C | 0.488, missed |
| ff, wcs | 1.4 V | 85 C | 0.454, missed |
| ff, wcs | 1.6 V | 85 C | 0.5001 |

Every other row holds at every point: f0 124.6 to 129.8 GHz, start-up at most 1.11 ns, peak VCE
at most 1.562 V at 1.6 V, tail VCE at least 0.283 V, bias settling at most 7.67 ns, the helper
loop's margin at least 76.8 deg and the power-down current at most 4.56 uA. The design budgets
miss at ten points: the swing under 0.55 V at the six points above and at ss, wcs, 1.4 V,
-20 C (0.549 V), and peak VCE over 1.55 V at 1.6 V with bcs HBTs at ss, -20 C (1.562 V) and
85 C (1.561 V) and at tt, -20 C (1.553 V). The datasheet holds the whole table.

With the larger tail current (MR then 8 fingers of 15 um) and the supply term in the base bias
(section A supply term in the base bias), every row and both budgets held at all 24 points (make crossings on commit 4d886e2,
2026-12-20, extracted core; the four bias points of fast_passives_slow were rerun on commit
11a2f48, because the loop testbench read no tail current at 85 C, 1.4 V, section The loop
testbench lost a printed value). The smallest swing is 0.559 V (ss, wcs, 1.4 V, 85 C), the
highest peak VCE at 1.6 V is 1.495 V (ss, bcs, -20 C), the least tail VCE 0.291 V (ss, wcs,
1.4 V, 85 C; 0.301 V at slow_cold), the longest start-up 1.08 ns, the longest bias settling
6.5 ns, the least helper margin 77.2 deg and the largest power-down current 4.63 uA.

With MR at 110 um and the kick on the Gear method (make crossings on commit 11ff1e0,
2026-12-20, run beside that commit's CI run, extracted core), 23 of the 24 pair runs ran to their
end and every row holds at them. The swing misses its 0.55 V budget at two points, ss, wcs,
1.4 V, 85 C (0.530 V) and tt, wcs, 1.4 V, 85 C (0.542 V); peak VCE at 1.6 V is at most 1.510 V,
the least tail VCE 0.295 V (0.302 V at slow_cold), the longest bias settling 6.38 ns and the
least helper margin 77.2 deg. The pair run at ss with bcs passives and HBTs, 1.6 V, 85 C stopped
at 1.22 ns on a timestep too small in core HBT X94, the saturation of section The cores
saturated at fast process, 1.6 V, -20 C at a point where VB is highest. A hand copy of its deck
with the Gear method ran to its end: swing 0.840 V, peak VCE 1.443 V, tail VCE 0.522 V,
start-up 0.68 ns, locked phase 0.015 deg. The failed run stands in signoff/pending
(crossing_saturation).

## The loop testbench lost a printed value

In `make crossings` the loop testbench failed at fast_passives_slow, 85 C, 1.4 V with no tail
current printed. ngspice's standard output and standard error went to one file, and a note of
its gmin stepping on standard error landed inside the line `tail_ma = 2.73`. The testbench now
writes the two streams to separate files, reads values from standard output alone and looks for
errors in both. A Tcl test runs a stand-in ngspice that splits a printed line this way.

## Mismatch at slow_cold and at fast process

`make swing-mismatch` runs the pair at slow_cold (ss, wcs, 1.4 V, -20 C) over 10 fixed seeds on
the extracted core (commit dabd253, 2026-12-20): the swing lies between 0.517 and 0.642 V, so
every seed holds the 0.5 V row and five of them miss the 0.55 V budget (0.517 to 0.536 V); the
locked phase is at most 0.194 deg and the tail VCE at least 0.296 V (0.282 V instantaneous).
`make vce-mismatch` at fast process, 1.6 V, -20 C (same commit and date) gives peak VCE between
1.519 and 1.565 V against the 1.6 V row, five seeds over the 1.55 V budget, with the swing between 0.80 and 0.97 V and the locked
phase at most 0.198 deg.

With the larger tail current and the supply term (section A supply term in the base bias),
`make swing-mismatch` (commit 11a2f48, 2026-12-20) gives a swing between 0.615 and 0.745 V at
slow_cold, every seed over the 0.55 V budget, a locked phase of at most 0.107 deg and a tail
VCE of at least 0.297 V (0.275 V instantaneous). `make vce-mismatch` with the pair testbench's
gmin at 1e-11 S (run on the working tree after commit 11a2f48, the same day; section A mismatch
sample stopped under the trapezoidal rule) gives peak VCE between 1.463 and 1.503 V, every seed
under the 1.55 V budget, with the swing between 0.94 and 1.08 V and the locked phase at most
0.152 deg.

With MR at 110 um and the kick on the Gear method, the same two runs (their signoff sim
commands with -j, commit 11ff1e0, 2026-12-20, extracted core) ran every seed to its end. At
slow_cold the swing lies between 0.582 and 0.726 V, every seed over the 0.55 V budget, the
locked phase is at most 0.141 deg and the tail VCE at least 0.297 V (0.277 V instantaneous). At
fast process, 1.6 V, -20 C peak VCE lies between 1.447 and 1.500 V, every seed under the 1.55 V
budget, with the swing between 0.90 and 1.07 V and the locked phase at most 0.126 deg.

The CI run on a clean clone of commit 75d371d, with the model testbench's injection run at
0.2 ps, took 1,316 s and 119.7 CPU-minutes on 8 cores (2026-12-20), about six minutes of it
beside the last mismatch runs of this stop; both configurations ended as expected (SIGNOFF OPEN
with 32 of 35 rows, SIGNOFF PASS for the core).

## A mismatch sample stopped under the trapezoidal rule

`make vce-mismatch` on commit 11a2f48 (2026-12-20) ran nine of its ten samples and stopped in
sample 3 at 2.49 ns with a timestep too small in core HBT X91 (element B, cb_n), while the
swing was about 1.04 V and peak VCE about 1.43 V. The same deck run by hand stopped at the same
point, and ran to its end with the Gear method or with gmin at 1e-11 S. The pair testbench now
sets gmin to 1e-11 S, ten times ngspice's default, and keeps the trapezoidal rule, because Gear
damps the oscillation (section CI time). In sample 1, gmin at 1e-11 S moved f0 by 0.7 MHz, the
locked phase by 0.05 %, the swing by 0.005 % and peak VCE by 0.6 mV (hand runs of the
make vce-mismatch decks, extracted core). `make crossings` and `make swing-mismatch` were run
before this change.

## CI time with the wake-up step and wider bias fingers

Two cuts were tried on commit 4d886e2 (2026-12-20). Neither is kept.

The wake-up testbench runs `tran 1p 22.6n`, which limits the step to 1 ps during the 12 ns
before core_en. The limit hardly binds there. Each 4 ps sample of the line noise is a
breakpoint, after which ngspice restarts with a small step, and the tanks ring at f0 under the
noise, so the steps before core_en have a median of 0.53 ps with either limit (at most 1.0 ps at
1 ps and 1.26 ps at 4 ps). The noise acts from the start in both runs (about 0.5 mV rms across
each tank in every nanosecond before core_en). Figures from `signoff sim signoff/tiamesh.toml
wake --corner tt` (extracted core), with `tran 4p 22.6n` in the second run:

| Limit | Swing at READY (V) | Phase at READY (deg) | READY (ns) | Power (mW) | f0 (GHz) | Noise floor (mV) | Start-up (ns) | Peak VCE (V) |
|---|---|---|---|---|---|---|---|---|
| 1 ps | 0.81318 | 0.010829 | 21.608 | 8.9504 | 127.06 | 2.2957 | 1.0458 | 1.3827 |
| 4 ps | 0.81302 | 0.010842 | 21.609 | 8.9515 | 127.06 | 2.3202 | 1.0456 | 1.3835 |

Every figure agrees within 0.2 % but the noise floor, which moved by 1.1 %. At 85 C the swing at
READY moved from 0.74782 to 0.74754 V and the rest as little. The two signoff runs (tt and 85 C
each) took 810 and 776 user CPU seconds, under different loads from other runs on the machine.
The tt deck of the first run, run by hand at both limits side by side with ngspice's rusage,
gives the cost without that noise:

| Limit | Accepted time points | Iterations | User CPU (s) |
|---|---|---|---|
| 1 ps | 75,060 | 271,845 | 381 |
| 4 ps | 74,850 | 271,059 | 383 |

The 4 ps limit saves nothing, so the deck stays at 1 ps.

The second cut would have drawn MV, MSV, MPB and MF with half as many fingers of twice the
width. The kit's lv MOS model is stated valid for 0.15 to 10 um a finger, and all four are at 10
um already. Above that the model's current per um falls (one finger, tt, 27 C, |VGS| 0.9 V,
|VDS| 1.0 V):

| Finger width (um) | l = 0.3 um (uA/um) | l = 0.13 um (uA/um) |
|---|---|---|
| 10 | 34.54 | 84.60 |
| 12.5 | 34.37 | 84.31 |
| 15 | 33.76 | 81.74 |
| 20 | 27.32 | 60.45 |

Copies of the extracted netlist of the pair run at tt and 0.5 % detune (`signoff sim
signoff/tiamesh.toml pair --corner tt --samples 0 --at detune=0.005`) were run through that
run's deck with ngspice and meas/pair.tcl, with the four devices rewritten by a script:

| Netlist | f0 (GHz) | Swing (V) | Phase (deg) | Start-up (ns) | Peak VCE (V) | Tail VCE (V) |
|---|---|---|---|---|---|---|
| as extracted | 127.204 | 0.8034 | 0.0152 | 0.712 | 1.4090 | 0.4146 |
| four devices as half as many 20 um fingers | 127.259 | 0.8087 | 0.0129 | 1.053 | 1.5156 | 0.3830 |
| four devices as one instance each, ng fingers of 10 um | 127.204 | 0.8035 | 0.0152 | 0.704 | 1.4091 | 0.4146 |

The 20 um fingers leave the model's range and move the bias, so they would change the circuit in
simulation. They would also need a second well tie above each device, because the tie row under
it reaches only 20 um up (LU.a). The layout and the schematics stay as drawn.

Most of the time goes into the transistors. ngspice's rusage of the pair run puts 60.3 s of the
75.8 s of analysis in loading the matrix, and each extracted finger is a PSP instance of its own
with its own internal nodes (719 equations). With the four devices merged (20 fewer instances,
659 equations) the matrix load took 49.6 s, with the same 69,300 iterations. In three pairs of
runs side by side the merged netlist took 17 to 24 % less user CPU time than the netlist as
extracted (66.3 against 80.1 s in the pair with rusage). Merging every multi-finger device (32
fewer instances) cut the load to 42.7 s but nearly doubled the factor time (15.1 s against 8.6
s), so it saved no more. signoff extracts each finger as a device, and simulating merged devices
would need a netlist written by the project and named in the configuration's `extracted` key.
The mismatch of a merged device, one draw for all its fingers, would have to be checked against
the kit's mismatch model first.

MR is drawn with 15 um fingers (120 um in 8), over the model's range, where the model gives 2.3
% less current per um than at MD's 10 um fingers. The simulated tail current may therefore sit
about 2 % under what the drawn ratio of MR to MD gives.

MR was then drawn as 12 fingers of 10 um, as MD is, and the tail current at tt rose from 2.79
to 2.92 mA (bias testbench, `signoff sim signoff/tiamesh.toml bias --corner tt`, 2026-12-20).
It is now 11 fingers (section The cores saturated at fast process, 1.6 V, -20 C).

## CI time with the supply term

The pair runs of `make crossings` on commit 4d886e2 (2026-12-20, extracted core) were cut short
by hand, keeping the 0.8 ns window at the new end: at 3.1 ns the window's drift reaches 1.05 %
at slow_cold, 1.4 V, -20 C and at 3.0 ns 1.20 %, against the 1 % bound, so the pair testbench
still ends at 3.5 ns. The CI run of commit 11ff1e0 took 2,136 s and 150.3 CPU-minutes on 8 cores
while `make crossings` ran beside it with up to four simulations, so neither figure is the CI's
own. The CI run of commit 22eb3be, the same design and testbenches with nothing else running,
took 1,510 s and 134.9 CPU-minutes (119.7 before the larger tail current). Between each run's
start and end the pair testbench took about 53 minutes over 29 runs, the wake-up 26 over 4, the
coupling testbench 22 over 3, the model 10 over 3 and the kick 7 over 3. CI stays over its 100
CPU-minute budget (signoff/pending, ci_time).
