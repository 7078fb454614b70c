// Macro stimulus and controller against a plain behavioural memory, for the stimulus's own errors.
`timescale 1ns / 1ps

module macro_stim_tb;

    localparam real PERIOD = 40.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ext_ce, ext_we, chk, done, ret;
    logic [3:0]  ext_a;
    logic [15:0] ext_d, expect_q;
    logic        core_ce, core_we, core_cal, ready, cal_fail;
    logic [3:0]  core_a;
    logic [15:0] core_d, q = '0;
    logic [2:0]  acode;

    logic [15:0] memory [16];
    int          alias_from = -1, alias_to = -1;     // a decoder fault: one row selects another
    int          swap_first = -1, swap_second = -1;  // a data fault: two columns crossed
    int          reads = 0, bit_errors = 0;

    sram_cal_ctrl ctrl (
        .clk, .rst_n, .recal(1'b0), .ret, .ce(ext_ce), .we(ext_we), .a(ext_a), .d(ext_d), .q,
        .core_ce, .core_we, .core_cal, .core_ret(), .core_a, .core_d, .acode, .ready, .cal_fail
    );

    macro_stim stim (
        .clk, .ready, .ext_ce, .ext_we, .ext_a, .ext_d, .chk, .expect_q, .done, .ret, .lower()
    );

    always #(PERIOD / 2) clk = !clk;

    // MEMORY
    function automatic int decoded(input logic [3:0] row);
        return row == alias_from ? alias_to : row;
    endfunction

    function automatic logic [15:0] crossed(input logic [15:0] word);
        logic [15:0] result = word;
        if (swap_first >= 0) begin
            result[swap_first]  = word[swap_second];
            result[swap_second] = word[swap_first];
        end
        return result;
    endfunction

    always @(posedge clk)
        if (core_ce) begin
            if (core_we)
                memory[decoded(core_a)] <= crossed(core_d);
            else
                q <= #5 memory[decoded(core_a)];
        end

    // PORT LOG AND CHECKS
    always @(posedge clk)
        if (ready && core_ce) begin
            if (core_we)
                $display("write %0d %04h", core_a, core_d);
            else
                $display("read %0d %04h chk %0d", core_a, expect_q, chk);
        end

    always @(posedge clk)
        if (chk) begin
            #(PERIOD / 2 - 0.5);
            reads++;
            for (int bit_index = 0; bit_index < 16; bit_index++)
                bit_errors += (q[bit_index] !== expect_q[bit_index]);
        end

    initial begin
        void'($value$plusargs("alias_from=%d", alias_from));
        void'($value$plusargs("alias_to=%d", alias_to));
        void'($value$plusargs("swap_first=%d", swap_first));
        void'($value$plusargs("swap_second=%d", swap_second));
        for (int row = 0; row < 16; row++)
            memory[row] = 16'(row * 16'h1111);
        #(2.25 * PERIOD) rst_n = 1'b1;
        fork
            wait (done);
            #20000;
        join_any
        #(PERIOD);
        $display("done = %0d", done);
        $display("cal_fail = %0d", cal_fail);
        $display("reads = %0d", reads);
        $display("bit_errors = %0d", bit_errors);
        $finish;
    end

endmodule
