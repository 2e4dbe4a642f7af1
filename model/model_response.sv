// Frequency response of the real-number model, one sine at a time.
`timescale 1ns / 1ps

module model_response #(
    parameter real K_F       = 2.87e-6,
    parameter real EPS       = -0.010,
    parameter real C_F_EFF   = 5.6e-12,
    parameter real W_T       = 1.3e8,
    parameter real W_O       = 2.83e6,
    parameter real K_IN      = 11.48e-6,
    parameter real STEP      = 50e-9,
    parameter real T_WAKE    = 72e-6,
    parameter real AMPLITUDE = 0.1,     // V, differential input
    parameter real SETTLE    = 20.0,    // slow time constants before each reading
    parameter real WINDOW    = 100e-6   // s, least reading window
);

    localparam real PI = 3.141592653589793;
    localparam real VCM = 0.6;

    real in_p, in_n, vc, i_force;
    real out_p, out_n, v_sense;
    logic [7:1] route;
    logic amp_off, pd;

    agave_model #(.K_F(K_F), .EPS(EPS), .C_F_EFF(C_F_EFF), .W_T(W_T), .W_O(W_O), .K_IN(K_IN), .STEP(STEP), .T_WAKE(T_WAKE)) dut (
        .in_p(in_p), .in_n(in_n), .vc(vc), .route(route), .amp_off(amp_off), .pd(pd), .i_force(i_force),
        .out_p(out_p), .out_n(out_n), .v_sense(v_sense));

    real f_low, f_high, frequency, tau, settle_time, u, t, wake_time, released;
    real y_re, y_im, u_re, u_im, weight;
    integer points, index, samples, k;

    // Inputs change half a step after the model's update, and the output is read there too, so
    // each output sample is paired with the input that the model took in that step.
    task automatic hold_step(input real value, output real taken_output);
        #(STEP * 0.5e9);
        taken_output = out_p - out_n;
        in_p = VCM + 0.5 * value;
        in_n = VCM - 0.5 * value;
        #(STEP * 0.5e9);
    endtask

    initial begin
        real y;

        if (!$value$plusargs("vc=%f", vc) || !$value$plusargs("f_low=%f", f_low) ||
            !$value$plusargs("f_high=%f", f_high) || !$value$plusargs("points=%d", points)) begin
            $display("model_response: give +vc, +f_low, +f_high and +points");
            $fatal(1);
        end
        if (vc + EPS <= 0.0 || f_low <= 0.0 || f_high <= f_low || points < 2) begin
            $display("model_response: vc + EPS must be positive and f_low < f_high with two points or more");
            $fatal(1);
        end

        route   = '0;
        amp_off = 1'b0;
        pd      = 1'b0;
        i_force = 0.0;
        in_p    = VCM;
        in_n    = VCM;
        tau     = C_F_EFF / (K_F * (vc + EPS));
        settle_time = SETTLE * (tau > 1.0 / W_T ? tau : 1.0 / W_T);

        // DC REFERENCE
        #(STEP * 0.5e9);
        samples = $rtoi(settle_time / STEP);
        for (k = 0; k < samples; k++)
            hold_step(AMPLITUDE, y);
        $display("reference %.12e", y / AMPLITUDE);

        // SINE READINGS
        for (index = 0; index < points; index++) begin
            frequency = f_low * (f_high / f_low) ** (real'(index) / (points - 1));
            samples = $rtoi(settle_time / STEP);
            for (k = 0; k < samples; k++)
                hold_step(AMPLITUDE * $sin(2.0 * PI * frequency * k * STEP), y);

            // Whole periods, at least WINDOW long
            samples = $rtoi($ceil(WINDOW * frequency) / frequency / STEP + 0.5);
            y_re = 0.0;
            y_im = 0.0;
            u_re = 0.0;
            u_im = 0.0;
            u = AMPLITUDE * $sin(2.0 * PI * frequency * ($rtoi(settle_time / STEP) - 1) * STEP);
            for (k = 0; k < samples; k++) begin
                t = ($rtoi(settle_time / STEP) + k) * STEP;
                hold_step(AMPLITUDE * $sin(2.0 * PI * frequency * t), y);
                // y answers the input set one step earlier, u. The Hann weight keeps the image at
                // -frequency out of the ratio when the window is not a whole number of steps.
                weight = 1.0 - $cos(2.0 * PI * k / samples);
                y_re += weight * y * $cos(2.0 * PI * frequency * t);
                y_im -= weight * y * $sin(2.0 * PI * frequency * t);
                u_re += weight * u * $cos(2.0 * PI * frequency * t);
                u_im -= weight * u * $sin(2.0 * PI * frequency * t);
                u = AMPLITUDE * $sin(2.0 * PI * frequency * t);
            end
            $display("point %.12e %.12e", frequency,
                     $sqrt((y_re * y_re + y_im * y_im) / (u_re * u_re + u_im * u_im)));
        end

        // STANDBY
        // The largest output seen in standby and through the wake-up, then the DC gain again.
        released = 0.0;
        pd = 1'b1;
        samples = $rtoi(settle_time / STEP);
        for (k = 0; k < samples; k++) begin
            hold_step(AMPLITUDE, y);
            if ((y < 0.0 ? -y : y) > released)
                released = (y < 0.0 ? -y : y);
        end
        pd = 1'b0;
        wake_time = 0.0;
        while (out_p == VCM && out_n == VCM && wake_time < 1.0) begin
            hold_step(AMPLITUDE, y);
            wake_time += STEP;
        end
        for (k = 0; k < samples; k++)
            hold_step(AMPLITUDE, y);
        $display("standby %.12e %.12e %.12e", released, wake_time, y / AMPLITUDE);
        $finish;
    end

endmodule
