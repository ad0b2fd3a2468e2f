// Real-number model of the tiamesh pair: envelope, phase and swing of both elements.
`timescale 1ns / 1fs

module tiamesh_pair_model #(
  // ELEMENTS (typical defaults, extracted core at tt)
  parameter real FREQ_A_HZ       = 128.07e9,  // free-running, taps open
  parameter real FREQ_B_HZ       = 128.71e9,
  parameter real SWING_A_V       = 0.70,      // free-running differential peak swing
  parameter real SWING_B_V       = 0.70,
  parameter real GROWTH_A_PER_S  = 8.0e9,     // small-signal envelope growth after core_en
  parameter real GROWTH_B_PER_S  = 8.0e9,
  parameter real SEED_A_V        = 2.0e-5,    // envelope that the start-up noise leaves at core_en
  parameter real SEED_B_V        = 2.0e-5,
  parameter real Q               = 8.0,       // loaded tank Q
  parameter real RTANK_OHM       = 170.0,     // V1^2/2P1 at one collector
  parameter real STIFFNESS_S_PER_V = 2.6e-3,  // dG/dA of the element's differential admittance
  parameter real AM_PM_HZ_PER_V  = 1.15e9,    // free-running frequency against swing
  parameter real CONDUCTANCE_SLOPE_S_PER_HZ = 3.1e-15,  // dG/df

  // JOIN (ideal: the out-of-phase mode sees a stub of Z0 tan(pi/8) at each collector)
  parameter real Z0_OHM          = 30.0,
  parameter real TAP_ANGLE_RAD   = 0.39269908169872414,
  // What the network's own join adds to the ideal one, in siemens
  parameter real JOIN_AA_RE = 0.0, parameter real JOIN_AA_IM = 0.0,
  parameter real JOIN_AB_RE = 0.0, parameter real JOIN_AB_IM = 0.0,
  parameter real JOIN_BA_RE = 0.0, parameter real JOIN_BA_IM = 0.0,
  parameter real JOIN_BB_RE = 0.0, parameter real JOIN_BB_IM = 0.0,

  parameter real STEP_NS         = 0.004
) (
  input  logic core_en,
  input  real  start_phase_deg,  // phase of B's start-up noise against A's
  output real  swing_a_v,
  output real  swing_b_v,
  output real  phase_deg         // B against A, -180 to 180
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_S = STEP_NS * 1.0e-9;

  // TANK
  // Differential port: the susceptance slope dB/dw is C = Q/(w0 Rtank), and the tails-off
  // conductance is 1/(2 Rtank).
  localparam real OMEGA_A = 2.0 * PI * FREQ_A_HZ;
  localparam real OMEGA_B = 2.0 * PI * FREQ_B_HZ;
  localparam real OMEGA_REF = 0.5 * (OMEGA_A + OMEGA_B);
  localparam real SLOPE_B = Q / (OMEGA_REF * RTANK_OHM);
  localparam real SLOPE_G = CONDUCTANCE_SLOPE_S_PER_HZ / (2.0 * PI);
  localparam real G_OFF = 0.5 / RTANK_OHM;

  // Exponent of the gain compression, so that dG/dA at the free-running swing is the stiffness
  localparam real EXPONENT_A = STIFFNESS_S_PER_V * SWING_A_V / (SLOPE_B * GROWTH_A_PER_S);
  localparam real EXPONENT_B = STIFFNESS_S_PER_V * SWING_B_V / (SLOPE_B * GROWTH_B_PER_S);

  // JOIN ADMITTANCE
  // Between the differential ports the ideal join is a reactance of 4 Z0 tan(pi/8), so the
  // out-of-phase mode sees 2 Z0 tan(pi/8) at each element and the in-phase mode nothing.
  localparam real STUB_OHM = 4.0 * Z0_OHM * $tan(TAP_ANGLE_RAD);
  localparam real YAA_RE = JOIN_AA_RE, YAA_IM = JOIN_AA_IM - 1.0 / STUB_OHM;
  localparam real YAB_RE = JOIN_AB_RE, YAB_IM = JOIN_AB_IM + 1.0 / STUB_OHM;
  localparam real YBA_RE = JOIN_BA_RE, YBA_IM = JOIN_BA_IM + 1.0 / STUB_OHM;
  localparam real YBB_RE = JOIN_BB_RE, YBB_IM = JOIN_BB_IM - 1.0 / STUB_OHM;

  // FREE MODE
  // The mode that the join loads less is the one that oscillates, in phase for a join made
  // as drawn. B's envelope is counted with the sign of that mode, so that the equations below
  // always integrate the free mode and let the other relax.
  localparam real EVEN_IM = 0.5 * (YAA_IM + YAB_IM + YBA_IM + YBB_IM);
  localparam real ODD_IM  = 0.5 * (YAA_IM - YAB_IM - YBA_IM + YBB_IM);
  localparam real SIGN = (ODD_IM * ODD_IM >= EVEN_IM * EVEN_IM) ? 1.0 : -1.0;
  localparam real YAB_RE_S = SIGN * YAB_RE, YAB_IM_S = SIGN * YAB_IM;
  localparam real YBA_RE_S = SIGN * YBA_RE, YBA_IM_S = SIGN * YBA_IM;

  // The out-of-phase mode sees the join as a stub far off f0 and has no gain there, so it is
  // not integrated with the envelope equations (their slopes hold near f0 only). The ratio r of
  // the out-of-phase to the in-phase envelope relaxes at the loaded tank's rate to the value
  // that balances the out-of-phase currents, and a = e (1 + r), b = e (1 - r).
  localparam real RELAX_PER_S = OMEGA_REF / (2.0 * Q);

  real e_re, e_im, r_re, r_im;  // in-phase envelope against exp(j w_ref t), mode ratio
  real ke_re[4], ke_im[4], kr_re[4], kr_im[4];
  logic running;

  // ELEMENT ADMITTANCE
  // Y(A) = G(A) + gW (w_ref - w0) + j bW (w_ref - w0(A)), with the gain compressed as
  // G(A) = -bW growth (1 - (A/A0)^n) while the tail runs.
  task automatic element(input real swing, input real omega, input real swing0,
                         input real growth, input real exponent, input logic on,
                         output real g, output real b);
    real omega_swing;
    omega_swing = omega + 2.0 * PI * AM_PM_HZ_PER_V * (swing - swing0);
    if (on) g = -SLOPE_B * growth * (1.0 - $pow(swing / swing0, exponent));
    else    g = G_OFF;
    g = g + SLOPE_G * (OMEGA_REF - omega);
    b = SLOPE_B * (OMEGA_REF - omega_swing);
  endtask

  task automatic product(input real xr, input real xi, input real yr, input real yi,
                         output real zr, output real zi);
    zr = xr * yr - xi * yi;
    zi = xr * yi + xi * yr;
  endtask

  // ENVELOPE EQUATIONS
  // Each element obeys (bW - j gW) da/dt = -Y(A) a - (join current). The in-phase envelope
  // takes the mean of both, and the mode ratio relaxes to where the difference vanishes:
  // r = -(Ya - Yb + Jaa + Jab - Jba - Jbb) / (Ya + Yb + Jaa + Jbb - Jab - Jba).
  task automatic derivative(input real er, input real ei, input real rr, input real ri,
                            input logic on,
                            output real der, output real dei, output real drr, output real dri);
    real ar, ai, br, bi, ga, ba, gb, bb;
    real sr, si, nr, ni, dr, di, qr, qi, ir, ii, denominator;
    product(er, ei, 1.0 + rr, ri, ar, ai);
    product(er, ei, 1.0 - rr, -ri, br, bi);
    element($sqrt(ar * ar + ai * ai), OMEGA_A, SWING_A_V, GROWTH_A_PER_S, EXPONENT_A, on, ga, ba);
    element($sqrt(br * br + bi * bi), OMEGA_B, SWING_B_V, GROWTH_B_PER_S, EXPONENT_B, on, gb, bb);

    // in-phase current over e: (Ya + Jaa + Jba)(1 + r) + (Yb + Jab + Jbb)(1 - r), halved
    product(ga + YAA_RE + YBA_RE_S, ba + YAA_IM + YBA_IM_S, 1.0 + rr, ri, sr, si);
    product(gb + YAB_RE_S + YBB_RE, bb + YAB_IM_S + YBB_IM, 1.0 - rr, -ri, nr, ni);
    product(0.5 * (sr + nr), 0.5 * (si + ni), er, ei, ir, ii);
    denominator = SLOPE_B * SLOPE_B + SLOPE_G * SLOPE_G;
    der = (-ir * SLOPE_B + ii * SLOPE_G) / denominator;
    dei = (-ii * SLOPE_B - ir * SLOPE_G) / denominator;

    nr = -(ga - gb + YAA_RE + YAB_RE_S - YBA_RE_S - YBB_RE);
    ni = -(ba - bb + YAA_IM + YAB_IM_S - YBA_IM_S - YBB_IM);
    dr = ga + gb + YAA_RE + YBB_RE - YAB_RE_S - YBA_RE_S;
    di = ba + bb + YAA_IM + YBB_IM - YAB_IM_S - YBA_IM_S;
    qr = (nr * dr + ni * di) / (dr * dr + di * di);
    qi = (ni * dr - nr * di) / (dr * dr + di * di);
    drr = RELAX_PER_S * (qr - rr);
    dri = RELAX_PER_S * (qi - ri);
  endtask

  // START FROM THE NOISE FLOOR
  // The seeds set both envelopes, B at start_phase_deg from A: r = (a - b) / (a + b), with B
  // counted in the free mode's sign.
  always @(posedge core_en) begin
    real ar, ai, br, bi, sr, si, norm;
    product(e_re, e_im, 1.0 + r_re, r_im, ar, ai);
    product(e_re, e_im, 1.0 - r_re, -r_im, br, bi);
    if (ar * ar + ai * ai < SEED_A_V * SEED_A_V && br * br + bi * bi < SEED_B_V * SEED_B_V) begin
      ar = SEED_A_V;
      ai = 0.0;
      br = SIGN * SEED_B_V * $cos(start_phase_deg * PI / 180.0);
      bi = SIGN * SEED_B_V * $sin(start_phase_deg * PI / 180.0);
      e_re = 0.5 * (ar + br);
      e_im = 0.5 * (ai + bi);
      sr = ar - br;
      si = ai - bi;
      norm = (ar + br) * (ar + br) + (ai + bi) * (ai + bi);
      r_re = (sr * (ar + br) + si * (ai + bi)) / norm;
      r_im = (si * (ar + br) - sr * (ai + bi)) / norm;
    end
  end

  // FOURTH-ORDER RUNGE-KUTTA
  // Once the tails are off and the envelope is far under the noise floor, the state is
  // cleared and the integration waits for core_en.
  task automatic clear();
    e_re = 0.0;
    e_im = 0.0;
    r_re = 0.0;
    r_im = 0.0;
    swing_a_v = 0.0;
    swing_b_v = 0.0;
    phase_deg = 0.0;
  endtask

  initial begin
    real ar, ai, br, bi;
    clear();
    forever begin
      #(STEP_NS);
      running = core_en === 1'b1;
      if (running || e_re * e_re + e_im * e_im > 1.0e-18) begin
        derivative(e_re, e_im, r_re, r_im, running, ke_re[0], ke_im[0], kr_re[0], kr_im[0]);
        derivative(e_re + 0.5 * STEP_S * ke_re[0], e_im + 0.5 * STEP_S * ke_im[0],
                   r_re + 0.5 * STEP_S * kr_re[0], r_im + 0.5 * STEP_S * kr_im[0], running,
                   ke_re[1], ke_im[1], kr_re[1], kr_im[1]);
        derivative(e_re + 0.5 * STEP_S * ke_re[1], e_im + 0.5 * STEP_S * ke_im[1],
                   r_re + 0.5 * STEP_S * kr_re[1], r_im + 0.5 * STEP_S * kr_im[1], running,
                   ke_re[2], ke_im[2], kr_re[2], kr_im[2]);
        derivative(e_re + STEP_S * ke_re[2], e_im + STEP_S * ke_im[2],
                   r_re + STEP_S * kr_re[2], r_im + STEP_S * kr_im[2], running,
                   ke_re[3], ke_im[3], kr_re[3], kr_im[3]);
        e_re = e_re + STEP_S / 6.0 * (ke_re[0] + 2.0 * ke_re[1] + 2.0 * ke_re[2] + ke_re[3]);
        e_im = e_im + STEP_S / 6.0 * (ke_im[0] + 2.0 * ke_im[1] + 2.0 * ke_im[2] + ke_im[3]);
        r_re = r_re + STEP_S / 6.0 * (kr_re[0] + 2.0 * kr_re[1] + 2.0 * kr_re[2] + kr_re[3]);
        r_im = r_im + STEP_S / 6.0 * (kr_im[0] + 2.0 * kr_im[1] + 2.0 * kr_im[2] + kr_im[3]);
      end else begin
        clear();
        @(posedge core_en);
      end
      product(e_re, e_im, 1.0 + r_re, r_im, ar, ai);
      product(e_re, e_im, 1.0 - r_re, -r_im, br, bi);
      swing_a_v = $sqrt(ar * ar + ai * ai);
      swing_b_v = $sqrt(br * br + bi * bi);
      phase_deg = (swing_a_v > 0.0 && swing_b_v > 0.0)
                ? $atan2(SIGN * (ar * bi - ai * br), SIGN * (ar * br + ai * bi)) * 180.0 / PI : 0.0;
    end
  end

endmodule
