`timescale 1ns / 1ps

// libvvp runs one simulation a process, so a deck can hold only one Icarus d_cosim instance.
// This image therefore carries the controller and the stimulus side by side. The stimulus
// drives the controller's external port inside the image, because through analog nets and back
// the port reached the core a nanosecond after the controller's own outputs, and each of the
// two launches cut the analog time step.
//
// The first d_cosim node is the most significant bit of the first port, and ports keep their
// declaration order. The ivlng shim carries at most 32 bits a port.
//   inputs  (20 nodes)
//     ctrl_in   : clk rst_n                                        nodes 0 to 1
//     ctrl_q    : q[15:0]                                          nodes 2 to 17
//     stim_in   : clk ready                                        nodes 18 to 19
//   outputs (48 nodes)
//     ctrl_out  : core_ce core_we core_cal core_ret core_a[3:0] core_d[15:0]
//                 acode[2:0] ready cal_fail                        nodes 0 to 28
//     stim_chk  : chk expect[15:0] done lower                      nodes 29 to 47
// The pattern and addressing decks have no RECAL pin, so it is tied low here. The stimulus
// drives RET, and lower asks the bench's supply for the retention level.
module macro_stim_cosim (
    input  logic [1:0]  ctrl_in,
    input  logic [15:0] ctrl_q,
    input  logic [1:0]  stim_in,
    output logic [28:0] ctrl_out,
    output logic [18:0] stim_chk
);

    logic        ext_ce, ext_we, ext_ret;
    logic [3:0]  ext_a;
    logic [15:0] ext_d;

    sram_cal_ctrl ctrl (
        .clk      (ctrl_in[1]),
        .rst_n    (ctrl_in[0]),
        .recal    (1'b0),
        .ret      (ext_ret),
        .ce       (ext_ce),
        .we       (ext_we),
        .a        (ext_a),
        .d        (ext_d),
        .q        (ctrl_q),
        .core_ce  (ctrl_out[28]),
        .core_we  (ctrl_out[27]),
        .core_cal (ctrl_out[26]),
        .core_ret (ctrl_out[25]),
        .core_a   (ctrl_out[24:21]),
        .core_d   (ctrl_out[20:5]),
        .acode    (ctrl_out[4:2]),
        .ready    (ctrl_out[1]),
        .cal_fail (ctrl_out[0])
    );

    macro_stim stim (
        .clk      (stim_in[1]),
        .ready    (stim_in[0]),
        .ext_ce   (ext_ce),
        .ext_we   (ext_we),
        .ext_a    (ext_a),
        .ext_d    (ext_d),
        .chk      (stim_chk[18]),
        .expect_q (stim_chk[17:2]),
        .done     (stim_chk[1]),
        .lower    (stim_chk[0]),
        .ret      (ext_ret)
    );

endmodule
