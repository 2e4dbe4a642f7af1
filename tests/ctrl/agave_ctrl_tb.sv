`timescale 1ns / 1ps

module agave_ctrl_tb;

    localparam int HALF = 50;                      // half tck period, ns
    localparam logic [7:0] LOCKED = 8'h80;         // status bit 7
    localparam logic [23:0] LOCK_BYTES = {8'h00, 8'h47, 8'h88};  // 0x00, another byte, just past the selects

    logic       rst_n, tck, tcs_n, tdi;
    logic [7:0] lock_byte;
    wire        tdo;
    wire  [7:1] route;
    wire        amp_off;

    int failures = 0;
    int checks   = 0;
    string test_case = "";

    agave_ctrl dut (
        .rst_n(rst_n), .tck(tck), .tcs_n(tcs_n), .tdi(tdi),
        .tdo(tdo), .route(route), .amp_off(amp_off)
    );

    `include "tester.svh"

    // CASES
    logic [7:0] status;

    initial begin
        rst_n = 1'b1;
        tck   = 1'b0;
        tcs_n = 1'b1;
        tdi   = 1'b0;

        test_case = "reset";
        #10 rst_n = 1'b0;
        #40;
        expect_outputs("in reset", 0, 1'b0);
        expect_value("tdo in reset", {7'b0, tdo}, 8'h01);
        rst_n = 1'b1;
        repeat (3) cycle();
        expect_status("after reset", LOCKED);

        test_case = "unlock from locked";
        reset_pulse();
        send(8'hA5);
        frame(8'h3C, status);
        expect_value("tdo byte during 3C", status, LOCKED);
        expect_outputs("after A5 3C", 0, 1'b0);
        expect_status("after A5 3C", 8'h00);

        test_case = "unlock from armed";
        reset_pulse();
        send(8'hA5);
        send(8'hA5);
        send(8'h3C);
        expect_status("after A5 A5 3C", 8'h00);

        test_case = "unlock from unlocked";
        reset_pulse();
        unlock();
        select_route(2);
        expect_outputs("on route 2", 2, 1'b1);
        send(8'hA5);
        expect_outputs("after A5", 0, 1'b0);
        frame(8'h3C, status);
        expect_value("tdo byte during 3C", status, LOCKED);
        expect_status("after A5 3C", 8'h00);

        test_case = "wrong keys";
        reset_pulse();
        send(8'h3C);
        expect_status("after 3C alone", LOCKED);
        send(8'hA5);
        send(8'h12);
        send(8'h3C);
        expect_status("after A5 12 3C", LOCKED);
        send(8'hA5);
        send(8'h80);
        send(8'h3C);
        expect_status("after A5 80 3C", LOCKED);
        expect_outputs("still locked", 0, 1'b0);

        test_case = "partial frame";
        reset_pulse();
        partial(8'hA5, 5);
        repeat (3) cycle();
        unlock();
        expect_status("after 5 bits, A5 3C", 8'h00);
        reset_pulse();
        partial(8'hA5, 5);
        #(4 * HALF);                               // tck stopped while tcs_n is high
        unlock();
        expect_status("after 5 bits with tck stopped, A5 3C", 8'h00);
        select_route(1);
        partial(8'h00, 5);
        repeat (3) cycle();
        expect_outputs("after 5 bits of 00", 1, 1'b1);
        expect_status("after 5 bits of 00", 8'h01);

        test_case = "reset in mid-frame";
        reset_pulse();
        unlock();
        select_route(4);
        expect_outputs("on route 4", 4, 1'b1);
        tcs_n = 1'b0;
        for (int i = 7; i >= 4; i--) begin
            tdi = 1'b1;
            cycle();
        end
        rst_n = 1'b0;
        #5;
        expect_outputs("in reset", 0, 1'b0);
        #(HALF - 5) rst_n = 1'b1;
        for (int i = 3; i >= 0; i--) begin
            tdi = i[0];
            cycle();
        end
        tcs_n = 1'b1;
        repeat (3) cycle();
        expect_outputs("after the rest of the frame", 0, 1'b0);
        expect_status("after the rest of the frame", LOCKED);
        unlock();
        expect_status("after A5 3C", 8'h00);

        for (int r = 1; r <= 7; r++) begin
            reset_pulse();
            for (int i = 2; i >= 0; i--) begin
                lock_byte = LOCK_BYTES[8*i +: 8];
                test_case = $sformatf("lock by %h from route %0d", lock_byte, r);
                unlock();
                select_route(r);
                expect_outputs("selected", r, r != 5);
                send(lock_byte);
                expect_outputs($sformatf("after %h", lock_byte), 0, 1'b0);
                expect_status($sformatf("after %h", lock_byte), LOCKED);
            end

            test_case = $sformatf("lock by reset from route %0d", r);
            unlock();
            select_route(r);
            expect_outputs("selected", r, r != 5);
            reset_pulse();
            expect_outputs("after reset", 0, 1'b0);
            expect_status("after reset", LOCKED);
        end

        test_case = "break-before-make, tck running";
        reset_pulse();
        unlock();
        select_route(1);
        switch_with_tck(8'h82, 2, 1'b1);
        switch_with_tck(8'h85, 5, 1'b0);
        switch_with_tck(8'h83, 3, 1'b1);
        switch_with_tck(8'h86, 6, 1'b1);
        switch_with_tck(8'h87, 7, 1'b1);
        switch_with_tck(8'h85, 5, 1'b0);
        switch_with_tck(8'h87, 7, 1'b1);

        test_case = "break-before-make, tck stopped";
        reset_pulse();
        unlock();
        select_route(4);
        send(8'h83, 0);
        #(20 * HALF);
        expect_outputs("tck stopped", 0, 1'b1);
        frame(8'h83, status);
        expect_value("tdo byte after the stop", status, 8'h00);
        expect_outputs("after three cycles", 3, 1'b1);
        expect_status("after three cycles", 8'h03);

        test_case = "select each route";
        reset_pulse();
        unlock();
        for (int r = 0; r <= 7; r++) begin
            select_route(r);
            expect_outputs($sformatf("route %0d", r), r, r != 0 && r != 5);
            expect_status($sformatf("route %0d", r), r[7:0]);
        end
        for (int r = 7; r >= 0; r--) begin
            select_route(r);
            expect_outputs($sformatf("back to route %0d", r), r, r != 0 && r != 5);
            expect_status($sformatf("back to route %0d", r), r[7:0]);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
