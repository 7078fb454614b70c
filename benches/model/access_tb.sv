// Access time of the macro model, read back through its Q port at the conditions given.
`timescale 1ns / 1ps

module model_access_tb;

    logic        clk = 0, ce = 0, we = 0, cal = 0, ret = 0;
    logic [3:0]  a = 0;
    logic [15:0] d = 0;
    logic [2:0]  acode = 0;
    logic [15:0] q;
    real         vdd_v, temp_c, clock_rise, settled;

    sram10t_model model (.clk, .ce, .we, .cal, .ret, .a, .d, .acode, .q);

    always #20 clk = ~clk;

    initial begin
        #1;
        if (!$value$plusargs("vdd=%f", vdd_v) || !$value$plusargs("temp=%f", temp_c))
            $fatal(1, "model_access_tb: +vdd and +temp are required");
        // The model reads its parameter file in its own initial block, so the check waits 1 ns.
        if (!model.loaded)
            $fatal(1, "model_access_tb: no parameter file given (+model_params)");
        model.set_conditions(vdd_v, temp_c);

        // ROW UNDER READ
        // The row is set directly, so that the read moves every bit of Q away from its reset value.
        model.memory[9] = 16'hFFFF;

        @(negedge clk);
        ce = 1;
        a = 9;
        @(posedge clk);
        clock_rise = $realtime;
        @(q);
        settled = $realtime;
        if (q !== 16'hFFFF)
            $fatal(1, "model_access_tb: read %h, not ffff", q);
        $display("model_access_ns = %.4f", settled - clock_rise);
        $display("model_equation_ns = %.4f", model.access_ns());
        $display("model_leakage_ua = %.6f", model.leakage_ua());
        $display("model_ret_leakage_ua = %.6e", model.ret_leakage_ua());
        $display("model_wake_ns = %.4f", model.wake_up_ns());
        $finish;
    end

endmodule
