`timescale 1ns / 1ps

module agave_system_tb;

    localparam int HALF = 50;                      // half tck period, ns
    localparam logic [7:0] LOCKED = 8'h80;         // status bit 7

    // STAGE AT TYPICAL
    localparam real K_F  = 2.87e-6;
    localparam real K_IN = 11.48e-6;
    localparam real EPS  = -0.010;
    localparam real VCM  = 0.6;
    localparam real FORCE = 50e-9;                 // tester current, each polarity
    localparam int  READ_SETTLE = 10_000;          // ns, before each Kelvin reading
    localparam int  AMP_SETTLE  = 300_000;         // ns, about 45 time constants of the low pole

    int         vcfr_routes [6] = '{1, 2, 3, 4, 6, 7};
    logic [7:0] lock_bytes [5]  = '{8'h00, 8'h47, 8'h88, 8'hFF, 8'hA5};  // A5 locks and arms

    logic       rst_n, tck, tcs_n, tdi;
    wire        tdo;
    wire  [7:1] route;
    wire        amp_off;
    logic       pd = 1'b0;                      // the stage runs throughout

    real in_p, in_n, vc, i_force;
    real out_p, out_n, v_sense;

    int failures = 0;
    int checks   = 0;
    string test_case = "";

    agave_ctrl dut (
        .rst_n(rst_n), .tck(tck), .tcs_n(tcs_n), .tdi(tdi),
        .tdo(tdo), .route(route), .amp_off(amp_off)
    );

    agave_model #(.K_F(K_F), .EPS(EPS), .K_IN(K_IN), .VCM(VCM)) stage (
        .in_p(in_p), .in_n(in_n), .vc(vc), .route(route), .amp_off(amp_off), .pd(pd),
        .i_force(i_force), .out_p(out_p), .out_n(out_n), .v_sense(v_sense)
    );

    `include "tester.svh"

    // SENSE CHECKS
    // A NaN, which the model gives with two routes closed, fails every comparison.
    task automatic expect_real(input string what, input real got, input real want, input real tolerance);
        checks++;
        if (!(got - want <= tolerance && want - got <= tolerance)) begin
            failures++;
            $display("FAIL %s: %s = %g, expected %g within %g", test_case, what, got, want, tolerance);
        end
    endtask

    function automatic real conductance(input int r);
        if (r == 1 || r == 2) return K_IN * (vc + EPS);
        return 2.0 * K_F * (vc + EPS);
    endfunction

    // The sense lines against what the route in force puts on them.
    task automatic expect_sense(input string when, input int r);
        real want;
        case (r)
            0:       want = 0.0;
            5:       want = out_p - out_n;
            default: want = i_force / conductance(r);
        endcase
        expect_real({when, ": v_sense"}, v_sense, want, 1e-6 * (want < 0.0 ? -want : want) + 1e-9);
    endtask

    task automatic expect_route(input string when, input int r);
        expect_outputs(when, r, r != 0 && r != 5);
        expect_sense(when, r);
    endtask

    task automatic expect_locked(input string when);
        expect_route(when, 0);
        expect_status(when, LOCKED);
    endtask

    // TESTER PROCEDURE
    // Reads R = (V+ - V-)/2I with the current forced each way about the common mode.
    task automatic read_resistance(output real resistance);
        real plus, minus;
        i_force = FORCE;
        #READ_SETTLE plus = v_sense;
        i_force = -FORCE;
        #READ_SETTLE minus = v_sense;
        i_force = 0.0;
        resistance = (plus - minus) / (2.0 * FORCE);
    endtask

    task automatic read_vcfr(input int r, output real k, output real eps);
        real low, high;
        select_route(r);
        expect_route($sformatf("route %0d selected", r), r);
        vc = 0.3;
        read_resistance(low);
        vc = 0.8;
        read_resistance(high);
        k   = (1.0 / high - 1.0 / low) / 0.5;
        eps = 1.0 / (low * k) - 0.3;
    endtask

    // CASES
    logic [7:0] status;
    real k, eps, offset, differential;
    int r;

    initial begin
        rst_n   = 1'b1;
        tck     = 1'b0;
        tcs_n   = 1'b1;
        tdi     = 1'b0;
        in_p    = VCM;
        in_n    = VCM;
        vc      = 0.3;
        i_force = 0.0;

        test_case = "reset";
        #10 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        repeat (3) cycle();
        expect_locked("after reset");

        // The datasheet's procedure, every VCFR at both ends of vc.
        test_case = "tester procedure";
        unlock();
        expect_status("after A5 3C", 8'h00);
        foreach (vcfr_routes[i]) begin
            r = vcfr_routes[i];
            read_vcfr(r, k, eps);
            expect_real($sformatf("k of route %0d", r), k, (r <= 2) ? K_IN : 2.0 * K_F,
                        1e-3 * ((r <= 2) ? K_IN : 2.0 * K_F));
            expect_real($sformatf("eps of route %0d", r), eps, EPS, 1e-4);
        end

        vc = 0.3;
        select_route(5);
        expect_route("route 5 selected", 5);
        #AMP_SETTLE offset = v_sense;
        expect_real("output offset on route 5", offset, 0.0, 1e-5);

        // Route 5 senses the outputs: 10 mV in gives -40 mV out.
        in_p = VCM + 0.005;
        in_n = VCM - 0.005;
        #AMP_SETTLE differential = v_sense;
        expect_real("route 5 with 10 mV in", differential, -0.040, 2e-4);
        expect_sense("route 5 with 10 mV in", 5);
        in_p = VCM;
        in_n = VCM;
        #AMP_SETTLE;

        send(8'h80);
        expect_route("after 80", 0);
        expect_status("after 80", 8'h00);
        send(8'h00);
        expect_locked("after 00");

        // Locked, the amplifier is on and the outputs follow the input again.
        in_p = VCM + 0.005;
        in_n = VCM - 0.005;
        #AMP_SETTLE;
        expect_real("outputs after the procedure", out_p - out_n, -0.040, 2e-4);
        in_p = VCM;
        in_n = VCM;
        #AMP_SETTLE;

        // Every way of locking, from every route, with the tester current on.
        i_force = FORCE;
        for (int route_code = 1; route_code <= 7; route_code++) begin
            foreach (lock_bytes[i]) begin
                logic [7:0] lock_byte;
                lock_byte = lock_bytes[i];
                test_case = $sformatf("lock by %h from route %0d", lock_byte, route_code);
                reset_pulse();
                unlock();
                select_route(route_code);
                expect_route("selected", route_code);
                send(lock_byte);
                expect_route($sformatf("after %h", lock_byte), 0);
                frame(8'h3C, status);
                expect_value($sformatf("tdo byte during 3C after %h", lock_byte), status, LOCKED);
                expect_route($sformatf("after %h 3C", lock_byte), 0);
                expect_status($sformatf("after %h 3C", lock_byte), (lock_byte == 8'hA5) ? 8'h00 : LOCKED);
            end

            test_case = $sformatf("lock by reset from route %0d", route_code);
            reset_pulse();
            unlock();
            select_route(route_code);
            expect_route("selected", route_code);
            rst_n = 1'b0;
            #5 expect_route("in reset", 0);
            #(HALF - 5) rst_n = 1'b1;
            expect_locked("after reset");
        end

        // Every byte from the unlocked state: a select moves the route, any other byte locks.
        for (int value = 0; value < 256; value++) begin
            logic [7:0] data;
            int from_route;
            data = value[7:0];
            from_route = value % 7 + 1;
            test_case = $sformatf("byte %h from route %0d", data, from_route);
            reset_pulse();
            unlock();
            select_route(from_route);
            send(data);
            if (data[7:3] == 5'b10000) begin
                expect_route($sformatf("after %h", data), data[2:0]);
                frame(8'h3C, status);
                expect_value("tdo byte during 3C", status, {5'b0, data[2:0]});
                expect_locked("after 3C");
            end else begin
                expect_route($sformatf("after %h", data), 0);
                frame(8'h3C, status);
                expect_value("tdo byte during 3C", status, LOCKED);
                expect_route("after 3C", 0);
                expect_status("after 3C", (data == 8'hA5) ? 8'h00 : LOCKED);
            end
        end

        // Every byte from the locked and from the armed state: only A5 then 3C unlocks.
        for (int value = 0; value < 256; value++) begin
            logic [7:0] data;
            data = value[7:0];

            test_case = $sformatf("byte %h when locked", data);
            reset_pulse();
            frame(data, status);
            expect_value("tdo byte during it", status, LOCKED);
            expect_route("after it", 0);
            frame(8'h3C, status);
            expect_value("tdo byte during 3C", status, LOCKED);
            expect_route("after 3C", 0);
            expect_status("after 3C", (data == 8'hA5) ? 8'h00 : LOCKED);

            test_case = $sformatf("byte %h when armed", data);
            reset_pulse();
            send(8'hA5);
            send(data);
            expect_route("after it", 0);
            frame(8'h3C, status);
            expect_value("tdo byte during 3C", status, (data == 8'h3C) ? 8'h00 : LOCKED);
            expect_route("after 3C", 0);
            expect_status("after 3C", (data == 8'hA5) ? 8'h00 : LOCKED);
        end

        // A frame cut after 1 to 7 bits does nothing, whether tck runs on or stops after it.
        for (int bits = 1; bits <= 7; bits++) begin
            for (int stopped = 0; stopped <= 1; stopped++) begin
                string how;
                how = stopped ? "tck stopped" : "tck running";

                test_case = $sformatf("%0d bits of A5 when locked, %s", bits, how);
                reset_pulse();
                partial(8'hA5, bits);
                if (stopped) #(20 * HALF); else repeat (3) cycle();
                expect_route("after the cut frame", 0);
                send(8'h3C);
                expect_locked("after 3C");
                unlock();
                expect_status("after A5 3C", 8'h00);

                test_case = $sformatf("%0d bits of 3C when armed, %s", bits, how);
                reset_pulse();
                send(8'hA5);
                partial(8'h3C, bits);
                if (stopped) #(20 * HALF); else repeat (3) cycle();
                send(8'h3C);
                expect_status("after A5, the cut frame, 3C", 8'h00);

                test_case = $sformatf("%0d bits of 00 and of 86 on route 3, %s", bits, how);
                reset_pulse();
                unlock();
                select_route(3);
                partial(8'h00, bits);
                if (stopped) #(20 * HALF); else repeat (3) cycle();
                expect_route("after the cut 00", 3);
                partial(8'h86, bits);
                if (stopped) #(20 * HALF); else repeat (3) cycle();
                expect_route("after the cut 86", 3);
                expect_status("after both", 8'h03);
                select_route(6);
                expect_route("after a whole 86", 6);
            end
        end

        // With tck stopped after a frame the old route is open and the new one waits for
        // two tck cycles with tcs_n high.
        for (int to_route = 0; to_route <= 7; to_route++) begin
            int from_route;
            from_route = (to_route + 3) % 8;
            test_case = $sformatf("route %0d to %0d, tck stopped", from_route, to_route);
            reset_pulse();
            unlock();
            select_route(from_route);
            expect_route("before", from_route);
            send(8'h80 + to_route[7:0], 0);
            #(200 * HALF);
            expect_outputs("tck stopped", 0, to_route != 0 && to_route != 5);
            expect_sense("tck stopped", 0);
            cycle();
            expect_outputs("one cycle on", 0, to_route != 0 && to_route != 5);
            expect_sense("one cycle on", 0);
            cycle();
            expect_route("two cycles on", to_route);
            #(200 * HALF);
            expect_route("tck stopped again", to_route);
            expect_status("after", to_route[7:0]);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
