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
   tiamesh_core = osc A + osc B + mirror (drawn block, later)          kit buffers to the analog enables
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

Every figure below comes from the schematic (xschem and SPICE netlists with junction areas and
estimated wire loads), simulated in ngspice 45 by the testbench named in the last column. None
comes from the model or an extracted layout, because neither exists yet. The runs are
`signoff sim signoff/tiamesh.toml BENCH --corner CORNER`, and the worst over the three corners
comes from `signoff run signoff/tiamesh.toml`.

| Figure | Limit | Result | Worst at | Testbench |
|---|---|---|---|---|
| Lock, phase at +-1 % detune | <= 10 deg | 0.043 deg | fast_hot, -1 % | pair |
| Locked phase at 0.5 % detune | <= 3 deg (stretch 1 deg) | 0.029 deg | fast_hot | pair |
| Locked phase, 10 mismatch seeds | <= 3 deg | 0.115 deg | tt, seed 5 | pair |
| f0 | 110 to 140 GHz | 122.99 to 126.91 GHz | slow_cold | pair |
| Differential swing, smaller element | >= 0.5 V | 0.600 V (0.697 V at tt) | slow_cold | pair |
| Core enable to swing within 1 dB | <= 3 ns | 1.00 ns | slow_cold | pair |
| Peak VCE at 1.6 V, -20 C and 85 C | < 1.6 V | 1.567 V | fast_hot, -20 C | pair |
| Tail VCE, locked window | >= 0.25 V | 0.332 V | slow_cold | pair |
| Out-of-phase kick, final phase | <= 10 deg | 0.029 deg | fast_hot | kick |
| Locked phase over the closed form, +-1 % | 0.7 to 1.3 | -0.92 (missed, pending) | tt | coupling |
| (Z0/Rtank)^2 | <= 2 | 0.020 (0.018 at tt, with Rtank 222 ohm, Z0 30 ohm, loaded Q 8.7) | slow_cold | coupling |
| Second harmonic into 50 ohm | printed | -27.5 to -22.8 dBm | | harmonic |
| Tail overshoot, 5 % IREF step | <= 10 % | below 0.001 % | tt | bias |
| Swing at READY, typical | >= 0.5 V | 0.709 V | tt | wake |
| Swing at READY | >= 0.5 V | 0.613 V | slow_cold | wake |
| Phase at READY, 0.5 % detune | <= 3 deg | 0.018 deg | fast_hot | wake |
| PD falling to READY | | 22.1 ns | tt | wake |
| Supply power, locked and ready | <= 50 mW | 7.11 mW | tt | wake |
| Power-down current, CLK running | <= 10 uA | 4.47 uA | fast_hot | pd |

The coupling testbench's own floor is 1.3e-8 deg at zero detune and its step error 0.0001 deg,
both under 0.001 deg, so the closed-form comparison is resolved. The sign of the locked phase is
opposite to the closed form's while the magnitudes agree within 8 %, and the row stays open.
The design notes give the analysis under "Locked phase against the closed form". The model
and the drawn core do not exist yet, so their rows and the planted faults stand in
`signoff/pending`.

The plots are from the typical runs of `signoff sim` (schematic), redrawn by `make plots`:

![Wake-up](doc/wake.png)

![Locked phase](doc/phase.png)

## Use

Two commands do all the set-up and work on a fresh machine with the tools below:

```
make wake    # builds everything, then the macro's wake-up at typical, printing its figures
make test    # builds everything, runs the Tcl tests, then signoff run on signoff/tiamesh.toml
```

CI runs `bash .ci/run`, which installs its packages and runs `make test`.

## Tools

The project needs ngspice 45, xschem, Icarus Verilog, Verilator, Yosys (with read_slang),
tclsh 8.6 with tcllib, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
installed on the machine. `signoff run` prints a verdict as its last line, and only SIGNOFF PASS
is signed off. The run ends SIGNOFF OPEN while anything in `signoff/pending` is not yet met or
not yet built. `make plots` redraws the PNG files in doc/ from the typical runs and needs
gnuplot.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaves (tiamesh_osc, tiamesh_mirror, tiamesh_vbias) and SPICE levels above them |
| rtl/, syn/ | the sequencer in SystemVerilog, its co-simulation wrapper and its synthesis script |
| benches/ | ngspice testbenches, one a testbench of signoff/tiamesh.toml |
| meas/ | the Tcl measurement package and its drivers |
| tests/ | Tcl tests (`tclsh tests/run_tcl.tcl`) and their inputs |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design notes, plots |
