`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD = 40.0;          // 25 MHz
    localparam int  CYCLE_LIMIT = 200;      // a calibration takes at most 8 codes of 6 cycles
    localparam int  NONE = 8;               // no code passes
    localparam logic [15:0] PATTERN_A = 16'hAAAA;
    localparam logic [15:0] PATTERN_B = 16'h5555;
    localparam int  RUN = 1, SAVE = 2, RESTORE = 3;     // the controller's state encoding
    localparam int  ANY = -1;

    // Margins a chosen code is set up with: 10 mV above zero at that code under the stress,
    // 10 mV below at the code under it, and a sigma far below both, so that every cell of
    // row 0 gives the same answer.
    localparam real STEP_MV   = 20.0;
    localparam real SIGMA_MV  = 1.0;
    localparam real STRESS_MV = 60.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        recal = 1'b0;
    logic        ret = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    logic [15:0] q;
    logic        core_ce, core_we, core_cal, core_ret;
    logic [3:0]  core_a;
    logic [15:0] core_d;
    logic [2:0]  acode;
    logic        ready, cal_fail;

    sram_cal_ctrl dut (.*);

    sram10t_model core (
        .clk   (clk),
        .ce    (core_ce),
        .we    (core_we),
        .cal   (core_cal),
        .ret   (core_ret),
        .a     (core_a),
        .d     (core_d),
        .acode (acode),
        .q     (q)
    );

    always #(PERIOD / 2) clk = ~clk;

    // The model loads this file itself, and one case loads it again.
    string parameter_file;

    initial
        if (!$value$plusargs("model_params=%s", parameter_file))
            $fatal(1, "ctrl_tb: no +model_params file given");

    // ERRORS
    int    errors = 0;
    int    case_errors = 0;
    string case_name = "power-up";
    string results [$];

    task automatic fail(input string message);
        errors++;
        case_errors++;
        $display("error in %s at %0.1f ns: %s", case_name, $realtime, message);
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_errors = 0;
    endtask

    task automatic end_case;
        if (case_errors == 0)
            results.push_back($sformatf("case %s: pass", case_name));
        else
            results.push_back($sformatf("case %s: FAIL, %0d errors", case_name, case_errors));
    endtask

    // EXPECTED ARRAY
    // shadow follows the model's own write rule for every access that reaches the core, and
    // written holds what the external port last wrote into each row.
    logic [15:0] shadow [16];
    logic [15:0] written [16];

    function automatic logic [15:0] landed(input logic [15:0] old, input logic [15:0] data,
                                           input int row, input int code, input bit stressed);
        logic [15:0] word;
        word = old;
        for (int column = 0; column < 16; column++)
            if (core.margin_mv(code, stressed) + core.offset[row][column] * core.wm_sigma_mv[code] > 0.0)
                word[column] = data[column];
        return word;
    endfunction

    // EXPECTED SEQUENCE
    // Planned when a calibration starts, from row 0 as it then stands and the model's margins.
    typedef struct packed {
        logic        write;
        logic        stressed;
        logic [15:0] data;
        logic [2:0]  code;
    } access_t;

    logic [$bits(access_t)-1:0] expected [$];   // Icarus keeps no queue of structs
    int         expect_first = NONE;
    logic [2:0] expect_code;
    logic       expect_fail;
    int         planned_accesses;

    function automatic access_t access(input bit write, input bit stressed, input logic [15:0] data,
                                       input int code);
        access_t entry;
        entry.write = write;
        entry.stressed = stressed;
        entry.data = data;
        entry.code = 3'(code);
        return entry;
    endfunction

    task automatic plan(input bit recalibration);
        logic [15:0] row, word;
        bit          passed;
        expected.delete();
        row = shadow[0];
        if (recalibration)
            expected.push_back(access(1'b0, 1'b0, 16'h0, 0));
        expect_first = NONE;
        for (int code = 0; code < 8; code++) begin
            if (expect_first == NONE) begin
                passed = 1'b1;
                for (int step = 0; step < 3; step++) begin
                    if (passed) begin
                        word = (step == 1) ? PATTERN_B : PATTERN_A;
                        expected.push_back(access(1'b1, 1'b1, word, code));
                        row = landed(row, word, 0, code, 1'b1);
                        expected.push_back(access(1'b0, 1'b1, 16'h0, code));
                        passed = (row == word);
                    end
                end
                if (passed)
                    expect_first = code;
            end
        end
        expect_fail = (expect_first == NONE);
        expect_code = (expect_first >= 7) ? 3'd7 : 3'(expect_first + 1);
        if (recalibration)
            expected.push_back(access(1'b1, 1'b0, shadow[0], expect_code));
        planned_accesses = expected.size();
    endtask

    // CORE PORT MONITOR
    // At every rise the core takes either the external port (READY high, passed through
    // unchanged) or the next access of the planned sequence (READY low). With RET high it takes
    // nothing, and the sequence's command must come back unchanged at the next rise.
    bit          sequence_started = 1'b0;
    bit          read_due = 1'b0;
    int          read_row;
    logic [15:0] read_expect;
    bit          recal_last = 1'b0;     // RECAL at the rise before
    bit          recal_waiting = 1'b0;  // an edge met with READY and RET high
    bit          fall_due = 1'b0;       // a RECAL edge was taken with READY high
    bit          blocked_due = 1'b0;    // RET blocked the sequence's command at the rise before
    logic [24:0] blocked;
    int          recal_starts = 0;
    int          calibrations = 0;
    access_t     next;

    function automatic logic [24:0] command;
        return {core_we, core_cal, core_a, core_d, acode};
    endfunction

    always @(posedge clk) begin
        if (core_ret !== ret)
            fail($sformatf("CORE_RET %b with RET %b", core_ret, ret));

        if (rst_n !== 1'b1) begin
            recal_last = 1'b0;
            recal_waiting = 1'b0;
            blocked_due = 1'b0;
        end else begin
            // An edge met in retention is taken at the first rise with RET low.
            if (ready === 1'b1) begin
                if (recal === 1'b1 && !recal_last)
                    recal_waiting = 1'b1;
                if (recal_waiting && ret !== 1'b1) begin
                    fall_due = 1'b1;
                    recal_waiting = 1'b0;
                end
            end
            recal_last = (recal === 1'b1);

            if (blocked_due && ready === 1'b0 && command() !== blocked)
                fail($sformatf("command %h blocked by RET changed to %h before it was served", blocked, command()));
            blocked_due = 1'b0;

            if (ret === 1'b1) begin
                if (core_ce !== 1'b0)
                    fail($sformatf("CE %b reached the core with RET high", core_ce));
                if (ready === 1'b0) begin
                    blocked_due = 1'b1;
                    blocked = command();
                end else if (ready !== 1'b1) begin
                    fail("READY unknown");
                end else if ({core_we, core_a, core_d} !== {we, a, d} || core_cal !== 1'b0) begin
                    fail($sformatf("core port %b %0d %h cal %b in retention, external %b %0d %h",
                                   core_we, core_a, core_d, core_cal, we, a, d));
                end
            end else if (ready === 1'b1) begin
                if ({core_ce, core_we, core_a, core_d} !== {ce, we, a, d} || core_cal !== 1'b0)
                    fail($sformatf("core port %b %b %0d %h cal %b with READY, external %b %b %0d %h",
                                   core_ce, core_we, core_a, core_d, core_cal, ce, we, a, d));
                if (core_ce === 1'b1 && core_we === 1'b1) begin
                    shadow[core_a] = landed(shadow[core_a], core_d, core_a, acode, 1'b0);
                    written[core_a] = core_d;
                end else if (core_ce === 1'b1 && core_we === 1'b0) begin
                    read_due = 1'b1;
                    read_row = core_a;
                    read_expect = shadow[core_a];
                end
            end else if (ready === 1'b0) begin
                if (core_ce === 1'b1) begin
                    sequence_started = 1'b1;
                    if (expected.size() == 0) begin
                        fail($sformatf("access beyond the sequence (we %b, d %h, code %0d)", core_we, core_d, acode));
                    end else begin
                        next = access_t'(expected.pop_front());
                        if (core_we !== next.write || core_a !== 4'd0)
                            fail($sformatf("core took we %b at row %0d, the sequence wants we %b at row 0",
                                           core_we, core_a, next.write));
                        else if (next.write && (core_d !== next.data || core_cal !== next.stressed
                                                || acode !== next.code))
                            fail($sformatf("write of %h, cal %b, code %0d; the sequence wants %h, cal %b, code %0d",
                                           core_d, core_cal, acode, next.data, next.stressed, next.code));
                        else if (!next.write && next.stressed && acode !== next.code)
                            fail($sformatf("read-back at code %0d; the sequence wants code %0d", acode, next.code));
                    end
                    if (core_we === 1'b1)
                        shadow[0] = landed(shadow[0], core_d, 0, acode, core_cal);
                end else if (core_ce === 1'b0) begin
                    if (sequence_started)
                        fail(expected.size() == 0 ? "READY late" : "idle cycle inside the sequence");
                end else begin
                    fail("CE to the core unknown");
                end
            end else begin
                fail("READY unknown");
            end
        end
    end

    // HOLD IN RETENTION
    // Every register of the sequence keeps its value at a fall that follows a rise with RET high.
    bit          hold_due = 1'b0;
    logic [27:0] held;
    int          held_falls = 0;

    function automatic logic [27:0] sequence_registers;
        return {3'(dut.state), dut.step, dut.acode, dut.recalibrating, dut.saved, dut.ready, dut.cal_fail};
    endfunction

    always @(posedge clk) begin
        hold_due = (rst_n === 1'b1 && ret === 1'b1);
        held = sequence_registers();
    end

    always @(negedge rst_n)
        hold_due = 1'b0;

    always @(negedge clk)
        if (hold_due) begin
            #1;
            held_falls++;
            if (rst_n === 1'b1 && sequence_registers() !== held)
                fail($sformatf("sequence moved from %h to %h at a fall held by RET", held, sequence_registers()));
        end

    // READ DATA AND THE RECAL EDGE
    realtime last_fall = -1.0;

    always @(negedge clk) begin
        last_fall = $realtime;
        if (read_due) begin
            read_due = 1'b0;
            if (q !== read_expect)
                fail($sformatf("read of row %0d gave %h, expected %h", read_row, q, read_expect));
        end
        #1;
        if (fall_due) begin
            fall_due = 1'b0;
            if (ready !== 1'b0)
                fail("RECAL edge taken with READY high, but READY did not fall");
        end
    end

    // READY
    realtime reset_released_at = 0.0;
    realtime ready_fell_at = 0.0;
    realtime ready_rose_at = 0.0;

    always @(negedge ready)
        if (rst_n === 1'b1) begin
            ready_fell_at = $realtime;
            recal_starts++;
            if (!fall_due)
                fail("READY fell with no RECAL edge");
            plan(1'b1);
            sequence_started = 1'b1;
        end

    always @(posedge ready) begin
        ready_rose_at = $realtime;
        calibrations++;
        if (expected.size() != 0)
            fail($sformatf("READY rose with %0d accesses of the sequence left", expected.size()));
        if (acode !== expect_code)
            fail($sformatf("code %0d kept, expected %0d", acode, expect_code));
        if (cal_fail !== expect_fail)
            fail($sformatf("CAL_FAIL %b, expected %b", cal_fail, expect_fail));
        sequence_started = 1'b0;
    end

    always @(posedge rst_n) begin
        reset_released_at = $realtime;
        plan(1'b0);
        sequence_started = 1'b0;
    end

    // OUTPUT EDGES
    // Reset is asynchronous, so changes before the first reset and while RST_N is low are left out.
    bit reset_seen = 1'b0;

    always @(negedge rst_n)
        reset_seen = 1'b1;

    always @(core_ce or core_we or core_cal or core_ret or core_a or core_d or acode or ready or cal_fail)
        if (reset_seen && rst_n === 1'b1 && !(clk === 1'b0 && $realtime == last_fall))
            fail("controller output changed away from a CLK fall");

    // PORT NOISE
    // With noise on, the external port carries random requests at odd times while READY is
    // low. It is idle again 5 ns before each fall, so READY never rises onto a stray request.
    bit noise = 1'b0;
    int noise_seed = 5;

    task automatic scramble;
        ce <= 1'b1;
        we <= 1'($random(noise_seed));
        a  <= 4'($random(noise_seed));
        d  <= 16'($random(noise_seed));
    endtask

    always @(posedge clk) begin
        #1 if (noise && ready === 1'b0) scramble();
        #8 if (noise && ready === 1'b0) scramble();
        #6 if (noise && ready === 1'b0) begin
            ce <= 1'b0;
            we <= 1'b0;
        end
    end

    // EXTERNAL PORT
    // Static tasks, because Icarus loses the value of an automatic variable in a nonblocking
    // assignment.
    task port_write(input int row, input logic [15:0] data);
        @(negedge clk);
        ce <= 1'b1;
        we <= 1'b1;
        a  <= row[3:0];
        d  <= data;
    endtask

    task port_read(input int row);
        @(negedge clk);
        ce <= 1'b1;
        we <= 1'b0;
        a  <= row[3:0];
    endtask

    task port_idle;
        @(negedge clk);
        ce <= 1'b0;
        we <= 1'b0;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic raise_recal;
        @(negedge clk);
        recal <= 1'b1;
    endtask

    task automatic drop_recal;
        @(negedge clk);
        recal <= 1'b0;
    endtask

    task automatic wait_ready(input string label);
        int count;
        count = 0;
        while (ready !== 1'b1 && count < CYCLE_LIMIT) begin
            @(negedge clk);
            #2 count++;
        end
        if (ready !== 1'b1)
            fail($sformatf("READY never rose in %0d cycles (%s)", CYCLE_LIMIT, label));
        else
            $display("%s: %s, READY at %0.1f ns, code %0d, CAL_FAIL %b", case_name, label, $realtime,
                     acode, cal_fail);
    endtask

    task automatic wait_not_ready;
        int count;
        count = 0;
        while (ready !== 1'b0 && count < 4) begin
            @(negedge clk);
            #2 count++;
        end
        if (ready !== 1'b0)
            fail("READY did not fall after a RECAL edge");
    endtask

    task automatic fill_rows(input int seed);
        int state;
        state = seed;
        for (int row = 0; row < 16; row++)
            port_write(row, 16'($random(state)));
        port_idle();
    endtask

    // Every row read back through the port and compared with what the port wrote.
    task automatic check_rows(input string label);
        for (int row = 0; row < 16; row++)
            port_read(row);
        port_idle();
        cycles(1);
        for (int row = 0; row < 16; row++) begin
            if (shadow[row] !== written[row])
                fail($sformatf("%s: row %0d holds %h, the port wrote %h", label, row, shadow[row], written[row]));
            if (core.memory[row] !== shadow[row])
                fail($sformatf("%s: the model's row %0d holds %h, expected %h", label, row,
                               core.memory[row], shadow[row]));
        end
    endtask

    task automatic expect_count(input string what, input int seen, input int wanted);
        if (seen != wanted)
            fail($sformatf("%0d %s, expected %0d", seen, what, wanted));
    endtask

    // RETENTION
    // RET is launched at a fall like the port. enter_retention is called at that fall and returns
    // at the first rise with RET high, and ret_fall returns at the fall that launches RET low, so
    // that an access can be launched with it.
    logic [4:0] kept;           // READY, CAL_FAIL and ACODE at entry
    logic       entry_we;       // the first command RET blocked
    int         entry_state;
    int         retentions = 0;

    task automatic enter_retention;
        ret <= 1'b1;
        @(posedge clk);
        kept = {ready, cal_fail, acode};
        entry_we = core_we;
        entry_state = int'(dut.state);
        retentions++;
    endtask

    task automatic ret_rise;
        @(negedge clk);
        enter_retention();
    endtask

    task automatic ret_fall;
        @(negedge clk);
        ret <= 1'b0;
        if ({ready, cal_fail, acode} !== kept)
            fail($sformatf("READY, CAL_FAIL and ACODE went from %b to %b in retention", kept,
                           {ready, cal_fail, acode}));
    endtask

    // RET high for this many rises
    task automatic retention(input int rises);
        ret_rise();
        repeat (rises - 1) @(posedge clk);
        ret_fall();
    endtask

    // Returns 1 ns after the fall that puts the sequence in this state, step and code (ANY: any),
    // so that RET launched at the next fall blocks the command that follows.
    task automatic wait_sequence(input int state, input int step, input int code);
        int count;
        count = 0;
        do begin
            @(negedge clk);
            #1 count++;
        end while (!(int'(dut.state) == state && (step == ANY || dut.step == step)
                     && (code == ANY || dut.acode == code)) && count < CYCLE_LIMIT);
        if (count >= CYCLE_LIMIT)
            fail($sformatf("the sequence never reached state %0d, step %0d, code %0d", state, step, code));
    endtask

    // REFERENCE RUNS
    // A run without RET under the same margins gives the code and CAL_FAIL an interrupted run must
    // keep, and its length less its planned accesses, which RET must lengthen by its rises alone.
    // The count of accesses depends on row 0 at the start, the overhead does not.
    logic [3:0] reference_result;
    int         reference_overhead;

    function automatic int cycles_between(input realtime from, input realtime to);
        return $rtoi((to - from) / PERIOD + 0.5);
    endfunction

    function automatic int startup_cycles;
        return cycles_between(reset_released_at, ready_rose_at);
    endfunction

    function automatic int recal_cycles;
        return cycles_between(ready_fell_at, ready_rose_at);
    endfunction

    task automatic keep_reference(input int length, input int accesses);
        reference_result = {cal_fail, acode};
        reference_overhead = length - accesses;
        $display("%s: reference without RET, code %0d, CAL_FAIL %b, %0d cycles for %0d accesses", case_name,
                 acode, cal_fail, length, accesses);
    endtask

    task automatic expect_reference(input int length, input int accesses, input int rises);
        if ({cal_fail, acode} !== reference_result)
            fail($sformatf("code %0d, CAL_FAIL %b after RET; without RET code %0d, CAL_FAIL %b", acode, cal_fail,
                           reference_result[2:0], reference_result[3]));
        if (length - accesses != reference_overhead + rises)
            fail($sformatf("%0d cycles for %0d accesses with RET high for %0d rises; without RET %0d more than the accesses",
                           length, accesses, rises, reference_overhead));
    endtask

    // CONDITIONS
    // Margins set so that code first_code is the first to pass the stressed write at vdd_v and
    // temp_c (NONE: not even code 7). Each code's own drift from the model's reference
    // conditions is taken off its nominal margin, and elsewhere the model's drift applies.
    task automatic choose_first(input int first_code, input real vdd_v, input real temp_c);
        core.set_write_margin(STRESS_MV + STEP_MV / 2.0 - STEP_MV * first_code, STEP_MV, SIGMA_MV, STRESS_MV);
        for (int code = 0; code < 8; code++)
            core.wm_mv[code] -= core.wm_per_v_mv[code] * (vdd_v - core.ref_vdd_v)
                                + core.wm_per_c_mv[code] * (temp_c - core.ref_temp_c);
        core.set_conditions(vdd_v, temp_c);
    endtask

    task automatic expect_first_code(input int wanted);
        if (expect_first != wanted)
            fail($sformatf("bench set-up: code %0d passes first, meant %0d", expect_first, wanted));
    endtask

    task automatic reset_with_first(input int first_code);
        @(negedge clk);
        #5 rst_n = 1'b0;
        choose_first(first_code, core.ref_vdd_v, core.ref_temp_c);
        cycles(2);
        #7 rst_n = 1'b1;
        #1 expect_first_code(first_code);
    endtask

    // A recalibration run from its edge to READY, the external port idle.
    task automatic recalibrate(input string label);
        raise_recal();
        drop_recal();
        wait_not_ready();
        wait_ready(label);
    endtask

    // CASES
    initial begin
        int starts, done, accesses;
        #1;
        for (int row = 0; row < 16; row++) begin
            shadow[row] = core.memory[row];
            written[row] = 'x;
        end

        // Start-up from the model's power-up state, with the port noisy throughout
        begin_case("startup_first_code_3");
        noise = 1'b1;
        #2 rst_n = 1'b0;
        choose_first(3, core.ref_vdd_v, core.ref_temp_c);
        cycles(3);
        #3 rst_n = 1'b1;
        #1 expect_first_code(3);
        wait_ready("code 3 first");
        noise = 1'b0;
        end_case();

        begin_case("port_served_after_ready");
        fill_rows(21);
        check_rows("after start-up");
        end_case();

        begin_case("startup_first_code_0");
        reset_with_first(0);
        noise = 1'b1;
        wait_ready("code 0 first");
        noise = 1'b0;
        end_case();

        begin_case("startup_first_code_6");
        port_write(0, 16'h1234);
        port_idle();
        reset_with_first(6);
        wait_ready("code 6 first");
        end_case();

        begin_case("startup_saturation_at_7");
        reset_with_first(7);
        wait_ready("code 7 first");
        end_case();

        begin_case("startup_cal_fail");
        port_write(0, 16'h0F0F);
        port_idle();
        reset_with_first(NONE);
        noise = 1'b1;
        wait_ready("no code passes");
        noise = 1'b0;
        end_case();

        // The model's own margins and sigma from its parameter file, with row 0's sixteen
        // offsets deciding the first code
        begin_case("startup_model_margins");
        @(negedge clk);
        #5 rst_n = 1'b0;
        core.load_params(parameter_file);
        core.set_conditions(core.ref_vdd_v, core.ref_temp_c);
        cycles(2);
        #7 rst_n = 1'b1;
        #1 $display("%s: the model's margins pass first at code %0d", case_name, expect_first);
        wait_ready("model margins");
        end_case();

        // Recalibration after the margin moved from code 2 to code 4
        begin_case("recal_basic");
        reset_with_first(2);
        wait_ready("start-up, code 2 first");
        fill_rows(33);
        choose_first(4, core.ref_vdd_v, core.ref_temp_c);
        starts = recal_starts;
        noise = 1'b1;
        recalibrate("recalibration, code 4 first");
        noise = 1'b0;
        expect_first_code(4);
        expect_count("recalibrations", recal_starts - starts, 1);
        check_rows("after recalibration");
        end_case();

        // Supply and temperature drift: calibrated at 1.0 V and 85 C, recalibrated at 0.8 V and -20 C
        begin_case("recal_drift");
        choose_first(3, 0.8, -20.0);
        core.set_conditions(1.0, 85.0);
        @(negedge clk);
        #5 rst_n = 1'b0;
        cycles(2);
        #7 rst_n = 1'b1;
        #1 $display("%s: at 1.0 V and 85 C code %0d passes first", case_name, expect_first);
        wait_ready("start-up at 1.0 V, 85 C");
        fill_rows(45);
        core.set_conditions(0.8, -20.0);
        recalibrate("recalibration at 0.8 V, -20 C");
        expect_first_code(3);
        check_rows("after the drift");
        end_case();

        // A write to row 0 in flight when RECAL is taken: row 0 keeps the new word
        begin_case("recal_during_write");
        choose_first(1, core.ref_vdd_v, core.ref_temp_c);
        starts = recal_starts;
        port_write(0, 16'hC3A5);
        recal <= 1'b1;
        port_write(9, 16'h7E81);   // launched as READY falls, so ignored
        port_idle();
        drop_recal();
        wait_ready("recalibration with a write in flight");
        expect_count("recalibrations", recal_starts - starts, 1);
        if (written[9] === 16'h7E81)
            fail("the write launched as READY fell was served");
        check_rows("after the write in flight");
        end_case();

        // A read in flight when RECAL is taken: its data still reaches Q
        begin_case("recal_during_read");
        choose_first(2, core.ref_vdd_v, core.ref_temp_c);
        port_read(5);
        recal <= 1'b1;
        port_idle();
        drop_recal();
        wait_ready("recalibration with a read in flight");
        check_rows("after the read in flight");
        end_case();

        // RECAL held high from its edge to well after READY: one recalibration, and a new edge
        // afterwards starts the next
        begin_case("recal_held_high");
        starts = recal_starts;
        done = calibrations;
        raise_recal();
        wait_not_ready();
        wait_ready("recalibration under a held RECAL");
        cycles(20);
        expect_count("recalibrations under a held RECAL", recal_starts - starts, 1);
        drop_recal();
        raise_recal();
        wait_not_ready();
        wait_ready("recalibration on the next edge");
        drop_recal();
        cycles(5);
        expect_count("recalibrations", recal_starts - starts, 2);
        expect_count("READY rises", calibrations - done, 2);
        check_rows("after the held RECAL");
        end_case();

        // RECAL high through reset and held: the start-up calibration alone
        begin_case("recal_high_through_reset");
        starts = recal_starts;
        @(negedge clk);
        #5 rst_n = 1'b0;
        recal <= 1'b1;
        choose_first(1, core.ref_vdd_v, core.ref_temp_c);
        cycles(2);
        #7 rst_n = 1'b1;
        wait_ready("start-up with RECAL high");
        cycles(20);
        expect_count("recalibrations", recal_starts - starts, 0);
        drop_recal();
        cycles(2);
        expect_count("recalibrations after RECAL fell", recal_starts - starts, 0);
        fill_rows(57);
        check_rows("after start-up with RECAL high");
        end_case();

        // Reset inside a recalibration: the start-up calibration runs and nothing is written back,
        // so row 0 keeps the calibration's last word
        begin_case("reset_inside_recal");
        choose_first(5, core.ref_vdd_v, core.ref_temp_c);
        starts = recal_starts;
        raise_recal();
        drop_recal();
        wait_not_ready();
        cycles(9);
        #5 rst_n = 1'b0;
        cycles(2);
        #7 rst_n = 1'b1;
        wait_ready("start-up after a reset in a recalibration");
        expect_count("recalibrations", recal_starts - starts, 1);
        written[0] = PATTERN_A;
        check_rows("after the reset");
        end_case();

        // RECAL edges while READY is low, in a start-up calibration and in a recalibration,
        // are dropped, not kept for later
        begin_case("recal_while_not_ready");
        starts = recal_starts;
        @(negedge clk);
        #5 rst_n = 1'b0;
        choose_first(4, core.ref_vdd_v, core.ref_temp_c);
        cycles(2);
        #7 rst_n = 1'b1;
        cycles(4);
        raise_recal();
        drop_recal();
        cycles(3);
        raise_recal();
        drop_recal();
        wait_ready("start-up with RECAL pulses");
        cycles(10);
        expect_count("recalibrations after pulses in start-up", recal_starts - starts, 0);
        fill_rows(69);
        raise_recal();
        drop_recal();
        cycles(5);
        raise_recal();
        cycles(3);
        drop_recal();
        wait_ready("recalibration with RECAL pulses");
        cycles(10);
        expect_count("recalibrations", recal_starts - starts, 1);
        check_rows("after pulses in a recalibration");
        end_case();

        // A recalibration in which no code passes raises CAL_FAIL, keeps code 7 and still
        // writes row 0 back; the next one that passes clears CAL_FAIL
        begin_case("recal_cal_fail");
        choose_first(NONE, core.ref_vdd_v, core.ref_temp_c);
        recalibrate("recalibration, no code passes");
        expect_first_code(NONE);
        check_rows("after the failed recalibration");
        choose_first(2, core.ref_vdd_v, core.ref_temp_c);
        recalibrate("recalibration, code 2 first");
        check_rows("after the next recalibration");
        end_case();

        // RET AT THE CALIBRATION'S COMMANDS
        // A write at code 3 is blocked for three rises, with a RECAL edge inside that READY low drops
        begin_case("ret_calibration_write");
        reset_with_first(3);
        wait_ready("reference");
        keep_reference(startup_cycles(), planned_accesses);
        starts = recal_starts;
        reset_with_first(3);
        accesses = planned_accesses;
        wait_sequence(RUN, 1, 3);
        ret_rise();
        if (entry_we !== 1'b1)
            fail("bench set-up: RET did not block a write");
        raise_recal();
        drop_recal();
        ret_fall();
        wait_ready("RET on a write");
        expect_reference(startup_cycles(), accesses, 3);
        cycles(5);
        expect_count("recalibrations", recal_starts - starts, 0);
        end_case();

        begin_case("ret_calibration_read");
        reset_with_first(2);
        wait_ready("reference");
        keep_reference(startup_cycles(), planned_accesses);
        reset_with_first(2);
        accesses = planned_accesses;
        wait_sequence(RUN, 2, 2);
        retention(2);
        if (entry_we !== 1'b0)
            fail("bench set-up: RET did not block a read-back");
        wait_ready("RET on a read-back");
        expect_reference(startup_cycles(), accesses, 2);
        end_case();

        // One-rise pulses at two points of a calibration, the port noisy
        begin_case("ret_pulse_calibration");
        reset_with_first(5);
        wait_ready("reference");
        keep_reference(startup_cycles(), planned_accesses);
        reset_with_first(5);
        accesses = planned_accesses;
        noise = 1'b1;
        cycles(7);
        retention(1);
        cycles(10);
        retention(1);
        wait_ready("two RET pulses");
        noise = 1'b0;
        expect_reference(startup_cycles(), accesses, 2);
        end_case();

        // RET IN A RECALIBRATION
        begin_case("ret_recal_search");
        fill_rows(81);
        choose_first(4, core.ref_vdd_v, core.ref_temp_c);
        recalibrate("reference");
        keep_reference(recal_cycles(), planned_accesses);
        raise_recal();
        drop_recal();
        wait_not_ready();
        accesses = planned_accesses;
        wait_sequence(RUN, 1, 2);
        retention(4);
        wait_ready("RET in the search");
        expect_reference(recal_cycles(), accesses, 4);
        check_rows("after RET in the search");
        end_case();

        // Row 0 differs from the last word on Q when the read of SAVE is blocked, so a word taken
        // from the blocked read would be written back wrong.
        begin_case("ret_save");
        choose_first(3, core.ref_vdd_v, core.ref_temp_c);
        recalibrate("reference");
        keep_reference(recal_cycles(), planned_accesses);
        port_write(0, 16'h9C63);
        port_write(5, 16'h3A17);
        port_read(5);
        port_idle();
        raise_recal();
        ret_rise();
        if (entry_state != SAVE)
            fail($sformatf("bench set-up: RET blocked state %0d, not SAVE", entry_state));
        if (q === shadow[0])
            fail("bench set-up: Q already holds row 0");
        accesses = planned_accesses;
        drop_recal();
        repeat (2) @(posedge clk);
        ret_fall();
        wait_ready("RET on the read of SAVE");
        expect_reference(recal_cycles(), accesses, 3);
        check_rows("after RET in SAVE");
        end_case();

        begin_case("ret_restore");
        choose_first(2, core.ref_vdd_v, core.ref_temp_c);
        recalibrate("reference");
        keep_reference(recal_cycles(), planned_accesses);
        port_write(0, 16'h4DB2);
        port_idle();
        raise_recal();
        drop_recal();
        wait_not_ready();
        accesses = planned_accesses;
        wait_sequence(RUN, 5, 2);
        retention(3);
        if (entry_state != RESTORE)
            fail($sformatf("bench set-up: RET blocked state %0d, not RESTORE", entry_state));
        wait_ready("RET on the write-back");
        expect_reference(recal_cycles(), accesses, 3);
        check_rows("after RET in RESTORE");
        end_case();

        // RET WITH READY HIGH
        // After a failed calibration, so that CAL_FAIL and code 7 are held high. A write and a read
        // launched with RET high are not taken, and Q keeps the word of the read before.
        begin_case("ret_port_blocked");
        reset_with_first(NONE);
        wait_ready("no code passes");
        fill_rows(93);
        port_read(3);
        port_write(7, ~written[7]);
        enter_retention();
        port_read(9);
        port_write(11, ~written[11]);
        @(posedge clk);
        ret_fall();
        ce <= 1'b0;
        we <= 1'b0;
        cycles(1);
        if (core.memory[7] !== written[7] || core.memory[11] !== written[11])
            fail("a write launched with RET high reached the array");
        if (q !== written[3])
            fail($sformatf("Q changed to %h in retention, the last read gave %h", q, written[3]));
        if (cal_fail !== 1'b1 || acode !== 3'd7)
            fail("CAL_FAIL or code 7 lost in retention");
        check_rows("after accesses in retention");
        end_case();

        // A read blocked by a one-rise pulse is launched again with RET's fall and served
        begin_case("ret_pulse_done");
        reset_with_first(1);
        wait_ready("start-up, code 1 first");
        fill_rows(105);
        port_read(2);
        port_write(4, 16'h1E2D);
        port_read(4);
        enter_retention();
        ret_fall();
        if (q !== written[2])
            fail($sformatf("Q changed to %h under the pulse, the read before gave %h", q, written[2]));
        port_idle();
        if (q !== 16'h1E2D)
            fail($sformatf("the read after the pulse gave %h, expected 1e2d", q));
        check_rows("after the pulse");
        end_case();

        // An access launched with RET's fall is served at the next rise
        begin_case("access_at_ret_fall");
        port_read(6);
        port_idle();
        retention(3);
        ce <= 1'b1;
        we <= 1'b0;
        a  <= 4'd12;
        port_idle();
        if (q !== written[12])
            fail($sformatf("the read launched with RET's fall gave %h, expected %h", q, written[12]));
        retention(2);
        ce <= 1'b1;
        we <= 1'b1;
        a  <= 4'd14;
        d  <= 16'h6B59;
        port_idle();
        if (core.memory[14] !== 16'h6B59)
            fail("the write launched with RET's fall did not land");
        check_rows("after accesses at RET's fall");
        end_case();

        // RECAL IN RETENTION
        // An edge that rises and falls inside a retention is taken at the first fall after RET falls.
        begin_case("recal_inside_retention");
        starts = recal_starts;
        choose_first(3, core.ref_vdd_v, core.ref_temp_c);
        ret_rise();
        raise_recal();
        drop_recal();
        cycles(2);
        ret_fall();
        wait_not_ready();
        wait_ready("recalibration after the retention");
        expect_count("recalibrations", recal_starts - starts, 1);
        check_rows("after a RECAL pulse in retention");
        end_case();

        // RECAL high at entry, low and high again inside: one recalibration on the new edge
        begin_case("recal_high_at_entry");
        starts = recal_starts;
        choose_first(2, core.ref_vdd_v, core.ref_temp_c);
        raise_recal();
        wait_not_ready();
        wait_ready("recalibration on the first edge");
        cycles(3);
        ret_rise();
        drop_recal();
        cycles(1);
        raise_recal();
        cycles(2);
        ret_fall();
        wait_not_ready();
        wait_ready("recalibration on the edge inside the retention");
        drop_recal();
        cycles(5);
        expect_count("recalibrations", recal_starts - starts, 2);
        check_rows("after RECAL toggled in retention");
        end_case();

        // A reset in retention drops a RECAL request met there, and RET high at the release holds
        // the start-up calibration for as many rises
        begin_case("reset_in_retention");
        reset_with_first(3);
        wait_ready("reference");
        keep_reference(startup_cycles(), planned_accesses);
        starts = recal_starts;
        ret_rise();
        raise_recal();
        drop_recal();
        @(negedge clk);
        #5 rst_n = 1'b0;
        cycles(2);
        #7 rst_n = 1'b1;
        #1 accesses = planned_accesses;
        repeat (3) @(posedge clk);
        @(negedge clk);
        ret <= 1'b0;
        wait_ready("start-up after RET fell");
        expect_reference(startup_cycles(), accesses, 3);
        cycles(5);
        expect_count("recalibrations", recal_starts - starts, 0);
        fill_rows(117);
        check_rows("after a reset in retention");
        end_case();

        // SUMMARY
        $display("retentions %0d, falls held %0d", retentions, held_falls);
        foreach (results[index])
            $display("%s", results[index]);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
