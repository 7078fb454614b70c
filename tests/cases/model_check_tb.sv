// Prints the macro model's figures and write outcomes for the model's unit tests.
`timescale 1ns / 1ps

module model_check_tb;

    logic        clk = 0, ce = 0, we = 0, cal = 0;
    logic [3:0]  a = 0;
    logic [15:0] d = 0;
    logic [2:0]  acode = 0;
    logic [15:0] q;
    int          landed_weak, landed_strong;

    sram10t_model model (.clk, .ce, .we, .cal, .a, .d, .acode, .q);

    always #20 clk = ~clk;

    task automatic write_row(input logic [3:0] row, input logic [15:0] data, input logic [2:0] code);
        @(negedge clk);
        ce = 1;
        we = 1;
        a = row;
        d = data;
        acode = code;
        @(negedge clk);
        ce = 0;
        we = 0;
    endtask

    initial begin
        #1;
        $display("access_ref = %.6f", model.access_ns());
        $display("fail_3 = %.6e", model.write_fail_prob(3, 0));
        $display("fail_3_stressed = %.6e", model.write_fail_prob(3, 1));
        $display("fail_0 = %.6e", model.write_fail_prob(0, 0));
        $display("leakage_ref = %.6f", model.leakage_ua());
        model.set_conditions(1.0, 85.0);
        $display("access_hot = %.6f", model.access_ns());
        $display("leakage_hot = %.6f", model.leakage_ua());
        $display("fail_0_hot = %.6e", model.write_fail_prob(0, 0));
        model.set_conditions(0.8, 27.0);

        // WRITES
        // Code 0 sits 8 sigma below zero and code 7 8 sigma above, so every bit stays or lands.
        model.memory[2] = 16'h0000;
        write_row(2, 16'hFFFF, 0);
        landed_weak = $countones(model.memory[2]);
        write_row(2, 16'hFFFF, 7);
        landed_strong = $countones(model.memory[2]);
        $display("landed_weak = %0d", landed_weak);
        $display("landed_strong = %0d", landed_strong);
        $finish;
    end

endmodule
