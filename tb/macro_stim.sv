`timescale 1ns / 1ps

module macro_stim (
    input  logic        clk,
    input  logic        ready,
    output logic        ext_ce     = 1'b0,
    output logic        ext_we     = 1'b0,
    output logic [3:0]  ext_a      = '0,
    output logic [15:0] ext_d      = '0,
    output logic        chk        = 1'b0,
    output logic [15:0] expect_q   = '0,
    output logic        done       = 1'b0,
    output logic        ret        = 1'b0,
    output logic        lower      = 1'b0     // asks the bench's supply for 0.6 V
);

    // PATTERN PLAN
    // Passes of 16 operations each: checkerboard write, read 0 to 15, inverse write,
    // read 15 down to 0.
    // REPEAT_BITS writes the row number into every nibble and reads rows 0, 0 and 1 to 7, so
    // consecutive words share bits, as a packet buffer's do: one read changes no bit and the
    // others four to twelve, none all sixteen.
    // ADDRESSING and RANDOM_WORDS play a list of seeded random words from macro_words.svh in
    // place of the passes.
`ifdef ADDRESSING
    `define WORD_TABLE addressing_op
    `include "macro_words.svh"
    localparam int FIRST = 0;
    localparam int LAST = ADDRESSING_OPS - 1;
`elsif RANDOM_WORDS
    `define WORD_TABLE random_op
    `include "macro_words.svh"
    localparam int FIRST = 0;
    localparam int LAST = RANDOM_OPS - 1;
`elsif REPEAT_BITS
    localparam int FIRST = 4;
    localparam int LAST = FIRST * 16 + 16 + 9 - 1;
`else
    localparam int FIRST = 0;
    localparam int LAST = 4 * 16 - 1;
    `define RETENTION
`endif

    // RETENTION
    // Between the inverse write and the inverse read the macro holds its data in retention, at
    // the datasheet's earliest times. RET is launched at a CLK fall with a read that must not be
    // taken, and reads go on with CE high throughout. The supply is lowered from the next fall and
    // raised again three cycles later, after 20 ns at 0.6 V; its 100 ns ramp ends 20 ns before the
    // fall seven cycles after RET rose, where RET is launched low with the first read of the
    // inverse pass.
    localparam int RET_AFTER   = 3 * 16 - 1;    // the last inverse write
    localparam int LOWER_AT    = 1;
    localparam int RAISE_AT    = 4;
    localparam int RET_CYCLES  = 7;
    int  ret_cycle = -1;     // cycles since RET rose, -1 outside the retention

    int  operation = -1;     // index of the operation on the port, -1 before ready

    // Calibration leaves 0xAAAA on Q, so row 0 holds 0x5555 and the first read flips every bit.
    function automatic logic [15:0] checkerboard(input int row);
        return row[0] ? 16'hAAAA : 16'h5555;
    endfunction

    function automatic logic [15:0] nibbles(input int row);
        return {4{row[3:0]}};
    endfunction

    function automatic int repeat_row(input int read);
        return read == 0 ? 0 : read - 1;
    endfunction

`ifdef WORD_TABLE
    // Each entry is {write, row, word}, and a read's word is the one it must return.
    task automatic launch(input int index);
        logic [20:0] entry;
        entry = `WORD_TABLE(index);
        ext_ce <= 1'b1;
        ext_we <= entry[20];
        ext_a  <= entry[19:16];
        if (entry[20])
            ext_d <= entry[15:0];
        else
            expect_q <= entry[15:0];
        chk <= !entry[20];
    endtask
`else
    task automatic launch(input int index);
        int pass, row;
        pass = index / 16;
        row  = index % 16;
        ext_ce <= 1'b1;
        case (pass)
            0: begin ext_we <= 1'b1; ext_a <= row;      ext_d <= checkerboard(row); end
            1: begin ext_we <= 1'b0; ext_a <= row;      expect_q <= checkerboard(row); end
            2: begin ext_we <= 1'b1; ext_a <= row;      ext_d <= ~checkerboard(row); end
            3: begin ext_we <= 1'b0; ext_a <= 15 - row; expect_q <= ~checkerboard(15 - row); end
            4: begin ext_we <= 1'b1; ext_a <= row;      ext_d <= nibbles(row); end
            default: begin ext_we <= 1'b0; ext_a <= repeat_row(row); expect_q <= nibbles(repeat_row(row)); end
        endcase
        chk <= pass[0];
    endtask
`endif

    // PORT SEQUENCE
    // chk marks a read from the CLK fall that launches it, beside the port, so that its bridge
    // adds no breakpoint inside the read.
    always @(negedge clk) begin
        if (operation < 0) begin
            if (ready) begin
                operation <= FIRST * 16;
                launch(FIRST * 16);
            end
`ifdef RETENTION
        end else if (operation == RET_AFTER && ret_cycle < RET_CYCLES - 1) begin
            ret_cycle <= ret_cycle + 1;
            ret       <= 1'b1;
            lower     <= ret_cycle + 1 >= LOWER_AT && ret_cycle + 1 < RAISE_AT;
            ext_ce    <= 1'b1;
            ext_we    <= 1'b0;
            ext_a     <= 4'd15 - ret_cycle[3:0];
            chk       <= 1'b0;
        end else if (operation == RET_AFTER) begin
            ret_cycle <= -1;
            ret       <= 1'b0;
            operation <= operation + 1;
            launch(operation + 1);
`endif
        end else if (operation < LAST) begin
            operation <= operation + 1;
            launch(operation + 1);
        end else if (operation == LAST) begin
            operation <= LAST + 1;
            ext_ce    <= 1'b0;
            ext_we    <= 1'b0;
            chk       <= 1'b0;
            done      <= 1'b1;
        end
    end

endmodule
