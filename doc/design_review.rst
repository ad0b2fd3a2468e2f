Design review
=============

The plan was reviewed by reading before design work, and again when the oscillator element
changed. Each finding below has its failing case, its severity, what was done, and the test or
run that covers it. A covering run named here is a testbench of ``signoff/tiamesh.toml``.

Review of the first plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A beta-helper HBT mirror holds its input at two Vbe, 1.61 to 1.68 V at slow_cold, above
       the 1.4 V supply, so no reference on that rail can feed it.
     - serious
     - IREF is drawn out of the pin and received by an sg13_lv PMOS diode. The helper is an
       sg13_lv follower. Every testbench draws IREF through an sg13_lv NMOS sink.
     - ``bias`` (settle_ns) and every testbench at slow_cold
   * - R2
     - Peak VCE reached 1.62 to 1.65 V at fast_hot with the first swing window, and series
       line loss flattered the row.
     - serious
     - Line loss is a shunt conductance, the common node is fed through rsil, and peak VCE is
       taken sample by sample (see S1).
     - ``pair`` vce_peak_v at 1.6 V, -20 C and 85 C
   * - R3
     - Flip-flops held in reset with CLK running draw 11 to 15 uA at fast_hot.
     - serious
     - The clock is stopped at the pin by sg13g2_lgcp_1, and the ``pd`` testbench simulates the
       synthesised sequencer at transistor level.
     - ``pd`` idle_ua
   * - R4
     - Scaling only B's lines moved the tank by 0.65 to 0.83 of the set detune.
     - serious
     - B's lines are scaled by 1/(1 + detune/k), and the realised offset is measured with the
       taps opened.
     - ``coupling`` offset_ratio, held by the row detune_offset of signoff/tiamesh.toml
   * - R5
     - Z0, Rtank, swing and tail current were inconsistent; 12 mA tails would drive over 1 V.
     - serious
     - Tails set by the swing, Z0 = 30 ohm, expected phase restated near 0.01 deg at 0.5 %.
     - ``pair`` swing_v, ``wake`` power_mw, ``coupling`` z0_rtank_sq
   * - R6
     - The closed form could not be checked at the first plan's phase resolution.
     - serious
     - Loaded Q with the measured Rtank, offset measured with taps opened, +1 % and -1 % runs
       differenced, a zero-detune floor (see S2).
     - ``coupling`` closed_form_ratio
   * - R7
     - Four equal pi/8 sections pulled f0 to 99 to 110 GHz, and shortening all of them moved
       the tap off pi/8.
     - serious
     - The tap section matches a pi/8 line exactly at f0; only the sections beyond it are
       retuned.
     - ``pair`` f0_ghz, ``coupling`` tap_reactance_ohm beside z0_tan_ohm
   * - R8
     - One npn13G2 instance per HBT gave a free-running offset sigma near 1.7 % and tails
       differing by 14 %.
     - serious
     - Every core HBT and every tail is several separately drawn instances.
     - ``pair`` phase_mismatch (10 seeds)
   * - m1
     - A quenched or unlocked pair could read as a small phase.
     - minor
     - The phase measurement gives no value below 0.25 V of swing or beyond 0.1 % of frequency
       difference.
     - Tcl tests of the measurement
   * - m2
     - READY could stay high with the tails off after a short PD pulse.
     - minor
     - READY is gated by core_en.
     - ``wake``
   * - m3
     - The wake testbench had no start-up noise.
     - minor
     - Every testbench that starts the oscillators injects seeded noise sized by .noise.
     - ``pair``, ``kick``, ``harmonic``, ``coupling``, ``wake``
   * - m4
     - With every line returned to VCC the common node showed no second harmonic.
     - minor
     - The lines meet at a common node fed through rsil.
     - ``harmonic`` p2_dbm
   * - m5
     - The bias settle figure was a 5 % step, not the start from bias_en.
     - minor
     - settle_ns is taken from bias_en.
     - ``bias`` settle_ns
   * - m6
     - The generator's PMOS source keeps only about 0.15 V at slow_cold.
     - minor
     - Sized for that headroom.
     - ``bias`` at slow_cold
   * - m7
     - An .ic on a collector becomes a large current kick through the line inductors.
     - minor
     - The kick testbench uses opposite current pulses.
     - ``kick``
   * - m8
     - HBT self-heating stalls ngspice at zero current or cold.
     - minor
     - The start from rest at slow_cold was checked on a one-HBT deck first.
     - ``bias`` at slow_cold

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Peak VCE read at the collector's peak misses the true maximum, because the emitter has its
       own swing out of phase (1.59 V read against 1.606 V true in the worked case).
     - serious
     - vce_peak_v is the sample-by-sample maximum of v(collector) - v(emitter) over every core
       and tail HBT, from core_en to the end of the run.
     - ``pair`` vce_peak_v, and the Tcl test with the worked case
   * - S2
     - A phase resolution of 0.005 deg is 25 % of the 0.02 deg signal, so the 30 % row could
       not decide.
     - serious
     - The closed-form ratio gets no value unless the zero-detune floor and the change at half
       the time step both stay below 0.001 deg.
     - ``coupling`` floor_deg and step_error_deg, held by the rows phase_floor and phase_step
       of signoff/tiamesh.toml, and closed_form_ratio
   * - S3
     - With PD tied low while the supplies rise, the flip-flops can come up with core_en and
       READY high before the bias has settled.
     - serious
     - PD must be high until VCC and VDD are valid. The rule is in the port table and at the
       PD port of the RTL. No power-on reset was added.
     - none in CI. A supply ramp with PD low at transistor level raised READY at 0.52 V of VDD,
       as the case predicts

