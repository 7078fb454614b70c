`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real PERIOD = 40.0;          // 25 MHz
    localparam int  CYCLE_LIMIT = 200;      // calibration takes at most 8 codes of 6 cycles

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        recal;
    logic        ret;
    logic        ce, we;
    logic [3:0]  a;
    logic [15:0] d;
    logic [15:0] q;
    logic        core_ce, core_we, core_cal, core_ret;
    logic [3:0]  core_a;
    logic [15:0] core_d;
    logic [2:0]  acode;
    logic        ready, cal_fail;

    int          weakest_code;              // lowest code at which the fake core writes
    int          x_outputs = 0;
    int          checks = 0;

    sram_cal_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // FAKE CORE
    // Registers at the rise like the real core. A stressed write below weakest_code leaves the
    // row untouched, and the array powers up random, so a failing code reads back garbage.
    logic [15:0] memory [16];

    always @(posedge clk)
        if (core_ce === 1'b1) begin
            if (core_we === 1'b1) begin
                if (!core_cal || acode >= weakest_code)
                    memory[core_a] <= core_d;
            end else begin
                q <= memory[core_a];
            end
        end

    task automatic power_up(input int seed);
        int state;
        state = seed;
        for (int row = 0; row < 16; row++)
            memory[row] = $random(state);
        q = 'x;
    endtask

    // UNKNOWN COUNT
    task automatic check_outputs(input string label);
        logic [28:0] outputs;
        int          unknown;
        outputs = {core_ce, core_we, core_cal, core_ret, core_a, core_d, acode, ready, cal_fail};
        unknown = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown++;
        if (unknown != 0)
            $display("unknown output bits %0d %s at %0.1f ns (%b)", unknown, label, $realtime, outputs);
        x_outputs += unknown;
        checks++;
    endtask

    task automatic wait_ready(input string label);
        int cycles;
        cycles = 0;
        while (ready !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        if (ready !== 1'b1)
            $fatal(1, "ready never rose in %0d cycles (%s)", CYCLE_LIMIT, label);
        $display("%s: ready after %0d cycles, acode %0d, cal_fail %b", label, cycles, acode, cal_fail);
    endtask

    // EXTERNAL PORT
    // Left unknown through reset to show that the mux holds it off the core until ready. RET
    // reaches CORE_RET straight, so it is driven throughout, high through the first reset.
    task automatic release_port;
        recal = 1'b0;
        ce = 1'b0;
        we = 1'b0;
        a  = '0;
        d  = '0;
    endtask

    task automatic float_port;
        recal = 1'bx;
        ce = 1'bx;
        we = 1'bx;
        a  = 'x;
        d  = 'x;
    endtask

    initial begin
        float_port();
        ret = 1'b1;
        power_up(7);
        weakest_code = 2;

        // Reset from power-up
        #3 rst_n = 1'b0;
        #1 check_outputs("at reset");
        repeat (3) @(posedge clk);
        #5 check_outputs("in reset, clock high");
        @(negedge clk);
        #5 check_outputs("in reset, clock low");

        #7 rst_n = 1'b1;
        #1 check_outputs("at release");
        @(negedge clk);
        #1 check_outputs("first fall after release, RET high");
        repeat (2) @(negedge clk);
        release_port();
        ret = 1'b0;
        #1 check_outputs("in calibration");
        repeat (4) @(negedge clk);
        ret = 1'b1;
        #1 check_outputs("retention in calibration");
        @(negedge clk);
        ret = 1'b0;
        #1 check_outputs("after retention in calibration");

        wait_ready("passing core");
        #1 check_outputs("at ready");
        @(negedge clk);
        ce = 1'b1;
        we = 1'b0;
        a  = 4'd0;
        #1 check_outputs("external read");
        @(negedge clk);
        ret = 1'b1;
        #1 check_outputs("external read in retention");
        @(negedge clk);
        release_port();
        ret = 1'b0;
        #1 check_outputs("idle after ready");

        // Reset again mid-cycle, with a core that never writes
        @(posedge clk);
        #7 rst_n = 1'b0;
        float_port();
        power_up(11);
        weakest_code = 8;
        #1 check_outputs("second reset");
        repeat (2) @(negedge clk);
        #13 rst_n = 1'b1;
        #1 check_outputs("second release");
        @(negedge clk);
        release_port();

        wait_ready("failing core");
        #1 check_outputs("at ready, calibration failed");
        repeat (2) @(negedge clk);
        #1 check_outputs("idle after failed calibration");

        $display("checks %0d", checks);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
