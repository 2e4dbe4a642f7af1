// Real-number model of the AGAVE stage and its test access.
`timescale 1ns / 1ps

// NOTES
// Each half is inverting. With R_F = 1/(K_F (vc + EPS)), R_in = R_F/G and the op-amp as an
// integrator wt/s, the stage is
//   H(s) = -G / (1 + s/wp + (1 + G) s/wt + s^2/(wp wt)),  wp = K_F (vc + EPS)/C_F,eff,
// and G = K_IN/K_F, which is 4 by the unit count of the strings.
//
// C_F,eff is C_F plus a share of R_F's gate capacitance C_g. A uniform RC line of resistance R
// and capacitance C from its channel to its gate, with ends a and b, takes at low frequency
//   i_a = (v_a - v_b)/R + sC (v_a/3 + v_b/6 - v_g/2).
// The generator holds the gate at the line's midpoint, v_g = (v_a + v_b)/2, so
//   i_a = (v_a - v_b) (1/R + sC/12),
// and the line is R in parallel with C/12. R_F is split at fbmid into two such lines of R/2 and
// C_g/2, each with its gate at its own midpoint, so each is R/2 in parallel with C_g/24, and the
// two in series are R in parallel with C_g/48:
//   C_F,eff = C_F + C_g/48.
// With the bulk at vss the channel also couples to the bulk, by beta C_g. The generator moves
// the gate by 1 + beta times the midpoint, which puts that charge at the midpoint as well, so
// C_g here is the channel's whole capacitance to gate and bulk, (1 + beta) C_ox W L. R_in's own
// line puts C_gin/12 across R_in, a zero about 70 times above wp, which the model leaves out.
//
// The passive output filter outside the loop adds one real pole, wo, so the pins carry
// H(s)/(1 + s/wo).
//
// The three states are the voltage across C_F (v_cap = v_x - y, with v_x the summing node), the
// op-amp's differential output y, and the filter's output z:
//   dv_cap/dt = wp (G u - G y - (1 + G) v_cap)
//   dy/dt     = -wt (y + v_cap)
//   dz/dt     = wo (y - z)
// They are integrated by the trapezoidal rule at the fixed step STEP. At STEP = 50 ns the
// rule's frequency warping at 60 kHz is below 1e-4, and it stays stable at wt STEP above 2.
//
// TEST ACCESS
// Routes 1 and 2 read R_in, 3 and 4 read R_F1, 6 and 7 read R_F2, so v_sense = i_force
// divided by K_IN (vc + EPS) or by 2 K_F (vc + EPS). Route 5 senses the op-amp's outputs, y,
// ahead of the filter, which at DC equal out_p - out_n. With no
// route v_sense is 0, and with more than one route closed it is NaN, so that any check on it
// fails. While amp_off is high the outputs are held at VCM (the real outputs float), and the
// states sit at their steady state for the present input, so the amplifier's few microseconds
// of recovery are left out.
//
// STANDBY
// While pd is high every bias is off: the outputs are released (held at VCM here, as with
// amp_off), the VCFRs are open, so a route to R_in or R_F reads NaN, and the states are
// discharged. After pd falls the outputs stay released for T_WAKE while the generator and
// replica loops restart, and the stage then starts from empty states.

module agave_model #(
    parameter real K_F     = 2.87e-6,   // A/V2, R_F1 and R_F2 in series
    parameter real EPS     = -0.010,    // V, generator and replica error
    parameter real C_F_EFF = 5.6e-12,   // F, C_F + C_g/48
    parameter real W_T     = 1.3e8,     // rad/s, loaded gain-bandwidth of the op-amp
    parameter real W_O     = 2.83e6,    // rad/s, pole of the output filter with its load
    parameter real K_IN    = 11.48e-6,  // A/V2, the four strings of R_in
    parameter real STEP    = 50e-9,     // s
    parameter real VCM     = 0.6,       // V, output common mode
    parameter real T_WAKE  = 72e-6      // s, from pd falling until the loops hold the gain (wake_up, tt)
) (
    input  real        in_p, in_n, vc,
    input  logic [7:1] route,
    input  logic       amp_off,
    input  logic       pd,
    input  real        i_force,         // forced from tfh to tfl by the tester
    output real        out_p, out_n,
    output real        v_sense          // tsh - tsl
);

    localparam real GAIN = K_IN / K_F;

    real v_cap, y, z, u_last;
    real wp_last;
    real waking;                        // s left of the wake-up
    logic asleep;

    assign asleep = pd || waking > 0.0;

    function automatic real drive(input real control);
        return (control + EPS > 0.0) ? control + EPS : 0.0;
    endfunction

    initial begin
        v_cap   = 0.0;
        y       = 0.0;
        z       = 0.0;
        u_last  = 0.0;
        wp_last = 0.0;
        waking  = 0.0;
        out_p   = VCM;
        out_n   = VCM;
    end

    // TRAPEZOIDAL STEP
    // The coefficients are averaged over the step, so a moving vc is integrated to second order.
    always #(STEP * 1.0e9) begin : integrate
        real u, wp, wp_mid, h;
        real a11, a12, a21, a22, b1;
        real m11, m12, m21, m22, r1, r2, det;
        real y_last, c;

        u  = in_p - in_n;
        wp = K_F * drive(vc) / C_F_EFF;
        h  = STEP;

        if (pd)
            waking = T_WAKE;
        else if (waking > 0.0)
            waking = waking - h;

        if (asleep) begin
            v_cap = 0.0;
            y     = 0.0;
            z     = 0.0;
        end else if (amp_off) begin
            y     = -GAIN * u;
            v_cap = GAIN * u;
            z     = y;
        end else begin
            y_last = y;
            wp_mid = 0.5 * (wp + wp_last);
            a11 = -(1.0 + GAIN) * wp_mid;
            a12 = -GAIN * wp_mid;
            a21 = -W_T;
            a22 = -W_T;
            b1  = GAIN * wp_mid;

            r1 = v_cap + 0.5 * h * (a11 * v_cap + a12 * y + b1 * (u + u_last));
            r2 = y     + 0.5 * h * (a21 * v_cap + a22 * y);

            m11 = 1.0 - 0.5 * h * a11;
            m12 = -0.5 * h * a12;
            m21 = -0.5 * h * a21;
            m22 = 1.0 - 0.5 * h * a22;
            det = m11 * m22 - m12 * m21;

            v_cap = (m22 * r1 - m12 * r2) / det;
            y     = (m11 * r2 - m21 * r1) / det;

            // The filter follows y, which it does not load.
            c = 0.5 * h * W_O;
            z = (z * (1.0 - c) + c * (y_last + y)) / (1.0 + c);
        end

        u_last  = u;
        wp_last = wp;
        out_p   = (amp_off || asleep) ? VCM : VCM + 0.5 * z;
        out_n   = (amp_off || asleep) ? VCM : VCM - 0.5 * z;
    end

    // KELVIN SENSE
    always @* begin
        if (asleep && route != 7'b0000000 && route != 7'b0010000)
            v_sense = 0.0 / 0.0;
        else case (route)
            7'b0000000: v_sense = 0.0;
            7'b0000001,
            7'b0000010: v_sense = i_force / (K_IN * drive(vc));
            7'b0000100,
            7'b0001000,
            7'b0100000,
            7'b1000000: v_sense = i_force / (2.0 * K_F * drive(vc));
            7'b0010000: v_sense = (amp_off || asleep) ? 0.0 : y;
            default:    v_sense = 0.0 / 0.0;
        endcase
    end

endmodule