Review of the changed oscillator element
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - With the 145 ohm feedback line and about 10 fF on the shared emitter, the element's
       common mode (A+ and A- against B+ and B-) has a growing pole near 100 GHz at every corner.
     - serious
     - An emitter snubber of 25 ohm rsil and 0.29 pF cap_cmim to VSS in each element. The node
       is a virtual ground for the wanted mode.
     - ``kick`` and ``pair`` (a growing common mode breaks the lock and swing rows)
   * - E2
     - Taking Q as pi Rtank/(4 Z0) leaves out the feedback line's susceptance slope and reads the
       closed form 1.36 times low.
     - minor
     - Q is the total susceptance slope at the collector over 1/Rtank, from an AC run with the
       taps open and the core on.
     - ``coupling`` q_loaded
   * - E3
     - The swing budget of 0.52 to 0.56 V was out of date, and peak VCE depends on a gain magnitude of 2.2
       or less.
     - minor
     - Tails set near 1.7 mA, for 0.70 V at tt and 0.60 V at slow_cold.
     - ``pair`` swing_v and vce_peak_v
   * - E4
     - Equation (3) was solved at 1.9 mA, not at the core's bias.
     - minor
     - Resolved at 1.2 mA: 155 ohm and 73.3 deg.
     - ``pair`` f0_ghz and swing_v

Review of the changed bias mirror
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - With 8 tail instances at the 160 uA that a 65 um reference PMOS gives, each tail carries
       1.28 mA, and the current-limited swing falls well short of the plan's window.
     - serious
     - The reference PMOS is 85 um, so each instance carries about 210 uA and each tail about
       1.7 mA. The swing was shown at slow_cold before the count was fixed.
     - ``pair`` swing_v at every corner
   * - B2
     - When core_en closes the emitter switches, the base line sags, the reference node winds up
       by 20 to 30 mV, and the tail current overshoots by 35 to 70 % for about 0.3 ns.
     - minor
     - The pull-up is 300 uA, and a 4.7 kohm rppd in the switch gates ramps the tails on over
       about 0.5 ns.
     - ``pair`` startup_ns and vce_peak_v

Review of the first landed design
---------------------------------

