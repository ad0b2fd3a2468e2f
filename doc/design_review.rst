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
