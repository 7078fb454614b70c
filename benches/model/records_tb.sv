// Long records of the macro model: calibration drift, code boundaries, leakage and write failure.
`timescale 1ns / 1ps

module model_records_tb;

    localparam logic [15:0] PATTERN_A = 16'hAAAA;
    localparam logic [15:0] PATTERN_B = 16'h5555;
    localparam int          CODES = 8;

    logic        clk = 0, ce = 0, we = 0, cal = 0, ret = 0;
    logic [3:0]  a = 0;
    logic [15:0] d = 0;
    logic [2:0]  acode = 0;
    logic [15:0] q;

    string record;
    int    dies;
    real   ref_vdd, ref_temp;

    sram10t_model model (.clk, .ce, .we, .cal, .ret, .a, .d, .acode, .q);

    always #20 clk = ~clk;

    // PORT CYCLES
    // Inputs change at CLK fall as the controller launches them.
    task automatic write_word(input logic [3:0] row, input logic [15:0] data, input int code, input bit stressed);
        @(negedge clk);
        {ce, we, cal, a, d, acode} = {1'b1, 1'b1, stressed, row, data, 3'(code)};
        @(negedge clk);
        {ce, we, cal} = 3'b000;
    endtask

    task automatic read_word(input logic [3:0] row, output logic [15:0] data);
        @(negedge clk);
        {ce, we, cal, a} = {1'b1, 1'b0, 1'b0, row};
        @(negedge clk);
        ce = 0;
        data = q;
    endtask

    // CALIBRATION
    // The controller's search: from code 0 upward, row 0 written 0xAAAA, 0x5555 and 0xAAAA with
    // the stress, each read back. The first passing code plus one is kept, saturating at 7.
    task automatic calibrate(output int kept, output bit failed);
        logic [15:0] data;
        bit          passed;
        int          first;
        first = CODES;
        for (int code = 0; code < CODES && first == CODES; code++) begin
            passed = 1;
            write_word(0, PATTERN_A, code, 1);
            read_word(0, data);
            passed &= data == PATTERN_A;
            write_word(0, PATTERN_B, code, 1);
            read_word(0, data);
            passed &= data == PATTERN_B;
            write_word(0, PATTERN_A, code, 1);
            read_word(0, data);
            passed &= data == PATTERN_A;
            if (passed)
                first = code;
        end
        failed = first == CODES;
        kept = failed ? CODES - 1 : (first + 1 < CODES ? first + 1 : CODES - 1);
    endtask

    // Least margin of a normal write over the die's 256 cells at a code, in mV.
    function automatic real least_margin(input int code);
        real least, margin;
        least = 1e9;
        for (int row = 0; row < 16; row++)
            for (int column = 0; column < 16; column++) begin
                margin = model.margin_mv(code, 0) + model.offset[row][column] * model.wm_sigma_mv[code];
                if (margin < least)
                    least = margin;
            end
        return least;
    endfunction

    // RECORDS
    // Icarus 13 crashes (exit -11) when an element of a dynamic array declared in an automatic
    // task is passed as an output argument, so calibrate() returns its code into a scalar that
    // is then copied into the array.
    task automatic drift_record();
        real cal_supplies [3] = '{0.8, 0.9, 1.0};
        real cal_temps [3] = '{-20.0, 27.0, 85.0};
        int  kept [];
        int  code, lowest, highest;
        bit  failed;
        int  failing, cal_fails;
        real least, margin;
        kept = new[dies];
        $display("record,cal_vdd_v,cal_temp_c,use_vdd_v,use_temp_c,dies,cal_fail_dies,kept_code_min,kept_code_max,failing_dies,least_margin_mv");
        foreach (cal_supplies[supply_index])
            foreach (cal_temps[temp_index]) begin
                cal_fails = 0;
                lowest = CODES;
                highest = -1;
                for (int die = 0; die < dies; die++) begin
                    model.new_die(die + 1);
                    model.set_conditions(cal_supplies[supply_index], cal_temps[temp_index]);
                    calibrate(code, failed);
                    kept[die] = code;
                    cal_fails += failed;
                    lowest = code < lowest ? code : lowest;
                    highest = code > highest ? code : highest;
                end
                for (int supply_step = 0; supply_step <= 4; supply_step++)
                    for (int temp_step = 0; temp_step <= 7; temp_step++) begin
                        model.set_conditions(0.8 + 0.05 * supply_step, -20.0 + 15.0 * temp_step);
                        failing = 0;
                        least = 1e9;
                        for (int die = 0; die < dies; die++) begin
                            model.new_die(die + 1);
                            margin = least_margin(kept[die]);
                            failing += margin <= 0.0;
                            if (margin < least)
                                least = margin;
                        end
                        $display("row,%.2f,%.0f,%.2f,%.0f,%0d,%0d,%0d,%0d,%0d,%.2f", cal_supplies[supply_index],
                                 cal_temps[temp_index], 0.8 + 0.05 * supply_step, -20.0 + 15.0 * temp_step,
                                 dies, cal_fails, lowest, highest, failing, least);
                    end
            end
    endtask

    // The corner's margins are shifted together so that the stressed margin at code 0 sweeps
    // from 100 mV below zero to 100 mV above it, past every code boundary.
    task automatic boundary_record();
        real nominal [CODES];
        real shift, margin, sum, square, least;
        int  kept, code_sum, code_square, cal_fails, failing;
        bit  failed;
        foreach (nominal[code])
            nominal[code] = model.wm_mv[code];
        $display("record,stressed_code0_mv,dies,cal_fail_dies,failing_dies,kept_code_mean,kept_code_sigma,margin_mean_mv,margin_sigma_mv,margin_m4s_mv");
        for (int step = -20; step <= 20; step++) begin
            shift = 5.0 * step - (nominal[0] - model.stress_mv);
            foreach (nominal[code])
                model.wm_mv[code] = nominal[code] + shift;
            code_sum = 0;
            code_square = 0;
            cal_fails = 0;
            failing = 0;
            sum = 0;
            square = 0;
            for (int die = 0; die < dies; die++) begin
                model.new_die(die + 1);
                calibrate(kept, failed);
                cal_fails += failed;
                code_sum += kept;
                code_square += kept * kept;
                least = least_margin(kept);
                failing += least <= 0.0;
                // a cell outside row 0, as the wm bench's seventeenth cell
                margin = model.margin_mv(kept, 0) + model.normal() * model.wm_sigma_mv[kept];
                sum += margin;
                square += margin * margin;
            end
            $display("row,%.1f,%0d,%0d,%0d,%.3f,%.3f,%.2f,%.2f,%.2f", 5.0 * step, dies, cal_fails, failing,
                     real'(code_sum) / dies, spread(code_sum, code_square), sum / dies,
                     spread(sum, square), sum / dies - 4.0 * spread(sum, square));
        end
        foreach (nominal[code])
            model.wm_mv[code] = nominal[code];
    endtask

    function automatic real spread(input real sum, input real square);
        real variance;
        variance = (square - sum * sum / dies) / (dies - 1);
        return variance > 0.0 ? $sqrt(variance) : 0.0;
    endfunction

    // Standby with the bitlines precharged from 0.8 to 1.0 V, then retention at 0.6 V.
    task automatic leakage_record();
        $display("record,mode,vdd_v,temp_c,leakage_ua");
        for (int supply_step = 0; supply_step <= 2; supply_step++)
            for (int temp = -20; temp <= 85; temp += 5) begin
                model.set_conditions(0.8 + 0.1 * supply_step, temp);
                $display("row,standby,%.1f,%0d,%.6e", 0.8 + 0.1 * supply_step, temp, model.leakage_ua());
            end
        for (int temp = -20; temp <= 85; temp += 5) begin
            model.set_conditions(ref_vdd, temp);
            $display("row,retention,0.6,%0d,%.6e", temp, model.ret_leakage_ua());
        end
    endtask

    task automatic failure_record();
        real temps [3] = '{-20.0, 27.0, 85.0};
        $display("record,vdd_v,temp_c,code,vddc_mv,margin_mv,sigma_mv,fail_normal,fail_stressed");
        foreach (temps[index]) begin
            model.set_conditions(ref_vdd, temps[index]);
            for (int code = 0; code < CODES; code++)
                $display("row,%.2f,%.0f,%0d,%.1f,%.2f,%.2f,%.4e,%.4e", ref_vdd, temps[index], code, model.vddc_mv[code],
                         model.margin_mv(code, 0), model.wm_sigma_mv[code], model.write_fail_prob(code, 0),
                         model.write_fail_prob(code, 1));
        end
    endtask

    initial begin
        #1;
        if (!model.loaded)
            $fatal(1, "model_records_tb: no parameter file given (+model_params)");
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "model_records_tb: +record is required");
        if (!$value$plusargs("dies=%d", dies))
            dies = 200;
        if (dies < 2)
            $fatal(1, "model_records_tb: +dies must be at least 2");
        ref_vdd = model.ref_vdd_v;
        ref_temp = model.ref_temp_c;
        model.set_conditions(ref_vdd, ref_temp);
        if (record == "drift")
            drift_record();
        else if (record == "boundary")
            boundary_record();
        else if (record == "leakage")
            leakage_record();
        else if (record == "failure")
            failure_record();
        else
            $fatal(1, "model_records_tb: unknown record %s", record);
        $finish;
    end

endmodule
