`timescale 1ns / 1ps

module agave_reset_tb;

    localparam int HALF = 50;                      // half tck period, ns
    localparam int SAMPLE = 5;                     // ns between looks at the outputs

    logic       rst_n, tck, tcs_n, tdi;
    wire        tdo;
    wire  [7:1] route;
    wire        amp_off;

    int failures = 0;
    int checks   = 0;
    string test_case = "";

    int  unknown_outputs = 0;
    bit  watching = 1'b0;

    agave_ctrl dut (
        .rst_n(rst_n), .tck(tck), .tcs_n(tcs_n), .tdi(tdi),
        .tdo(tdo), .route(route), .amp_off(amp_off)
    );

    `include "tester.svh"

    // OUTPUT WATCH
    // From the first reset on, every output bit is looked at every SAMPLE ns, and each x or z
    // counts once a look.
    always #SAMPLE begin
        if (watching) begin
            logic [8:0] outputs;
            outputs = {tdo, route, amp_off};
            for (int i = 0; i < 9; i++) begin
                if ($isunknown(outputs[i])) begin
                    if (unknown_outputs < 10)
                        $display("UNKNOWN %s at %0d ns: {tdo, route, amp_off} = %b", test_case, $time, outputs);
                    unknown_outputs++;
                end
            end
        end
    end

    task automatic reset_with_tester_away(input int length);
        rst_n = 1'b0;
        tck   = 1'bx;
        tcs_n = 1'bx;
        tdi   = 1'bx;
        #length;
        tck   = 1'b0;
        tcs_n = 1'b1;
        tdi   = 1'b0;
        #HALF rst_n = 1'b1;
    endtask

    task automatic exercise();
        repeat (3) cycle();
        unlock();
        for (int r = 0; r <= 7; r++) select_route(r);
        select_route(3);
        send(8'h00);
        partial(8'hA5, 4);
        send(8'hA5);
        send(8'h3C);
        select_route(6);
        send(8'h80, 0);
        #(10 * HALF);
        repeat (3) cycle();
    endtask

    initial begin
        // Power-up: the power-on reset holds rst_n low while the tester's lines are unknown.
        test_case = "power-up";
        rst_n = 1'b0;
        tck   = 1'bx;
        tcs_n = 1'bx;
        tdi   = 1'bx;
        #1 watching = 1'b1;
        #(4 * HALF - 1);
        tck   = 1'b0;
        tcs_n = 1'b1;
        tdi   = 1'b0;
        repeat (3) cycle();
        rst_n = 1'b1;
        exercise();

        // Reset in mid-frame with a route closed, tck running through it.
        test_case = "reset in mid-frame";
        unlock();
        select_route(7);
        tcs_n = 1'b0;
        for (int i = 7; i >= 3; i--) begin
            tdi = 1'b1;
            cycle();
        end
        rst_n = 1'b0;
        repeat (3) cycle();
        tcs_n = 1'b1;
        rst_n = 1'b1;
        exercise();

        // Reset with the route closing and the tester's lines gone unknown.
        test_case = "reset in the switching gap";
        unlock();
        select_route(2);
        send(8'h84, 1);
        reset_with_tester_away(10 * HALF);
        exercise();

        // Reset released between the edges of a running tck.
        test_case = "reset released with tck running";
        rst_n = 1'b0;
        #(HALF / 2);
        fork
            repeat (6) cycle();
            #(5 * HALF + 7) rst_n = 1'b1;
        join
        exercise();

        watching = 1'b0;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
