# tiamesh

tiamesh is a hard macro for an IHP SG13G2 sub-THz imaging chip. Two self-feeding npn13G2
oscillators (element A and element B) run near 125 GHz and are locked in phase through a
branched-resonator network. A power-down pin and a small sequencer give a defined wake-up to a
READY flag.

The coupling follows High-Power Radiation at 1 THz in Silicon (Sections III and IV and the
Appendix). Each element's quarter-wave collector lines are joined to the other element's at
pi/8 from the cores. Only the out-of-phase mode sees that joint, as a short stub of
Z0 tan(pi/8), so only the in-phase mode oscillates, and a frequency offset between the tanks
leaves a small phase error.

```
             VCC                                  VDD
              |                                    |
   IREF --> [tiamesh_mirror] --tails--> [tiamesh_osc A]==+        PD  --> [input cell] --+
              |  pgate              +-> [tiamesh_osc B]==+        CLK --> [input cell] --+
              v                     |          ||        |                               |
          [tiamesh_vbias] --VB------+   [tiamesh_network: lines, taps, common node]   [tiamesh_seq]
                                                 |                                    |  |  |
                                              rsil feed                      bias_en core_en READY
   tiamesh_core = osc A + osc B + mirror (drawn block)                 kit buffers to the analog enables
```

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VCC | supply | 1.4 to 1.6 V | oscillator and bias supply |
| VDD | supply | same rail as VCC | sequencer and interface cells |
| VSS | ground | 0 V | |
| IREF | input | 100 uA drawn out of the pin | reference current, taken by the chip's NMOS reference |
| PD | input | CMOS | power-down, active high, asynchronous. PD must be high while VCC and VDD rise, because the sequencer has no power-on reset |
| CLK | input | CMOS, 100 MHz | reference clock; it may keep running in power-down |
| READY | output | CMOS | high once both elements oscillate, locked |

When PD falls, bias_en rises at once. Two flip-flops on the gated clock release core_en, which
starts both tails, and READY rises one clock cycle later. When PD rises, everything is reset
within a gate delay.

## Results

The signed-off figures come from the capacitance-extracted layout of tiamesh_core (drawn by
`make layout`, DRC clean, LVS matched), with tiamesh_vbias and the sequencer's cells as
schematics and the lumped network as its SPICE model, simulated in ngspice 45 by the testbench
named in the last column. The extracted column is the worst over tt, slow_cold and fast_hot
from `signoff run signoff/tiamesh.toml` in the CI run of 2026-12-20 on a clean clone (commit
"Run the pair and kick testbenches at 0.25 ps"). The schematic column is the worst from
`signoff sim signoff/tiamesh.toml BENCH --schematic` of the same day, with every row's corners
and samples (the pair, kick and coupling testbenches at 0.2 ps, before the pair and kick moved to
0.25 ps). The schematic has no wire loads now that the core is drawn, and the feedback line is
sized for the drawn base node (about 7 fF), so the schematic runs near 140 GHz with about half the
swing and misses rows that the extracted core meets. No figure comes from the model, which does
not exist yet.

| Figure | Limit | Schematic | Extracted | Worst at (extracted) | Testbench |
|---|---|---|---|---|---|
| Lock, phase at +-1 % detune | <= 10 deg | 0.449 deg | 0.050 deg | tt, +1 % | pair |
| Locked phase at 0.5 % detune | <= 3 deg (stretch 1 deg) | 0.222 deg | 0.026 deg | tt | pair |
| Locked phase, 10 mismatch seeds | <= 3 deg | 2.00 deg over 8 seeds; seeds 3 and 7 fail their operating point | 0.187 deg | tt, seed 5 | pair |
| f0 | 110 to 140 GHz | 137.1 to 143.7 GHz (missed at fast_hot) | 126.5 to 130.0 GHz | fast_hot | pair |
| Differential swing, smaller element | >= 0.5 V | 0.280 V (slow_cold, missed) | 0.534 V (0.638 V at tt) | slow_cold | pair |
| Core enable to swing within 1 dB | <= 3 ns | 0.89 ns | 0.87 ns | slow_cold | pair |
| Peak VCE at 1.6 V, -20 C and 85 C | < 1.6 V | 1.337 V | 1.540 V | fast_hot, -20 C | pair |
| Tail VCE across the tail HBT, locked window | >= 0.25 V | 0.289 V | 0.296 V (instantaneous minimum 0.276 V) | slow_cold | pair |
| Swing at slow process, 1.4 V, 85 C | >= 0.5 V | no value: element A swings 0.232 V, under the 0.25 V that the measurement needs | 0.422 V (missed, open) | slow_cold, 85 C | pair |
| Locked phase over the closed form, +-1 % | 0.7 to 1.3 | -1.31 | -0.92: -0.0420 deg against +0.0456 deg (open) | tt | coupling |
| Locked phase at zero detune (testbench floor) | <= 0.001 deg | 2.4e-7 deg | 4.6e-6 deg | tt | coupling |
| Phase change at half the time step | <= 0.001 deg | 0.00001 deg | 0.00008 deg | tt | coupling |
| Realised offset over set detune | 0.95 to 1.05 | 0.967 to 0.991 | 0.967 to 0.974 | slow_cold | coupling |
| (Z0/Rtank)^2 | <= 2 | 0.141 (fast_hot, Rtank 80 ohm) | 0.029 (Rtank 176 ohm, loaded Q 8.3) | slow_cold | coupling |
| Out-of-phase kick, final phase | <= 10 deg | no value: step too small where the 48 mA drive comes on | 0.026 deg, released at 182 to 184 deg and 1.10 to 1.15 V | fast_hot | kick |
| Second harmonic into 50 ohm | printed | -27.2 to -22.9 dBm | -25.1 to -20.9 dBm | | harmonic |
| Bias settling from bias_en | <= 8 ns | 6.65 ns | 6.93 ns | slow_cold | bias |
| Tail overshoot, 5 % IREF step | <= 10 % | 0.007 % | 0.007 % | tt | bias |
| Helper loop phase margin (Tian) | >= 45 deg | 79.4 deg | 78.0 deg | fast_hot | loop |
| Swing at READY, typical | >= 0.5 V | 0.317 V (missed) | 0.654 V | tt | wake |
| Swing at READY | >= 0.5 V | 0.293 V (slow_cold, missed) | 0.553 V | slow_cold | wake |
| Swing at READY, slow process, 1.4 V, 85 C | >= 0.5 V | no value: element A swings 0.242 V | 0.430 V (missed, open) | slow_cold, 85 C | wake |
| Phase at READY, 0.5 % detune | <= 3 deg | 0.197 deg | 0.020 deg | fast_hot | wake |
| Start-up inside the wake-up, from core_en | <= 3 ns | 1.42 ns | 1.24 ns | slow_cold | wake |
| Peak VCE inside the wake-up, each corner's own supply and temperature | < 1.6 V | 1.325 V | 1.522 V | fast_hot, 85 C | wake |
| PD falling to READY | | 21.6 ns | 21.6 ns | slow_cold | wake |
| Supply power, locked and ready | <= 50 mW | 7.46 mW | 7.46 mW | tt | wake |
| Power-down current, CLK running | <= 10 uA | 4.46 uA | 4.45 uA | fast_hot | pd |

