// Real-number behavioural model of the sram10t core: access time, assist-dependent writes, leakage and retention.
`timescale 1ns / 1ps

module sram10t_model (
    input  logic        clk,      // core registers its inputs at CLK rise
    input  logic        ce, we, cal,
    input  logic        ret,      // retention: no access while high at CLK rise
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic [2:0]  acode,
    output logic [15:0] q         // read data, changes access time after the read's CLK rise, held until the next read
);

    localparam int ROWS  = 16;
    localparam int CODES = 8;

    // CONDITIONS
    real vdd_v  = 0.8;
    real temp_c = 27.0;

    // PARAMETERS
    // Every figure holds at ref_vdd_v and ref_temp_c, where the model bench measured it. A
    // quantity X moves as X * exp(x_per_v * (vdd - ref_vdd) + x_per_c * (temp - ref_temp)).
    real ref_vdd_v, ref_temp_c;

    int  stacks;                            // replica stacks turned on (k)
    real rbl_cap_ff;                        // replica bitline
    real det_drop_mv, det_drop_per_v, det_drop_per_c;
    real read_current_ua, read_current_per_v, read_current_per_c;
    real wl_delay_ns;                       // word line up to the start of the discharge
    real det_delay_ns, sae_delay_ns, latch_delay_ns;
    real gate_delay_per_v, gate_delay_per_c;

    real wm_mv [CODES];                     // nominal write margin of a normal write
    real wm_sigma_mv [CODES];
    real wm_per_v_mv [CODES];               // mV of margin a volt of supply
    real wm_per_c_mv [CODES];               // mV of margin a degree
    real vddc_mv [CODES];                   // settled column supply, for the records
    real stress_mv;                         // margin taken by a calibration write

    real leakage_ref_ua, leakage_per_v, leakage_per_c;
    real ret_leak_ua, ret_leak_per_c;       // array in retention at 0.6 V, both bitline pairs floating
    real wake_ns, wake_per_v, wake_per_c;   // read bitline precharged from 0 V to 90% of the supply

    bit  loaded = 0;

    // STATE
    logic [15:0] memory [ROWS];
    real         offset [ROWS][16];         // each cell's write-margin offset in sigmas
    int          seed;

    // RANDOM DRAWS
    function automatic real uniform();
        int draw;
        draw = $random(seed);
        return ((draw & 32'h7fffffff) + 1.0) / 2147483649.0;
    endfunction

    function automatic real normal();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    // DIE
    // A die's power-up state and its cells' own write-margin offsets, drawn from one seed.
    task automatic new_die(input int die_seed);
        seed = die_seed;
        for (int row = 0; row < ROWS; row++) begin
            memory[row] = 16'($random(seed));
            for (int bit_index = 0; bit_index < 16; bit_index++)
                offset[row][bit_index] = normal();
        end
    endtask

    initial begin
        string path;
        int    die_seed;
        if (!$value$plusargs("seed=%d", die_seed))
            die_seed = 1;
        new_die(die_seed);
        q = '0;
        if ($value$plusargs("model_params=%s", path))
            load_params(path);
    end

    // DRIFT
    function automatic real drift(input real per_v, input real per_c);
        return $exp(per_v * (vdd_v - ref_vdd_v) + per_c * (temp_c - ref_temp_c));
    endfunction

    // ERFC
    // Numerical Recipes' erfcc, whose relative error stays below 1.2e-7 far into the tail,
    // where a write failure rate of 1e-9 has to be read.
    function automatic real erfc(input real x);
        real z, t, tail;
        z = (x < 0.0) ? -x : x;
        t = 1.0 / (1.0 + 0.5 * z);
        tail = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418
               + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587
               + t * (-0.82215223 + t * 0.17087277)))))))));
        return (x >= 0.0) ? tail : 2.0 - tail;
    endfunction

    // FIGURES
    function automatic real access_ns();
        real current_ua, drop_mv;
        current_ua = read_current_ua * drift(read_current_per_v, read_current_per_c);
        drop_mv = det_drop_mv * drift(det_drop_per_v, det_drop_per_c);
        return rbl_cap_ff * drop_mv / (stacks * current_ua) * 1e-3
               + (wl_delay_ns + det_delay_ns + sae_delay_ns + latch_delay_ns) * drift(gate_delay_per_v, gate_delay_per_c);
    endfunction

    function automatic real margin_mv(input int code, input bit stressed);
        return wm_mv[code] + wm_per_v_mv[code] * (vdd_v - ref_vdd_v) + wm_per_c_mv[code] * (temp_c - ref_temp_c)
               - (stressed ? stress_mv : 0.0);
    endfunction

    function automatic real write_fail_prob(input int code, input bit stressed);
        return 0.5 * erfc(margin_mv(code, stressed) / (wm_sigma_mv[code] * $sqrt(2.0)));
    endfunction

    function automatic real leakage_ua();
        return leakage_ref_ua * drift(leakage_per_v, leakage_per_c);
    endfunction

    // The retention supply is fixed at 0.6 V, so only the temperature moves this figure.
    function automatic real ret_leakage_ua();
        return ret_leak_ua * $exp(ret_leak_per_c * (temp_c - ref_temp_c));
    endfunction

    function automatic real wake_up_ns();
        return wake_ns * drift(wake_per_v, wake_per_c);
    endfunction

    // SETTINGS
    task automatic set_conditions(input real vdd, input real temp);
        vdd_v = vdd;
        temp_c = temp;
    endtask

    // A straight margin against code at the reference conditions, for benches that need a
    // chosen code to be the first that passes. The drift coefficients are kept.
    task automatic set_write_margin(input real code0_mv, input real step_mv, input real sigma_mv,
                                    input real calibration_stress_mv);
        for (int code = 0; code < CODES; code++) begin
            wm_mv[code] = code0_mv + step_mv * code;
            wm_sigma_mv[code] = sigma_mv;
        end
        stress_mv = calibration_stress_mv;
    endtask

    // PARAMETER FILE
    // One "name value" pair a line, with # comments. Every name must be known and every
    // parameter given, so that a stale or cut file stops the run.
    localparam int SCALARS = 25;
    localparam int PER_CODE = 5;
    localparam int NAMES = SCALARS + PER_CODE * CODES;

    string scalar_names [SCALARS] = '{"ref_vdd_v", "ref_temp_c", "stacks", "rbl_cap_ff", "det_drop_mv",
        "det_drop_per_v", "det_drop_per_c", "read_current_ua", "read_current_per_v", "read_current_per_c",
        "det_delay_ns", "sae_delay_ns", "latch_delay_ns", "gate_delay_per_v", "gate_delay_per_c",
        "stress_mv", "leakage_ref_ua", "leakage_per_v", "leakage_per_c", "wl_delay_ns",
        "ret_leak_ua", "ret_leak_per_c", "wake_ns", "wake_per_v", "wake_per_c"};
    string code_names [PER_CODE] = '{"wm_mv", "wm_sigma_mv", "wm_per_v_mv", "wm_per_c_mv", "vddc_mv"};

    // Icarus 13 crashes on a return from inside nested loops, so the search runs to the end.
    function automatic int param_index(input string name);
        int found;
        found = -1;
        for (int index = 0; index < SCALARS; index++)
            if (found < 0 && name == scalar_names[index])
                found = index;
        for (int kind = 0; kind < PER_CODE; kind++)
            for (int code = 0; code < CODES; code++)
                if (found < 0 && name == $sformatf("%s_%0d", code_names[kind], code))
                    found = SCALARS + kind * CODES + code;
        return found;
    endfunction

    function automatic string param_name(input int index);
        if (index < SCALARS)
            return scalar_names[index];
        return $sformatf("%s_%0d", code_names[(index - SCALARS) / CODES], (index - SCALARS) % CODES);
    endfunction

    task automatic load_params(input string path);
        real   values [NAMES];
        bit    given [NAMES];
        int    file, count, index;
        string line, name;
        real   value;

        for (index = 0; index < NAMES; index++)
            given[index] = 0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sram10t_model: cannot open the parameter file %s", path);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2)
                $fatal(1, "sram10t_model: %s: unreadable line '%s'", path, line);
            index = param_index(name);
            if (index < 0)
                $fatal(1, "sram10t_model: %s: unknown parameter %s", path, name);
            if (given[index])
                $fatal(1, "sram10t_model: %s: %s given twice", path, name);
            given[index] = 1;
            values[index] = value;
        end
        $fclose(file);

        for (index = 0; index < NAMES; index++)
            if (!given[index])
                $fatal(1, "sram10t_model: %s: %s missing", path, param_name(index));

        ref_vdd_v = values[0];
        ref_temp_c = values[1];
        stacks = int'(values[2]);
        rbl_cap_ff = values[3];
        det_drop_mv = values[4];
        det_drop_per_v = values[5];
        det_drop_per_c = values[6];
        read_current_ua = values[7];
        read_current_per_v = values[8];
        read_current_per_c = values[9];
        det_delay_ns = values[10];
        sae_delay_ns = values[11];
        latch_delay_ns = values[12];
        gate_delay_per_v = values[13];
        gate_delay_per_c = values[14];
        stress_mv = values[15];
        leakage_ref_ua = values[16];
        leakage_per_v = values[17];
        leakage_per_c = values[18];
        wl_delay_ns = values[19];
        ret_leak_ua = values[20];
        ret_leak_per_c = values[21];
        wake_ns = values[22];
        wake_per_v = values[23];
        wake_per_c = values[24];
        for (int code = 0; code < CODES; code++) begin
            wm_mv[code] = values[SCALARS + code];
            wm_sigma_mv[code] = values[SCALARS + CODES + code];
            wm_per_v_mv[code] = values[SCALARS + 2 * CODES + code];
            wm_per_c_mv[code] = values[SCALARS + 3 * CODES + code];
            vddc_mv[code] = values[SCALARS + 4 * CODES + code];
        end
        loaded = 1;
    endtask

    // RETENTION
    // RET is taken at CLK rise like CE. Both bitline pairs float while it is high, and their
    // precharge starts again once CLK and RET are both low, so a read at the first rise with RET
    // low sees correct bitlines only if the wake-up time fits between that start and the rise.
    bit      retained = 0;
    bit      waking;
    realtime clock_fall = 0, ret_fall = 0;

    always @(negedge clk) clock_fall = $realtime;
    always @(negedge ret) ret_fall = $realtime;

    function automatic bit bitlines_ready();
        realtime start;
        start = (clock_fall > ret_fall) ? clock_fall : ret_fall;
        return !waking || wake_up_ns() <= $realtime - start;
    endfunction

    // CORE CYCLE
    // A write lands bit by bit where the cell's own margin at the present code clears zero.
    // A read takes the word at CLK rise and shows it on Q after the access time.
    always @(posedge clk) begin
        if (ce === 1'b1 && ret === 1'bx)
            $fatal(1, "sram10t_model: RET unknown at a CLK rise with CE high");
        waking = retained && ret !== 1'b1;
        retained = ret === 1'b1;
        if (ce === 1'b1 && !retained) begin
            if (!loaded)
                $fatal(1, "sram10t_model: accessed before any parameters were loaded");
            if (we === 1'b1) begin
                for (int bit_index = 0; bit_index < 16; bit_index++)
                    if (margin_mv(acode, cal) + offset[a][bit_index] * wm_sigma_mv[acode] > 0.0)
                        memory[a][bit_index] <= d[bit_index];
            end else if (we === 1'b0) begin
                if (bitlines_ready())
                    q <= #(access_ns()) memory[a];
                else
                    q <= #(access_ns()) 'x;
            end else begin
                $fatal(1, "sram10t_model: WE unknown at a CLK rise with CE high");
            end
        end
    end

endmodule
