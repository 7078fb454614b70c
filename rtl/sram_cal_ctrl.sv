// Write-assist calibration at start-up and on request, and port mux for the sram10t core.
module sram_cal_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        recal,
    input  logic        ret,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic [15:0] q,
    output logic        core_ce,
    output logic        core_we,
    output logic        core_cal,
    output logic        core_ret,
    output logic [3:0]  core_a,
    output logic [15:0] core_d,
    output logic [2:0]  acode,
    output logic        ready,
    output logic        cal_fail
);

    localparam logic [15:0] PATTERN_A = 16'hAAAA;
    localparam logic [15:0] PATTERN_B = 16'h5555;
    localparam logic [2:0]  CODE_MAX  = 3'd7;
    localparam logic [2:0]  STEP_LAST = 3'd5;

    typedef enum logic [2:0] {START, RUN, SAVE, RESTORE, DONE} state_t;

    state_t      state;
    logic [2:0]  step;         // even: write, odd: read back
    logic        recalibrating;
    logic [15:0] saved;        // row 0 while a recalibration runs
    logic        recal_sampled;
    logic        recal_seen;
    logic        recal_request;
    logic        recal_pending;  // a request met while RET held DONE
    logic        ret_sampled;

    // STEP PATTERN
    // Steps 0 to 5 are write A, read, write B, read, write A, read.
    function automatic logic [15:0] pattern(input logic [2:0] index);
        return (index[2:1] == 2'd1) ? PATTERN_B : PATTERN_A;
    endfunction

    // RECAL EDGE
    // RECAL is taken at CLK rise like the core's inputs and compared at the fall with the copy
    // of the rise before. The copy follows RECAL in every state and in retention, so a level
    // held high through reset, a calibration or a recalibration never counts as a new request.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            recal_sampled <= 1'b0;
        else
            recal_sampled <= recal;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            recal_seen <= 1'b0;
        else
            recal_seen <= recal_sampled;

    assign recal_request = recal_sampled && !recal_seen;

    // RETENTION
    // RET is taken at CLK rise like RECAL. The core's CE is gated with RET at that same rise, so
    // the fall after a rise with RET high holds the sequence and the blocked command is issued
    // again, unchanged, at the first rise with RET low.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            ret_sampled <= 1'b0;
        else
            ret_sampled <= ret;

    // END OF SEARCH
    // A recalibration writes row 0 back before READY rises.
    task automatic finish;
        if (recalibrating) begin
            state <= RESTORE;
        end else begin
            state <= DONE;
            ready <= 1'b1;
        end
    endtask

    // CALIBRATION SEQUENCE
    // Everything runs on the falling edge, so the core sees half a period of setup and hold
    // at its rising edge. A read issued at one fall is checked at the next, when q has settled.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= START;
            step          <= '0;
            acode         <= '0;
            recalibrating <= 1'b0;
            saved         <= '0;
            ready         <= 1'b0;
            cal_fail      <= 1'b0;
            recal_pending <= 1'b0;
        end else if (ret_sampled) begin
            // RECAL keeps being sampled in retention, and a request met in DONE waits for RET to fall.
            if (state == DONE && recal_request)
                recal_pending <= 1'b1;
        end else begin
            case (state)
                START: begin
                    state <= RUN;
                    step  <= '0;
                    acode <= '0;
                end

                RUN: begin
                    if (!step[0]) begin
                        step <= step + 3'd1;
                    end else if (q == pattern(step)) begin
                        if (step == STEP_LAST) begin
                            finish();
                            cal_fail <= 1'b0;
                            if (acode != CODE_MAX)
                                acode <= acode + 3'd1;
                        end else begin
                            step <= step + 3'd1;
                        end
                    end else if (acode == CODE_MAX) begin
                        // A mismatch or an unknown q ends the code. At code 7 it ends the search.
                        finish();
                        cal_fail <= 1'b1;
                    end else begin
                        acode <= acode + 3'd1;
                        step  <= '0;
                    end
                end

                SAVE: begin
                    saved <= q;
                    state <= RUN;
                    step  <= '0;
                    acode <= '0;
                end

                RESTORE: begin
                    state         <= DONE;
                    ready         <= 1'b1;
                    recalibrating <= 1'b0;
                end

                DONE: begin
                    if (recal_request || recal_pending) begin
                        state         <= SAVE;
                        ready         <= 1'b0;
                        recalibrating <= 1'b1;
                        recal_pending <= 1'b0;
                    end
                end

                default: state <= START;
            endcase
        end
    end

    // PORT MUX
    // Away from DONE the core takes the controller's commands, all decoded from registers
    // launched at the fall. Row 0 is read in SAVE, written in RESTORE with a normal write at
    // the new code, and used with stressed writes in RUN. RET blocks every access at the core.
    assign core_ce  = !ret && (ready ? ce : (state != START && state != DONE));
    assign core_we  = ready ? we : ((state == RUN && !step[0]) || state == RESTORE);
    assign core_cal = !ready && state == RUN;
    assign core_ret = ret;
    assign core_a   = ready ? a : 4'd0;
    assign core_d   = ready ? d : (state == RESTORE ? saved : pattern(step));

endmodule
