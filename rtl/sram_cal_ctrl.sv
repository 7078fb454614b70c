// Start-up write-assist calibration and port mux for the sram10t core.
module sram_cal_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic [15:0] q,
    output logic        core_ce,
    output logic        core_we,
    output logic        core_cal,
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

    typedef enum logic [1:0] {START, RUN, DONE} state_t;

    state_t      state;
    logic [2:0]  step;         // even: write, odd: read back
    logic        cal_ce;
    logic        cal_we;
    logic [15:0] cal_d;

    // STEP PATTERN
    // Steps 0 to 5 are write A, read, write B, read, write A, read.
    function automatic logic [15:0] pattern(input logic [2:0] index);
        return (index[2:1] == 2'd1) ? PATTERN_B : PATTERN_A;
    endfunction

    // CALIBRATION SEQUENCE
    // Everything runs on the falling edge, so the core sees half a period of setup and hold
    // at its rising edge. A read issued at one fall is checked at the next, when q has settled.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= START;
            step     <= '0;
            acode    <= '0;
            cal_ce   <= 1'b0;
            cal_we   <= 1'b0;
            cal_d    <= '0;
            core_cal <= 1'b0;
            ready    <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            case (state)
                START: begin
                    state    <= RUN;
                    step     <= '0;
                    acode    <= '0;
                    cal_ce   <= 1'b1;
                    cal_we   <= 1'b1;
                    cal_d    <= PATTERN_A;
                    core_cal <= 1'b1;
                end

                RUN: begin
                    if (!step[0]) begin
                        step   <= step + 3'd1;
                        cal_we <= 1'b0;
                    end else if (q != pattern(step)) begin
                        // A mismatch (or an unknown q) ends this code at once.
                        if (acode == CODE_MAX) begin
                            state    <= DONE;
                            cal_ce   <= 1'b0;
                            core_cal <= 1'b0;
                            ready    <= 1'b1;
                            cal_fail <= 1'b1;
                        end else begin
                            acode  <= acode + 3'd1;
                            step   <= '0;
                            cal_we <= 1'b1;
                            cal_d  <= PATTERN_A;
                        end
                    end else if (step == STEP_LAST) begin
                        state    <= DONE;
                        cal_ce   <= 1'b0;
                        core_cal <= 1'b0;
                        ready    <= 1'b1;
                        if (acode != CODE_MAX)
                            acode <= acode + 3'd1;
                    end else begin
                        step   <= step + 3'd1;
                        cal_we <= 1'b1;
                        cal_d  <= pattern(step + 3'd1);
                    end
                end

                default: begin
                    state  <= DONE;
                    cal_ce <= 1'b0;
                end
            endcase
        end
    end

    // PORT MUX
    // After ready the core follows the external port, which the bench moves at the falling edge.
    assign core_ce = ready ? ce : cal_ce;
    assign core_we = ready ? we : cal_we;
    assign core_a  = ready ? a  : 4'd0;
    assign core_d  = ready ? d  : cal_d;

endmodule
