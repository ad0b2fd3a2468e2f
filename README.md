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
   tiamesh_core = osc A + osc B + mirror + vbias (drawn block)         kit buffers to the analog enables
```

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VCC | supply | 1.4 to 1.6 V | oscillator and bias supply |
| VDD | supply | same rail as VCC | sequencer and interface cells |
| VSS | ground | 0 V | |
| IREF | input | 100 uA drawn out of the pin | reference current, taken by the chip's NMOS reference. Every figure is at 100 uA. The swing scales with IREF, so IREF must not fall below 100 uA |
| PD | input | CMOS | power-down, active high, asynchronous. PD must be high while VCC and VDD rise, because the sequencer has no power-on reset |
| CLK | input | CMOS, 100 MHz | reference clock; it may keep running in power-down |
| READY | output | CMOS | high once both elements oscillate, locked |

When PD falls, bias_en rises at once. Two flip-flops on the gated clock release core_en, which
starts both tails, and READY rises one clock cycle later. When PD rises, everything is reset
within a gate delay.

## Results

Every figure, with its corners, its source (the real-number model, the schematic or the
capacitance-extracted layout) and the run that made it, is in the [datasheet](doc/datasheet.md),
with the wake-up, the locked phase against detune, f0 and swing against temperature, the crossed
corners, and the layout. In short, from `.ci/run` on a clean clone of commit 11ff1e0
(2026-12-20):

- `signoff run signoff/tiamesh.toml` ends SIGNOFF OPEN. 34 of its 35 rows are met, every one on
  extracted layouts. The row that is not met stands in signoff/pending with its figure: the
  locked phase over the closed form (+0.460 against 0.7 to 1.3, on a detune that loads one
  tank). Its two planted faults are caught: element B's taps crossed (model_ready) and a
  one-stage PD release synchroniser (sequencer_icarus).
- `signoff run signoff/tiamesh_core.toml` ends SIGNOFF PASS: zero DRC errors, an LVS match,
  capacitance-only extraction, the swing of the core alone at three corners, and two planted
  faults caught by LVS (a tail emitter strap left off, and the generator's decoupling capacitor
  entered a hundred times too large in the schematic).
- At the three corners the pair runs at 125.7 to 128.9 GHz with 0.653 to 0.879 V of swing over a
  settled window (0.530 V at slow process, 1.4 V, 85 C), a locked phase of at most 0.015 deg at
  0.5 % detune (0.141 deg over ten mismatch seeds), peak VCE of at most 1.510 V at 1.6 V,
  8.65 mW at tt and 4.63 uA in power-down at fast_hot. PD to READY is 21.6 ns in the transistor
  wake-up and at most 29.9 ns with the model over the clock phase.
- The real-number model (rtl/tiamesh_pair_model.sv) takes its parameters from block runs at
  each corner and gives +0.0088 deg at 0.5 % detune at tt against +0.0110 deg from the
  transistors, a ratio of 0.801 against the row's 0.8.
- The sequencer passes its self-checking testbench in Icarus and Verilator with no failure and
  its reset test with no unknown output, and routes through the stock OpenROAD flow with no
  violation, 7.328 ns of setup slack and 0.137 ns of hold slack.
- `.ci/run` on a clean clone of commit 22eb3be, whose design and testbenches are those of
  11ff1e0, took 25.2 minutes and 134.9 CPU-minutes on 8 cores with nothing else running, over
  the 100 CPU-minutes of its budget (signoff/pending), and ended with the same verdicts.

The swing is proportional to the tail current, and the swing per unit of current differs by a
factor of two between slow HBTs at 85 C and fast ones at -20 C. The smallest swing is at 1.4 V,
and peak VCE matters only at 1.6 V, so the tails carry enough current for the swing at 1.4 V and
the base bias has a supply term: VB, and with it each element's emitter node, rises about half
as fast as VCC, which keeps peak VCE at 1.6 V about 0.1 V lower than a fixed VB. Five plans were
reviewed before design work; a shared amplitude loop and a beta-replica tail were not built
(doc/design_review.rst, doc/design_notes.md). The specification describes the generator as VB
at one Vbe plus 0.3 V; that holds at 1.4 V and slow, -20 C, and VB is higher at higher supply
(datasheet, Blocks). The fixed tail current still leaves the swing at slow process, 1.4 V,
85 C under its 0.55 V budget (0.530 V), while at 1.6 V with fast HBTs the cores reach
saturation at the collector trough, where one of the 24 crossed corners stops the simulator
(signoff/pending, crossing_saturation).

The schematic, which has no wire loads now that the core is drawn, misses rows that the extracted
core meets (`signoff sim signoff/tiamesh.toml BENCH --schematic`, 2026-12-20, before the emitter
join): f0 143.7 GHz at fast_hot, swing 0.280 V and swing at READY 0.293 V at slow_cold. Every row
is judged on the extracted core, and the schematic view stays listed in signoff/pending.

`signoff run signoff/tiamesh.toml --release` was last tried on the build of the CI run of
commit 147f37b, before this change, and ended SIGNOFF FAIL on the rows then open.

![Wake-up](doc/wake.png)

## Use

Two commands do all the set-up and work on a fresh machine with the tools below:

```
make wake    # builds everything, then the macro's wake-up at typical, printing its figures
make test    # builds everything, runs the Tcl tests, then signoff run on both configurations
```

CI runs `bash .ci/run`, which installs its packages and runs `make test`. Longer runs stay
outside CI and are recorded in the design notes or the datasheet: `make mismatch` (100 seeds of
the pair at tt), `make vce-mismatch` (10 seeds at fast process, 1.6 V, -20 C), `make
swing-mismatch` (10 seeds at slow_cold), `make crossings` (the 24 crossed corners of process,
passives, supply and temperature), `make element` (the element testbench behind the closed-form analysis),
`make model-detune` (the model and the transistors from -2 % to +2 % of detune) and
`make temperature` (the pair over temperature and supply at typical process).

## Tools

The project needs ngspice 45, xschem, KLayout, Icarus Verilog, Verilator, Yosys (with
read_slang), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, tclsh 8.6 with tcllib,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
machine. `signoff run` prints a verdict as its last line, and only SIGNOFF PASS
is signed off. The run ends SIGNOFF OPEN while anything in `signoff/pending` is not yet met or
not yet built. `make plots` redraws the PNG files in doc/ from the CI run's typical wake-up and
the recorded runs of `make model-detune` and `make temperature`, and needs gnuplot.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaves (tiamesh_osc, tiamesh_mirror, tiamesh_vbias) and SPICE levels above them |
| layout/ | the KLayout script that draws tiamesh_core, and its plot script |
| rtl/, syn/ | the sequencer and the real-number pair model in SystemVerilog, the sequencer's co-simulation wrapper and its synthesis script |
| flow/ | the stock OpenROAD flow's settings and script for the sequencer |
| benches/ | ngspice testbenches and the SystemVerilog testbenches of the model and the sequencer, one a testbench of signoff/tiamesh.toml |
| meas/ | the Tcl measurement package and its drivers |
| tests/ | Tcl tests (`tclsh tests/run_tcl.tcl`), their inputs, the planted faults and the crossed-corner configuration |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | datasheet, design review, design notes, plots |
