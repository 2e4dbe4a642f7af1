    // CHECKS
    task automatic expect_value(input string what, input logic [7:0] got, input logic [7:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: %s = %b, expected %b", test_case, what, got, want);
        end
    endtask

    function automatic logic [7:1] one_hot(input int r);
        logic [7:1] lines;
        lines = '0;
        if (r >= 1 && r <= 7) lines[r] = 1'b1;
        return lines;
    endfunction

    task automatic expect_outputs(input string when, input int r, input logic amp);
        expect_value({when, ": route"}, {1'b0, route}, {1'b0, one_hot(r)});
        expect_value({when, ": amp_off"}, {7'b0, amp_off}, {7'b0, amp});
    endtask

    // TESTER ACTIONS
    task automatic cycle();
        #HALF tck = 1'b1;
        #HALF tck = 1'b0;
    endtask

    // Sends one byte and returns the status shifted out on tdo, sampled on rising tck.
    // tcs_n rises between the eighth rising and falling edge, then idle tck cycles follow.
    task automatic frame(input logic [7:0] data, output logic [7:0] status, input int idle = 3);
        tcs_n = 1'b0;
        for (int i = 7; i >= 0; i--) begin
            tdi = data[i];
            #HALF;
            status[i] = tdo;
            tck = 1'b1;
            if (i == 0) begin
                #(HALF / 2) tcs_n = 1'b1;
                #(HALF / 2) tck = 1'b0;
            end else begin
                #HALF tck = 1'b0;
            end
        end
        tdi = 1'b0;
        repeat (idle) cycle();
    endtask

    task automatic send(input logic [7:0] data, input int idle = 3);
        logic [7:0] ignored;
        frame(data, ignored, idle);
    endtask

    task automatic partial(input logic [7:0] data, input int bits);
        tcs_n = 1'b0;
        for (int i = 7; i > 7 - bits; i--) begin
            tdi = data[i];
            cycle();
        end
        tcs_n = 1'b1;
        tdi = 1'b0;
    endtask

    task automatic reset_pulse();
        #(HALF / 2) rst_n = 1'b0;
        #(HALF / 2) rst_n = 1'b1;
    endtask

    task automatic unlock();
        send(8'hA5);
        send(8'h3C);
    endtask

    task automatic select_route(input int r);
        send(8'h80 + r[7:0]);
    endtask

    // A route frame with tck running: every route open for two cycles, then the new one closed.
    // amp_off takes the new route's value at the frame.
    task automatic switch_with_tck(input logic [7:0] data, input int r, input logic amp);
        send(data, 0);
        expect_outputs($sformatf("at the frame to %0d", r), 0, amp);
        cycle();
        expect_outputs($sformatf("one cycle on, to %0d", r), 0, amp);
        cycle();
        expect_outputs($sformatf("two cycles on, to %0d", r), r, amp);
    endtask

    // Reads the status with a frame that leaves the state as it was.
    task automatic read_status(output logic [7:0] status);
        logic [2:0] current;
        current = dut.switched;
        if (dut.locked) frame(8'h00, status);
        else            frame(8'h80 + {5'b0, current}, status);
    endtask

    task automatic expect_status(input string when, input logic [7:0] want);
        logic [7:0] status;
        read_status(status);
        expect_value({when, ": tdo byte"}, status, want);
    endtask
