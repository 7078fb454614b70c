// ngspice d_cosim view of sram_cal_ctrl, run under Icarus.
`timescale 1ns / 1ps

// ivlng maps the first node of a d_cosim vector to the most significant bit of the first port,
// and Icarus keeps the declaration order of the ports. Its shim carries at most 32 bits a port,
// so the 42 input bits are split into two ports (nodes 0 to 25, then 26 to 41).
//   in_bits  : clk rst_n recal ret ce we a[3:0] d[15:0]
//   q_bits   : q[15:0]
//   out_bits : core_ce core_we core_cal core_ret core_a[3:0] core_d[15:0] acode[2:0] ready cal_fail
module sram_cal_ctrl_cosim (
    input  logic [25:0] in_bits,
    input  logic [15:0] q_bits,
    output logic [28:0] out_bits
);

    sram_cal_ctrl ctrl (
        .clk      (in_bits[25]),
        .rst_n    (in_bits[24]),
        .recal    (in_bits[23]),
        .ret      (in_bits[22]),
        .ce       (in_bits[21]),
        .we       (in_bits[20]),
        .a        (in_bits[19:16]),
        .d        (in_bits[15:0]),
        .q        (q_bits),
        .core_ce  (out_bits[28]),
        .core_we  (out_bits[27]),
        .core_cal (out_bits[26]),
        .core_ret (out_bits[25]),
        .core_a   (out_bits[24:21]),
        .core_d   (out_bits[20:5]),
        .acode    (out_bits[4:2]),
        .ready    (out_bits[1]),
        .cal_fail (out_bits[0])
    );

endmodule