The landed design was read against its netlists and the waveforms of a clean CI run, with one
toy-pair run outside the project (two cubic negative conductances on a copy of the network).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The element of higher free-running frequency lags, ratio -0.92 at tt, while the closed
       form has it leading. The closed form holds only for an element whose reactance does not
       move with its swing.
     - serious
     - An element testbench measured the element's frequency against its swing (+1.15 GHz/V) and
       its amplitude stiffness. A linear model of the pair built from those figures and the
       network's own AC admittance predicts -0.0355 deg against -0.0289 deg measured: the sign
       comes from the join of B's scaled lossy lines to A's, which gives B 13.6 uS more
       conductance at +1 %, not from amplitude-to-phase conversion. Three recorded attempts
       (base feed, VB, tail current) left the ratio between -0.79 and -0.92, so the row stays
       open (design notes).
     - ``coupling`` closed_form_ratio, ``element`` (make element)
   * - L2
     - tail_vce_v was v(ea) to ground and included the drop of the core_en NMOS under each tail.
     - minor
     - The tail HBT's own collector-emitter voltage is read (ea to emitter_a0 and eb to
       emitter_b0), and its instantaneous minimum over the window is printed as
       tail_vce_min_v.
     - ``pair`` tail_vce_v (row tail_headroom), Tcl test drivers-1.1
   * - L3
     - The wake testbench's noise sources reached no real node, so a clock edge 5 ns after
       core_en started the oscillation, and the bias needed 11 to 14 ns against about 10 ns
       between bias_en and core_en.
     - serious
     - The line noise is a seeded current inside the lumped network, passed down from the
       macro's parameters. wake.tcl refuses a run with no noise before core_en or whose swing
       has not left the floor within 2.5 ns of core_en. The line noise was silent because ngspice 45 gives no output from a trrandom
       source with a delay. The bias now settles in 4.5 to 6.8 ns from bias_en, with a
       limited pull-down on pgate at start-up and a smaller vb cmim.
     - ``wake`` startup_ns (row wake_startup), ``bias`` settle_ns (row bias_settle), Tcl tests
       wake-2.9 and wake-2.10
   * - L4
     - Realised offset over set detune was 1.005 at tt, 1.15 at slow_cold and 0.52 at
       fast_hot, read with both elements running through the common node.
     - serious
     - Each element is measured alone, the other held off by 10 pF at each collector. Every
       testbench of the pair sets k_detune from its own corner's resonance search. The realised ratio is 0.976 at slow_cold and 0.972 at fast_hot
       (schematic).
     - ``coupling`` offset_ratio (row detune_offset)
   * - L5
     - Peak VCE at fast process, 1.6 V, -20 C read 1.567 V, set by a start-up overshoot of
       the swing (1.026 V against 0.896 V settled), with up to 35 mV more under mismatch.
     - serious
     - The 0.29 pF snubber cmim was a charge reservoir that made the swing overshoot
       while the emitter rose by 0.16 V, and at 0.1 pF it is gone on the schematic. On the
       extracted core peak VCE is 1.541 V at fast process, 1.6 V, -20 C, and ten mismatch seeds
       there (make vce-mismatch, recorded in the design notes) read 1.518 to 1.571 V.
     - ``pair`` vce_peak_v (row vce_peak), ``wake`` vce_peak_v (row wake_vce_peak),
       make vce-mismatch (outside CI)
   * - L6
     - Swing at slow process, 1.4 V, 85 C was 0.40 to 0.46 V, under the 0.5 V row.
     - serious
     - Not met. Tail current raised by 10 % (MR 94 um), which the smaller snubber allows,
       and the base line shortened to 38 deg for the drawn base node. Three recorded attempts
       (design notes) leave the extracted core under 0.5 V there, and the rows stay open.
     - ``pair`` swing_v (row swing_hot), ``wake`` swing_at_ready_v (row function_hot)
   * - L7
     - The 5 % reference step is filtered by pgate, so the overshoot row could not fail.
     - minor
     - Tian's loop break in a copy of the netlist: phase margin 79.6 to 80.8 deg,
       crossover 452 to 513 MHz (schematic).
     - ``loop`` phase_margin_deg (row bias_margin)
   * - L8
     - The kick's odd-mode peak was 5 % of the swing and died within 60 ps, so a pair with a
       stable antiphase state would pass.
     - serious
     - The kick testbench holds the pair in antiphase at full swing with antiphase
       currents at the corner's resonance, then releases it, and refuses a run that did not
       reach that state.
     - ``kick`` phase_deg (row kick)

