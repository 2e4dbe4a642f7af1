// Test access and DC gain of the real-number model, with known answers.
`timescale 1ns / 1ps

module model_access_tb;

    localparam real K_F  = 2.5e-6;
    localparam real K_IN = 1.1e-5;     // G = 4.4, unequal to 4 so that a fixed gain is caught
    localparam real EPS  = -0.02;

    real in_p, in_n, vc, i_force, out_p, out_n, v_sense;
    logic [7:1] route;
    logic amp_off;
    logic pd = 1'b0;
    integer failures = 0;

    agave_model #(.K_F(K_F), .K_IN(K_IN), .EPS(EPS)) dut (.*);

    task automatic expect_near(input string what, input real found, input real wanted);
        if (!(found - wanted <= 1e-6 * (wanted < 0 ? -wanted : wanted) + 1e-12 &&
              wanted - found <= 1e-6 * (wanted < 0 ? -wanted : wanted) + 1e-12)) begin
            $display("FAIL %s: %g, expected %g", what, found, wanted);
            failures++;
        end
    endtask

    // NaN is the only real that differs from itself.
    task automatic expect_nan(input string what, input real found);
        if (found == found) begin
            $display("FAIL %s: %g, expected NaN", what, found);
            failures++;
        end
    endtask

    initial begin
        in_p = 0.6;
        in_n = 0.6;
        vc = 0.5;
        i_force = 40e-9;
        route = '0;
        amp_off = 1'b0;

        // DC GAIN
        #100;
        in_p = 0.61;
        in_n = 0.59;
        #400000;
        expect_near("differential output", out_p - out_n, -0.02 * K_IN / K_F);
        expect_near("output common mode", 0.5 * (out_p + out_n), 0.6);
        expect_near("no route", v_sense, 0.0);

        // ROUTES
        route = 7'b0010000;
        #1;
        expect_near("route 5", v_sense, out_p - out_n);
        amp_off = 1'b1;
        route = 7'b0000001;
        #1;
        expect_near("route 1", v_sense, 40e-9 / (K_IN * 0.48));
        route = 7'b0000010;
        #1;
        expect_near("route 2", v_sense, 40e-9 / (K_IN * 0.48));
        i_force = -40e-9;
        route = 7'b0000100;
        #1;
        expect_near("route 3", v_sense, -40e-9 / (2 * K_F * 0.48));
        route = 7'b0001000;
        #1;
        expect_near("route 4", v_sense, -40e-9 / (2 * K_F * 0.48));
        route = 7'b0100000;
        #1;
        expect_near("route 6", v_sense, -40e-9 / (2 * K_F * 0.48));
        vc = 0.3;
        route = 7'b1000000;
        #1;
        expect_near("route 7 at vc = 0.3 V", v_sense, -40e-9 / (2 * K_F * 0.28));
        route = 7'b1000100;
        #1;
        expect_nan("two routes", v_sense);

        // AMPLIFIER OFF
        #1000;
        expect_near("out_p with amp_off", out_p, 0.6);
        expect_near("out_n with amp_off", out_n, 0.6);
        amp_off = 1'b0;
        route = '0;
        #200000;
        expect_near("differential output after amp_off", out_p - out_n, -0.02 * K_IN / K_F);

        // STANDBY
        pd = 1'b1;
        #1000;
        expect_near("out_p in standby", out_p, 0.6);
        expect_near("out_n in standby", out_n, 0.6);
        route = 7'b0000001;
        #1;
        expect_nan("route 1 in standby", v_sense);
        route = 7'b0010000;
        #1;
        expect_near("route 5 in standby", v_sense, 0.0);
        route = '0;
        pd = 1'b0;
        #50000;
        expect_near("out_p 50 us after pd falls", out_p, 0.6);
        #400000;
        expect_near("differential output after standby", out_p - out_n, -0.02 * K_IN / K_F);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
