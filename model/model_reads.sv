// Tester reads of the real-number model through its test access.
`timescale 1ns / 1ps

module model_reads #(
    parameter real K_F   = 2.87e-6,
    parameter real EPS   = -0.010,
    parameter real K_IN  = 11.48e-6,
    parameter real FORCE = 50e-9
);

    real in_p, in_n, vc, i_force, out_p, out_n, v_sense;
    logic [7:1] route;
    logic amp_off;
    logic pd = 1'b0;
    real ends[2] = '{0.3, 0.8};

    agave_model #(.K_F(K_F), .EPS(EPS), .K_IN(K_IN)) dut (.*);

    initial begin
        in_p = 0.6;
        in_n = 0.6;
        i_force = 0.0;
        amp_off = 1'b1;
        for (int number = 1; number <= 7; number++) begin
            if (number == 5)
                continue;
            route = '0;
            route[number] = 1'b1;
            foreach (ends[index]) begin
                vc = ends[index];
                for (int sign = 1; sign >= -1; sign -= 2) begin
                    i_force = sign * FORCE;
                    #1000;
                    $display("read %0d %.6f %.6e %.12e", number, vc, i_force, v_sense);
                end
            end
        end
        $finish;
    end

endmodule