The coupling testbench resolves the locked phase: its zero-detune floor and its half-step change
stay far under 0.001 deg at tt, now that the tail buses of A and B are drawn as mirror images.
The element of higher free-running frequency lags, against the closed form. The design notes
give the analysis ("Closed form: the cause of the sign, and three attempts"): the join of B's
scaled lossy lines to A's gives B more conductance, and no bias moved the ratio into its window,
so the row stays open with its best figure. The swing at slow process, 1.4 V, 85 C stays under
0.5 V on the extracted core and is open too, and so does the crossed corner of fast transistors
with slow passives and HBTs at 1.6 V, 85 C (0.491 V).

Mismatch outside CI, on the extracted core (design notes, section Mismatch over 100 seeds):
`make mismatch` (its signoff sim command, run with -j 5, 2026-12-20) over 100 fixed seeds at tt
gives a worst locked phase of 0.192 deg (seed 23), a smallest swing of 0.525 V (seed 58) and a
largest peak VCE of 1.462 V, with no failed seed; `make vce-mismatch` (likewise, -j 3) over 10
seeds at fast process, 1.6 V, -20 C gives peak VCE 1.518 to 1.571 V.

CI time: the CI run on a clean clone took 15.5 minutes on 8 cores and 88 CPU-minutes, the whole
of `.ci/run` with both configurations (design notes, section CI time).

The plots are from the typical runs of that CI run on the extracted core, redrawn by
`make plots`. The wake-up plot shows the line noise before core_en on a log scale, the growth
from it and READY:

![Wake-up](doc/wake.png)

![Locked phase](doc/phase.png)

The core's own configuration (`signoff run signoff/tiamesh_core.toml`, in the same CI run) ends
SIGNOFF PASS: zero DRC errors, an LVS match, capacitance-only extraction (13,236 um2), swing
0.534 V worst at slow_cold on the extracted core, and the planted layout fault caught by LVS.
The drawn core, element A on the left, element B mirrored on the right, and the bias mirror
with the interleaved tails on the axis (`make layout-plot`):

![Layout](doc/layout.png)

## Use

Two commands do all the set-up and work on a fresh machine with the tools below:

```
make wake    # builds everything, then the macro's wake-up at typical, printing its figures
make test    # builds everything, runs the Tcl tests, then signoff run on both configurations
```

CI runs `bash .ci/run`, which installs its packages and runs `make test`. Longer runs stay
outside CI and are recorded in the design notes: `make mismatch` (100 seeds of the pair at tt),
`make vce-mismatch` (10 seeds at fast process, 1.6 V, -20 C), `make crossings` (the crossed
corners) and `make element` (the element testbench behind the closed-form analysis).

## Tools

The project needs ngspice 45, xschem, KLayout, Icarus Verilog, Verilator, Yosys (with
read_slang), tclsh 8.6 with tcllib, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command
installed on the machine. `signoff run` prints a verdict as its last line, and only SIGNOFF PASS
is signed off. The run ends SIGNOFF OPEN while anything in `signoff/pending` is not yet met or
not yet built. `make plots` redraws the PNG files in doc/ from the typical runs and needs
gnuplot.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaves (tiamesh_osc, tiamesh_mirror, tiamesh_vbias) and SPICE levels above them |
| layout/ | the KLayout script that draws tiamesh_core, and its plot script |
| rtl/, syn/ | the sequencer in SystemVerilog, its co-simulation wrapper and its synthesis script |
| benches/ | ngspice testbenches, one a testbench of signoff/tiamesh.toml |
| meas/ | the Tcl measurement package and its drivers |
| tests/ | Tcl tests (`tclsh tests/run_tcl.tcl`), their inputs, the planted faults and the crossed-corner configuration |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | design review, design notes, plots |
