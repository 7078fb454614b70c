`timescale 1ns / 1ps

module recal_stim (
    input  logic        clk,
    input  logic        ready,
    output logic        ext_recal  = 1'b0,
    output logic        ext_ce     = 1'b0,
    output logic        ext_we     = 1'b0,
    output logic [3:0]  ext_a      = '0,
    output logic [15:0] ext_d      = '0,
    output logic        chk        = 1'b0,
    output logic [15:0] expect_q   = '0,
    output logic        done       = 1'b0
);

    // The deck ramps the supply from 1.0 to 0.8 V between 480 and 680 ns. Falls come every
    // 40 ns from 40 ns, so the first write is launched at the 18th fall, on the settled supply.
    localparam int FIRST_WRITE_FALL = 18;
    localparam int OPERATIONS = 4 * 16;

    typedef enum {WAIT_SUPPLY, WRITE, REQUEST, RECALIBRATION, CHECK, FINISHED} phase_t;

    phase_t phase     = WAIT_SUPPLY;
    int     falls     = 0;
    int     operation = 0;      // index into the 64 operations of the pattern
    logic   reading   = 1'b0;   // the operation launched at the last fall is a read

    function automatic logic [15:0] checkerboard(input int row);
        return row[0] ? 16'hAAAA : 16'h5555;
    endfunction

    // PATTERN
    // Checkerboard write before the request, then reads 0 to 15 (row 0 restored by the
    // controller), inverse write, and reads 15 down to 0, as in the macro bench.
    task automatic launch(input int index);
        int pass, row;
        pass = index / 16;
        row  = index % 16;
        ext_ce <= 1'b1;
        case (pass)
            0: begin ext_we <= 1'b1; ext_a <= row;      ext_d <= checkerboard(row); end
            1: begin ext_we <= 1'b0; ext_a <= row;      expect_q <= checkerboard(row); end
            2: begin ext_we <= 1'b1; ext_a <= row;      ext_d <= ~checkerboard(row); end
            default: begin ext_we <= 1'b0; ext_a <= 15 - row; expect_q <= ~checkerboard(15 - row); end
        endcase
        reading <= pass[0];
    endtask

    task automatic idle;
        ext_ce  <= 1'b0;
        ext_we  <= 1'b0;
        reading <= 1'b0;
    endtask

    // PORT SEQUENCE
    always @(negedge clk) begin
        chk   <= 1'b0;
        falls <= falls + 1;
        case (phase)
            WAIT_SUPPLY:
                if (ready && falls + 1 >= FIRST_WRITE_FALL) begin
                    phase     <= WRITE;
                    operation <= 0;
                    launch(0);
                end

            // RECAL rises with the write of row 15, so that write is the access in flight
            // when the controller takes the request.
            WRITE:
                if (operation < 15) begin
                    operation <= operation + 1;
                    launch(operation + 1);
                    if (operation == 14)
                        ext_recal <= 1'b1;
                end else begin
                    phase <= REQUEST;
                    idle();
                end

            // RECAL drops once the controller has lowered READY.
            REQUEST:
                if (!ready) begin
                    phase     <= RECALIBRATION;
                    ext_recal <= 1'b0;
                end

            RECALIBRATION:
                if (ready) begin
                    phase     <= CHECK;
                    operation <= 16;
                    launch(16);
                end

            CHECK:
                if (operation < OPERATIONS - 1) begin
                    operation <= operation + 1;
                    launch(operation + 1);
                end else begin
                    phase <= FINISHED;
                    idle();
                    done  <= 1'b1;
                end

            default: ;
        endcase
    end

    // READ STROBE
    // chk covers the high phase of a read cycle, so it is the one output launched at the rise.
    always @(posedge clk)
        if (reading)
            chk <= 1'b1;

endmodule