Review of the loop-break ports
------------------------------

To show the beta-helper loop's margin, the plan first split MF's gate from the reference node
into two ports of tiamesh_mirror and tiamesh_core, strapped in tiamesh_pair. A fresh reviewer
read the change before design work and found the faults below, so the ports were not split.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The strap would exist only in tiamesh_pair, which is not drawn. The drawn core would pass
       LVS with MF's gate open, and at tt the open gate gives 6.93 mA a tail (gate left high) or
       0.17 uA (gate at VSS).
     - serious
     - MF's gate stays on the reference node inside the core. The loop testbench breaks the
       loop in its own copy of the netlist.
     - ``loop`` (fails unless exactly one gate on the reference net is found), LVS of the
       drawn core
   * - P2
     - A testbench that gave the new port its own net would leave the gate floating with no
       ngspice error, and the overshoot row would still pass (6.5 mA a tail).
     - serious
     - No port is split, and the loop testbench prints the tail current and fails when it is
       off the mirror ratio.
     - ``loop``
   * - P3
     - With the node moved to a port, ``v(xdut.xm.ref)`` in the bias testbench would vanish and
       drop four printed figures without failing the run.
     - minor
     - The bias testbench fails when a printed vector is missing.
     - ``bias``
   * - P4
     - Shrinking the 1 pF reference cmim would not speed the bias up (12.9 ns against 12.8 ns
       at tt). pgate slews on 100 uA into about 1.5 pF, and vb charges a 2 pF cmim.
     - serious
     - CC is kept. pgate is pulled down at start-up by a limited pull-down that a copy of
       the mirror current ends, MPB is halved and the vb cmim is 0.2 pF.
     - ``bias`` settle_ns (row bias_settle)

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - A trrandom source with any delay gives 0 A for the whole run in ngspice 45, so start-up
       noise timed by its delay never acts.
     - serious
     - The line noise has no delay and is switched on by a macro parameter in the wake
       testbench alone.
     - ``wake`` (refuses a run with no noise before core_en), Tcl test wake-2.9
   * - F2
     - .csparam copies follow every reset, so the detune search restored its own last detune
       and open taps, and every pair row would have run at -1 % with the taps open.
     - serious
     - The given values are kept in ngspice variables before the search.
     - ``pair``, ``kick`` (their printed k_detune and locked phases)
   * - F3
     - The drawn base node carries 6.9 fF against the 1 fF estimate, about 40 deg of the base
       line, so the first extracted core did not start at slow process, 85 C, and reached
       1.77 V of peak VCE at fast process, 1.6 V, -20 C.
     - serious
     - Base line 38 deg, theta_beyond 24 deg, MR 94 um.
     - ``pair`` rows on the extracted core
   * - F4
     - The drawn tail buses of A and B carry 28.3 and 30.7 fF, which leaves 0.0013 deg of
       locked phase at zero detune, over the 0.001 deg floor row.
     - minor
     - Each bus runs low on its own element's side of the axis and high on the other, and the
       two cross at the axis, so they are mirror images but for the crossing: 29.209 and
       29.218 fF. The zero-detune phase at tt is 4.6e-6 deg (coupling testbench, extracted
       core, CI run of 2026-12-20).
     - ``coupling`` floor_deg (row phase_floor)
   * - F5
     - Probes two levels down (the pair inside a testbench) do not reach the extracted core.
     - minor
     - The pair and coupling testbenches place the core at their own top level beside
       tiamesh_periphery.
     - ``pair`` tail_vce_v, ``coupling`` rtank_ohm
   * - F6
     - CI took about 36 minutes and 205 CPU-minutes on 8 cores, against 30 and 100: 0.5 ps
       noise samples restarted the integration every 0.5 ps, Gear needed 0.1 ps, the wake-up
       ran Gear at a 1e-4 tolerance over 218,000 time points, and each finger of the 19 tail
       switches was a PSP device of its own.
     - serious
     - 2 ps noise samples (4 ps for the line noise), the trapezoidal rule at 0.25 ps in the
       pair and kick testbenches and 0.2 ps in the others, the wake-up at ngspice's own step
       control and tolerance, one-finger tail switches, and shorter bias and pd runs, each
       compared with the former settings (design notes, section CI time). CI on a clean clone:
       15.5 minutes and 88 CPU-minutes.
     - the CI run's own time (README)
   * - F7
     - The detune search swept 105 to 140 GHz, so on the schematic, which runs near 140 to
       146 GHz without wire loads, it found no resonance, and every pair, kick and coupling run
       there failed.
     - minor
     - The search sweeps 100 to 160 GHz.
     - ``pair``, ``kick``, ``coupling`` with --schematic
   * - F8
     - The first real-number model integrated both elements' envelopes with the element
       linearised near f0. The join moves the out-of-phase mode about 100 GHz away, where that
       line says nothing, and takes 1.2 mS of line loss off it, so the model locked in
       antiphase where the transistors lock in phase.
     - serious
     - The model integrates the free mode's envelope and lets the other mode's share relax at
       w0/2Q to its balance (design notes, The model locked in antiphase).
     - ``model`` ready_ns and phase_error_deg, Tcl tests of meas/model.tcl
   * - F9
     - With PD initialised high, the sequencer's flip-flops saw no reset edge in RTL simulation,
       so their outputs stayed unknown and READY never rose.
     - serious
     - The testbenches raise PD from unknown at time zero, as the supplies do, and the reset
       test counts every unknown output.
     - ``logic`` reset_unknowns
   * - F10
     - The first CI run with the model, logic and flow testbenches took 107.8 CPU-minutes,
       over 100. The crossed-taps fault reran the whole model testbench at every corner.
     - serious
     - The model testbench runs the join first and stops where the join leaves no in-phase
       mode, the pair testbench ends at 2.7 ns, the coupling testbench's free-running runs at
       1.8 ns and its locked runs and the harmonic testbench at 2.6 ns, each compared with the
       longer run (design notes, CI time with the model, logic and flow). CI: 91.8
       CPU-minutes.
     - the CI run's own time (README)

Review of the drawn design
--------------------------

The design with the drawn core, the model, the sequencer flow and the datasheet was read against
its netlists, layout script, testbenches and a clean CI run, with runs outside the project on
copies of it. D1 is fixed by the supply term in the base bias and the larger tail current,
reviewed below as the fifth plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - With a fixed tail current the swing falls under 0.5 V wherever the HBTs are slow and hot
       (0.423 V at ss, 1.4 V, 85 C), while peak VCE at ff, 1.6 V, -20 C reaches 1.571 V over
       10 seeds. No fixed current serves both ends.
     - serious
     - The swing binds only at 1.4 V and peak VCE only at 1.6 V, and peak VCE falls one for
       one as VB rises. MR is 110 um (tails about 1.17 times the former current) and VB has a
       supply term from VCC through RT, so peak VCE at 1.6 V is about 0.1 V lower (design
       notes, A supply term in the base bias). Five plans were reviewed (below); the fifth is
       built. The swing at slow process, 1.4 V, 85 C misses the 0.55 V budget (H4).
     - rows swing_hot and function_hot, make crossings, make swing-mismatch, make vce-mismatch
   * - D2
     - The detune scaled all of B's lines, feedback lines and stub included, so it detuned B's
       element and not its tank, which the closed form does not contain. Both gave a locked
       phase of the opposite sign (ratio -0.919 at tt).
     - serious
     - The detune loads one tank at its collectors with a capacitance (A's for a positive
       detune, B's for a negative one), calibrated at each corner by a resonance search of each
       element in turn, with the small-signal shift taken as 0.925 of the free-running one.
       Each element is run alone at both signs. The former line-scaled ratio is printed beside
       the row as line_scaled_ratio. The closed-form ratio is +0.413 at tt, still under 0.7.
     - ``coupling`` closed_form_ratio (row closed_form), offset_ratio (row detune_offset),
       line_scaled_ratio
   * - D3
     - The pair testbench's swing window ended at 2.7 ns, 2.5 ns after core_en, so the start-up
       row could not fail, and a slow creep read as settled. The swing read 2 to 4 % under its
       settled value.
     - serious
     - The run ends at 3.5 ns with a 0.8 ns window, and swing_v and startup_ns have no value
       when either swing changes by more than 1 % between the window's halves. Peak VCE is read
       over the whole run.
     - ``pair`` swing_drift_pct, swing_v, startup_ns (rows swing, startup), Tcl tests pair-7.1 to
       pair-7.3, drivers-1.1b
   * - D4
     - Each element's four emitters sat on one Metal3 bar with the tail and snubber at the n
       end, about 1.7 ohm and 21 pH from the far half, which capacitance-only extraction does
       not see.
     - serious
     - The emitters join midway between the halves, with the tail riser and the snubber there.
       A hand split of the extracted node at tt gives 0.620 V of swing against 0.633 V unsplit
       for the new join, and 0.540 V for the former bar (design notes, Emitter bar between the
       halves).
     - hand runs of the pair testbench, recorded in the design notes
   * - D5
     - A pending reason quoted a peak VCE at MR 100 um that no run records.
     - minor
     - Every figure and attempt in signoff/pending names the run that made it.
     - signoff/pending
   * - D6
     - The bias testbench switched the tails on with bias_en, a sequence that the macro never
       makes, and nothing measured the tails' settling after core_en.
     - serious
     - core_en follows bias_en by 10 ns, the sequencer's shortest delay. settle_ns is the bias's
       settling before core_en (vb within 1 %, the tails' base line within kT/q ln(1.01)), and
       core_settle_ns the tails' settling after core_en.
     - ``bias`` settle_ns (row bias_settle), core_settle_ns, fault circuit_large_decoupling
   * - D7
     - Every row read met on the schematic, because tiamesh_vbias (and the kit cells of the
       testbenches) had no layout, although the core in those runs was extracted.
     - serious
     - tiamesh_vbias is drawn inside tiamesh_core on the coupling axis, and the kit cells are
       simulated from the kit's own layouts, extracted. The decoupling slip now lies in a drawn
       block, where the schematic no longer reaches the testbenches, so LVS catches it and
       bias_settle has no planted fault of its own.
     - ``signoff/tiamesh_core.toml`` (DRC, LVS, faults), every row of signoff/tiamesh.toml
   * - D8
     - The wake and harmonic testbenches kept the default detune correction at every corner,
       and Z0 was typed in three scripts.
     - minor
     - Every testbench of the pair runs the detune search, the wake-up through a deck of its
       own. Z0 is read from the network's tap section as simulated.
     - ``wake``, ``harmonic`` (their printed tank_c_a and tank_c_b), Tcl tests coupling-3.10,
       coupling-3.11, element-2.8 to element-2.10

Review of the amplitude control
-------------------------------

The tail current that D1 asks for is an architecture change, so each plan for it was read by a
reviewer who had no part in it, before any design work. The first three plans, a shared
amplitude loop, were read in turn, and each one took the fixes of the review before it. None of
them is built, because no sensor tried reads the swing at 125 GHz well enough (design notes,
Amplitude control: three plans and their reviews), so A1 to C4 are covered by no testbench. The
fourth plan, a tail current fed forward from a beta replica (G1 to G6), was not built either.
The fifth, a larger tail current with a supply term in the base bias (H1 to H3), is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - The first plan's target sat 0.3 V below the detectors at every swing, so the extra
       current never turned on and the tails would sit at 0.6 times today's (0.24 V of swing
       at ss, 1.4 V, 85 C).
     - serious
     - The target is fed from above by a PMOS copy, so it sits above the detectors at zero
       swing (second plan).
     - none, not built
   * - A2
     - Starting at full current (1.45 times) puts peak VCE at ff, 1.6 V, -20 C near 1.61 V,
       set in a 70 ps overshoot that no loop can catch.
     - serious
     - The tails start at today's current and the loop trims after a delayed core_en (second
       and third plans).
     - none, not built
   * - A3
     - Peak-detector followers load each collector with about 6.6 fF; the swing at ss, 85 C
       fell from 0.423 to 0.340 V in a hand run.
     - serious
     - Sensors with less load were tried (design notes); none reads the swing well enough.
     - none, not built
   * - A4
     - The bias testbench has no swing, so it judges the bias at a current the loop never
       sets; VB drops about 16 mV at 1.45 times the base current.
     - minor
     - The tail current's settling after core_en is printed by the bias testbench (D6); the
       VB drop waits for the control.
     - ``bias`` core_settle_ns
   * - B1
     - With a 2 fF series cmim the detector's rise at 0.62 V of swing is 42 to 63 mV over the
       corners, so a fixed target spreads the regulated swing by 1.5 times (0.42 V at ff,
       -20 C, bcs), and the offsets add 0.08 to 0.1 V.
     - serious
     - Not fixed: the third plan's class-A buffers slew (C1).
     - none, not built
   * - B2
     - The replica follower ran at twice the detectors' current density, an 18 mV error that
       runs away as the target current nears the bleed.
     - serious
     - Two replica followers at the detectors' current (third plan).
     - none, not built
   * - B3
     - A weak-inversion sink on the reference node makes the loop gain follow the trim tenfold:
       12 to 23 deg of margin at ff, -20 C, and nothing bounds the sink.
     - serious
     - A current-steering pair on a bounded tail (third plan).
     - none, not built
   * - B4
     - The preset fights the transconductor, so the tails start 12 to 19 % high and step at
       the release.
     - serious
     - The transconductor is off during the preset and released with it (third plan).
     - none, not built
   * - B5
     - A target high enough for the slow corners drives slow_cold up 38 to 45 % in current, and
       its tail VCE to 0.26 V against the 0.27 V budget.
     - minor
     - The maximum current is capped near 1.29 times today's (C4).
     - none, not built
   * - C1
     - A class-A follower with a 300 uA sink slews on the falling edge (about 23 mV/ps against
       0.23 V/ps at the collector), so an AC-coupled detector behind it sees half the assumed
       amplitude, and the loop sits at its maximum current: peak VCE 1.60 to 1.61 V at ff,
       1.6 V, both temperatures.
     - serious
     - Not fixed. A hand run with an rppd sink lifted the buffer's output from 0.16 to 0.36 to
       0.48 V peak to peak for 0.6 V at the collector, but its gain then follows the HBT's
       speed.
     - none, not built
   * - C2
     - The preset node charges from 10 uA through about 0.33 pF and is still near 0.25 V at
       core_en, so the tails start 1.31 to 1.41 times high.
     - serious
     - Feed the preset node with at least 40 uA or a follower, and settle it inside bias_settle.
     - none, not built
   * - C3
     - The third plan's target figures disagree with its own detector model (0.53 V at tt,
       0.47 V at ff, -20 C, bcs).
     - minor
     - The target is to be set from measured transfer curves.
     - none, not built
   * - C4
     - A maximum of 1.35 to 1.45 times puts slow_cold's tail VCE at 0.26 V when the loop is at
       full steer.
     - minor
     - Maximum 1.29 times, steering tail 138 uA.
     - none, not built
   * - G1
     - Fourth plan (a replica npn13G2 at the tails' density whose base current, mirrored about
       a hundred times, is added to the reference node). The replica's loop settles with the
       beta cut-off of its HBT, about 2.3 ns at bcs, -20 C, so the added current needs 12 to
       20 ns, against 8 ns for bias_settle and the 40 ns from PD to READY.
     - serious
     - None inside the plan. Not built.
     - none, not built
   * - G2
     - A dominant pole at the replica's collector needs about 66 pF, and the base-current
       mirror's gate node has its own pole at 15 to 70 ns, so the loop rings. The new loop
       would need its own margin row.
     - serious
     - Not built.
     - none, not built
   * - G3
     - In power-down the replica's collector and the mirror's gate float and can latch with
       about 0.5 mA into the reference node.
     - serious
     - Not built.
     - none, not built
   * - G4
     - With a hundredfold mirror from a weak-inversion input, mismatch is about 7 % of the
       added current, and the plan's fit lowers slow_cold's current to 0.97 times.
     - serious
     - Not built.
     - none, not built
   * - G5
     - The tie between beta and speed holds in the kit's corner cards only; its statistical
       model draws beta apart from the junction capacitance.
     - minor
     - Not built.
     - none, not built
   * - G6
     - At bias_en the replica's collector rises to VCC before the HBT conducts, so milliamperes
       flow into the reference node and the gate node recovers in weak inversion over 15 to
       70 ns, leaving the tails up to 45 % high at core_en.
     - serious
     - None inside the plan. Not built.
     - none, not built
   * - H1
     - Fifth plan (tails 1.28 times, VB fed from VCC through an rppd). With part of QREP's
       current from VCC, VB less one Vbe rises about 0.7 mV/K, so a generator set at 27 C puts
       VB 12 to 24 mV low at slow_cold and the tail VCE near 0.26 V.
     - serious
     - MV and RT were sized at slow_cold: 10 fingers (250 uA) and RT of 4 x 8 um keep VB
       there at the former 1.191 V, and the tail VCE at slow_cold is 0.30 V.
     - ``pair`` tail_vce_v (row tail_headroom), make crossings
   * - H2
     - The specification describes the generator as setting VB at one Vbe plus 0.3 V. With the
       supply term, VB is one Vbe plus about 0.3 V at 1.4 V and rises by about half of any
       rise in VCC.
     - serious
     - Kept, and stated as a departure in the datasheet: at slow, -20 C, where the
       specification asks the generator to keep the tail out of saturation, VB is as before.
       The generator is still mirror current through a diode-connected npn13G2 and an rppd,
       with cap_cmim, and RT only adds the supply term.
     - datasheet, Blocks; ``bias`` vb_v
   * - H3
     - The supply switch in series with RT was unsized, and an on-resistance that moves with
       the MOS corner spoils the ratio of like resistors.
     - minor
     - MSV is 40 um at 0.13 um, about 30 ohm against RT's 540 ohm, and opens in power-down.
     - ``pd`` idle_ua (row pd_current)
   * - H4
     - Left undecided by the reading of the fifth plan, and found in the CI run: with the
       larger current the cores' base-collector junctions reach 0.62 V forward at fast process,
       1.6 V, -20 C, and the pair testbench stopped there on a timestep too small.
     - serious
     - MR is 110 um rather than 120 um, which keeps the junctions at 0.56 V and the swing at
       slow process, 1.4 V, 85 C near 0.53 V, under the 0.55 V budget (design notes, The cores
       saturated at fast process, 1.6 V, -20 C).
     - ``pair`` vce_peak at fast_hot, 1.6 V, -20 C (row vce_peak), make vce-mismatch
